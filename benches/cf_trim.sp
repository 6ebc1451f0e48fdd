* cf_bank: C_F of both sides at trim codes 0 and 31, as ideal gain 2T/C_F, and the input node's other load

* input nodes at vcmi, outputs at vcmo, trim gates at the 1.8 V logic level
vcm cm 0 dc 0.35
vhi hi 0 dc 1.8

* code 0: series switches open and trim plates on vcmi, so only the fixed units carry current
xzero in0 oa0 0 0 0 0 0 hi hi hi hi hi in0 ob0 0 0 0 0 0 hi hi hi hi hi cm 0 cf_bank
vin0 in0 0 dc 0.35 ac 1
vza oa0 0 dc 0.6
vzb ob0 0 dc 0.6

* code 31: every trim plate on the input through its series switch
xfull in1 oa1 hi hi hi hi hi 0 0 0 0 0 in1 ob1 hi hi hi hi hi 0 0 0 0 0 cm 0 cf_bank
vin1 in1 0 dc 0.35 ac 1
vfa oa1 0 dc 0.6
vfb ob1 0 dc 0.6

* both codes again with the inputs in antiphase, as the differential amplifier drives them
xzd ia2 oa2 0 0 0 0 0 hi hi hi hi hi ib2 ob2 0 0 0 0 0 hi hi hi hi hi cm 0 cf_bank
via2 ia2 0 dc 0.35 ac 1
vib2 ib2 0 dc 0.35 ac 1 180
vda2 oa2 0 dc 0.6
vdb2 ob2 0 dc 0.6
xfd ia3 oa3 hi hi hi hi hi 0 0 0 0 0 ib3 ob3 hi hi hi hi hi 0 0 0 0 0 cm 0 cf_bank
via3 ia3 0 dc 0.35 ac 1
vib3 ib3 0 dc 0.35 ac 1 180
vda3 oa3 0 dc 0.6
vdb3 ob3 0 dc 0.6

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
* input node to all but its own output, in antiphase: the bank's part of C_P, larger side
let cpa0 = (abs(imag(i(via2))) - abs(imag(i(vda2)))) / w
let cpb0 = (abs(imag(i(vib2))) - abs(imag(i(vdb2)))) / w
let cpa31 = (abs(imag(i(via3))) - abs(imag(i(vda3)))) / w
let cpb31 = (abs(imag(i(vib3))) - abs(imag(i(vdb3)))) / w
let cp0_ff = 1e15 * (cpa0 + cpb0 + abs(cpa0 - cpb0)) / 2
let cp31_ff = 1e15 * (cpa31 + cpb31 + abs(cpa31 - cpb31)) / 2
print cfa0_ff cfb0_ff cfa31_ff cfb31_ff
print gain0_db gain31_db
print cp0_ff cp31_ff
.endc
.end
