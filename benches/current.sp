* current: average current from vdd over a whole period at +I, plus the current fed into ibias

* TIMING
* power-up for tpre: rst high, and the CMFB control node held by a bench switch that opens 20 ns
* before the first period, at its steady state (below)
* period k starts at tpre + k*per: rst high 10 ns, phi1 from 2 to 8 ns, phi2 from 12 ns to 2 ns
* before the next period; a period's output is read as rst rises at its end
.param per=2u trst=10n tpre=100n edge=0.1n
.param iin=40n ibias=80n
.csparam per={per}
.csparam tpre={tpre}
.csparam iin={iin}
.csparam iref={ibias}

* DUT
xdut vdd 0 inp inn outp outn vcmi vcmo ibias rst rst_b phi1 phi2 t4 t3 t2 t1 t0 tia
vdd vdd 0 {vdd}
vcmi vcmi 0 dc 0.35
vcmo vcmo 0 dc 0.6
ib 0 ibias dc {ibias}
cloadp outp 0 1p
cloadn outn 0 1p

* TRIM CODE 16, the middle of the range
vt4 t4 0 dc 1.8
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0

* CLOCKS, 0 to 1.8 V at any vdd
vrsta rst rsta pwl(0 1.8 {tpre+trst-edge} 1.8 {tpre+trst} 0)
vrstb rsta 0 pulse(0 1.8 {tpre+per} {edge} {edge} {trst-2*edge} {per})
brstb rst_b 0 v = 1.8 - v(rst)
vphi1 phi1 0 pulse(0 1.8 {tpre+2n} {edge} {edge} {6n-2*edge} {per})
vphi2 phi2 0 pulse(0 1.8 {tpre+trst+2n} {edge} {edge} {per-trst-4n-2*edge} {per})

* POWER-UP: the control node starts at vcms, set by the control section
vinit init 0 pwl(0 1.8 {tpre-20n} 1.8 {tpre-20n+edge} 0)
vcms cms 0 dc 0
sinit xdut.cmfb cms init 0 swinit
.model swinit sw vt=0.9 vh=0 ron=1 roff=1e15

* INPUT: into inp and out of inn, changed in the middle of a reset; periods at 0, +I
vsm sm 0 pwl(0 0 {tpre+per+5n} 0 {tpre+per+6n} 1)
vkm km 0 dc 0
biinp 0 inp i = {iin} * v(sm) * v(km)
biinn inn 0 i = {iin} * v(sm) * v(km)

.control
set num_threads=1
let step = 10n
* period starts, read after phi1 and before phi2, while the control node is alone
let tx0 = tpre + 11n
let tx1 = tpre + per + 11n
let tx2 = tpre + 2 * per + 11n
let tcm = tx2 + 1n
let xs = 0
let rho = 0
let vb = 0

* CMFB STEADY STATE
* The control node settles over several periods. From the bias reference, three period starts with
* no input give its steady state by Aitken's extrapolation, and each later run starts there.
op
let vb = v(ibias)
alter vcms dc = $&vb
destroy
tran $&step $&tcm
meas tran x0 find v(xdut.cmfb) at = $&tx0
meas tran x1 find v(xdut.cmfb) at = $&tx1
meas tran x2 find v(xdut.cmfb) at = $&tx2
let dd = x2 - 2 * x1 + x0
let xs = x2
let rho = 0
if abs(x1 - x0) > 1e-7
  let rho = (x2 - x1) / (x1 - x0)
end
if abs(dd) > 1e-7
  let xs = x0 - (x1 - x0) * (x1 - x0) / dd
end
destroy
alter vcms dc = $&xs
alter vkm dc = 1
* period 1, from the rise of its reset to the rise of the next
let ta = tpre + per
let tb = tpre + 2 * per
let tend = tb + 20n
tran $&step $&tend
meas tran ivdd avg i(vdd) from = $&ta to = $&tb
let idd_ua = 1e6 * (iref - ivdd)
let ivdd_ua = -1e6 * ivdd
print idd_ua ivdd_ua
.endc
.end
