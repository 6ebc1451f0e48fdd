* cf_bank: C_F of both sides at trim codes 0 and 31, as ideal gain 2T/C_F

vin in 0 dc 0 ac 1

* code 0: trim plates on ground, so their current is not counted
xzero in oa0 0 0 0 0 0 in ob0 0 0 0 0 0 0 cf_bank
vza oa0 0 0
vzb ob0 0 0

* code 31: every trim plate on the output
xfull in oa1 oa1 oa1 oa1 oa1 oa1 in ob1 ob1 ob1 ob1 ob1 ob1 0 cf_bank
vfa oa1 0 0
vfb ob1 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let tint = 1.99e-6
let w = 2 * pi * 1meg
let cfa0 = abs(imag(i(vza))) / w
let cfb0 = abs(imag(i(vzb))) / w
let cfa31 = abs(imag(i(vfa))) / w
let cfb31 = abs(imag(i(vfb))) / w
let cfa0_ff = cfa0 * 1e15
let cfb0_ff = cfb0 * 1e15
let cfa31_ff = cfa31 * 1e15
let cfb31_ff = cfb31 * 1e15
* worst side for each bound: the larger C_F at code 0, the smaller at code 31
let cmax0 = (cfa0 + cfb0 + abs(cfa0 - cfb0)) / 2
let cmin31 = (cfa31 + cfb31 - abs(cfa31 - cfb31)) / 2
let gain0_db = 20 * log10(2 * tint / cmax0)
let gain31_db = 20 * log10(2 * tint / cmin31)
print cfa0_ff cfb0_ff cfa31_ff cfb31_ff
print gain0_db gain31_db
.endc
.end
