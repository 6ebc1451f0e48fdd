* reset: residue of the input and output nodes 10 ns after a reset from +0.2 V and from -0.2 V, at trim code 31

* TIMING
* power-up for tpre: rst high, and the CMFB control node held by a bench switch that opens 20 ns
* before the first period, at its steady state (below)
* period k starts at tpre + k*per: rst high 10 ns, phi1 from 2 to 8 ns, phi2 from 12 ns to 2 ns
* before the next period; a period's output is read as rst rises at its end
.param per=2u trst=10n tpre=100n edge=0.1n
.param ibias=80n
* the current that swings each output by 0.2 V on the C_F of code 31, 624 fF
.param iin={0.4*624f/(2*1.99u)}
* NUMERICS
* 1e15 ohm from every node to ground: in a mismatch sample at tt (seed 14) a time step left the degenerated
* sinks' source at 6e8 V, where the body of the kit's res_xhigh_po reads a large negative resistance and
* carries almost no current, and the run went on from there (sign-off run of 2026-12-25). The shunt puts
* 0.35 fA on each input node at vcmi.
.option rshunt=1e15
* Newton starts the sinks' sources, the folding nodes, the tail and the boosters' outputs near their working
* point. With the PMOS cascodes at 8 um, four of the 30 mismatch runs at tt (gain seeds 1 and 10, linearity
* seeds 1 and 5) found the sinks' sources at 5.6e8 to 6.1e8 V in that false state despite the shunt, and seed 1
* stayed there through the transient, also with the sources alone in the nodeset. An .ic of the sources cured
* them too, but it moved the transient's start and the CMFB drift at ss_cold past its limit (ngspice runs of
* 2026-12-26).
.nodeset v(xdut.xa.sa)=0.04 v(xdut.xa.sb)=0.04 v(xdut.xa.fa)=0.22 v(xdut.xa.fb)=0.22 v(xdut.xa.tail)=0.8
+ v(xdut.ga)=0.9 v(xdut.gb)=0.9
.csparam per={per}
.csparam tpre={tpre}
.csparam iin={iin}

* DUT
xdut vdd 0 inp inn outp outn vcmi vcmo ibias rst rst_b phi1 phi2 t4 t3 t2 t1 t0 tia
vdd vdd 0 {vdd}
vcmi vcmi 0 dc 0.35
vcmo vcmo 0 dc 0.6
ib 0 ibias dc {ibias}
cloadp outp 0 1p
cloadn outn 0 1p

* TRIM CODE 31, the largest C_F on both nodes
vt4 t4 0 dc 1.8
vt3 t3 0 dc 1.8
vt2 t2 0 dc 1.8
vt1 t1 0 dc 1.8
vt0 t0 0 dc 1.8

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

* INPUT: into inp and out of inn, changed in the middle of a reset; periods at 0, +I, -I, 0
vsm sm 0 pwl(0 0 {tpre+per+5n} 0 {tpre+per+6n} 1 {tpre+2*per+5n} 1 {tpre+2*per+6n} -1
+ {tpre+3*per+5n} -1 {tpre+3*per+6n} 0)
vkm km 0 dc 0
biinp 0 inp i = {iin} * v(sm) * v(km)
biinn inn 0 i = {iin} * v(sm) * v(km)

.control
set num_threads=1
let step = 10n
* starts of periods 2, 5 and 8, read after phi1 and before phi2, while the control node is alone
let tx0 = tpre + 2 * per + 11n
let tx1 = tpre + 5 * per + 11n
let tx2 = tpre + 8 * per + 11n
let tcm = tx2 + 1n
let xs = 0
let rho = 0
let vb = 0
let cube = 0
let cmfb_step_uv = 0

* CMFB STEADY STATE
* The control node settles by about 0.86 a period, but the first period after its release from the
* bias reference moves it by another amount. Eight periods with no input give its value at the starts
* of periods 2, 5 and 8, Aitken's extrapolation of the three gives the steady state, and each later
* run starts there. rho is the ratio of one period, the cube root of the ratio of the two steps.
op
let vb = v(ibias)
alter vcms dc = $&vb
destroy
tran $&step $&tcm
meas tran x0 find v(xdut.cmfb) at = $&tx0
meas tran x1 find v(xdut.cmfb) at = $&tx1
meas tran x2 find v(xdut.cmfb) at = $&tx2
let dd = x2 - 2 * x1 + x0
let cmfb_step_uv = 1e6 * (x1 - x0)
let xs = x2
let rho = 0
if abs(x1 - x0) > 1e-9
  let cube = (x2 - x1) / (x1 - x0)
  if abs(cube) > 1e-9
    let rho = exp(ln(abs(cube)) / 3)
  end
  if cube < 0
    let rho = -rho
  end
end
if abs(dd) > 1e-9
  let xs = x0 - (x1 - x0) * (x1 - x0) / dd
end
destroy
* RATIO CHECK
* ngspice has no assert, so a failed check reads a vector that does not exist, and sign-off voids a
* run on any ngspice error. Each check reads its inputs first, because an if on a missing vector is
* skipped. Below 10 uV over three periods, twice the scatter of one reading, the ratio is undecided.
let judged = rho + cmfb_step_uv
if not (abs(cmfb_step_uv) >= 10)
  echo cmfb: the start moved less than 10 uV from period 2 to 5, so its ratio is undecided
  let void = cmfb_ratio_undecided
end
if not (abs(rho) <= 0.95)
  echo cmfb: the ratio of one period lies outside -0.95 to 0.95
  let void = cmfb_ratio_outside_limit
end
* END RATIO CHECK
alter vcms dc = $&xs
alter vkm dc = 1
* resets at the starts of periods 2 and 3, read just before and as rst begins to fall
let ta = tpre + 2 * per
let tb = tpre + 3 * per
let ra = ta + 10n - 0.1n
let rb = tb + 10n - 0.1n
let tx = tb + 11n
let tend = rb + 20n
tran $&step $&tend
meas tran xe find v(xdut.cmfb) at = $&tx
meas tran sa_op find v(outp) at = $&ta
meas tran sa_on find v(outn) at = $&ta
meas tran sb_op find v(outp) at = $&tb
meas tran sb_on find v(outn) at = $&tb
meas tran ra_op_v find v(outp) at = $&ra
meas tran ra_op_r find v(vcmo) at = $&ra
let ra_op = ra_op_v - ra_op_r
meas tran ra_on_v find v(outn) at = $&ra
meas tran ra_on_r find v(vcmo) at = $&ra
let ra_on = ra_on_v - ra_on_r
meas tran ra_ip_v find v(inp) at = $&ra
meas tran ra_ip_r find v(vcmi) at = $&ra
let ra_ip = ra_ip_v - ra_ip_r
meas tran ra_in_v find v(inn) at = $&ra
meas tran ra_in_r find v(vcmi) at = $&ra
let ra_in = ra_in_v - ra_in_r
meas tran rb_op_v find v(outp) at = $&rb
meas tran rb_op_r find v(vcmo) at = $&rb
let rb_op = rb_op_v - rb_op_r
meas tran rb_on_v find v(outn) at = $&rb
meas tran rb_on_r find v(vcmo) at = $&rb
let rb_on = rb_on_v - rb_on_r
meas tran rb_ip_v find v(inp) at = $&rb
meas tran rb_ip_r find v(vcmi) at = $&rb
let rb_ip = rb_ip_v - rb_ip_r
meas tran rb_in_v find v(inn) at = $&rb
meas tran rb_in_r find v(vcmi) at = $&rb
let rb_in = rb_in_v - rb_in_r
* in percent of the 0.2 V swing of each output, largest of the two resets
let out_a = 100 * max(abs(ra_op), abs(ra_on)) / 0.2
let out_b = 100 * max(abs(rb_op), abs(rb_on)) / 0.2
let in_a = 100 * max(abs(ra_ip), abs(ra_in)) / 0.2
let in_b = 100 * max(abs(rb_ip), abs(rb_in)) / 0.2
let out_pct = max(out_a, out_b)
let in_pct = max(in_a, in_b)
let residue_pct = max(out_pct, in_pct)
* half the differential output before each reset, the smaller of the two
let swing_mv = 1e3 * min(abs(sa_op - sa_on), abs(sb_op - sb_on)) / 2
let cmfb_mv = 1e3 * xs
let cmfb_drift_mv = 1e3 * (xe - xs)
let cmfb_rho = rho
print residue_pct out_pct in_pct swing_mv cmfb_mv cmfb_drift_mv cmfb_rho
print cmfb_step_uv
* DRIFT CHECK
* Released 15 mV above its steady state at ss_cold, the control node moved 9.8 mV in these periods,
* and the residue rose by 0.0058 % (ngspice runs of this deck of 2026-12-25). The limit keeps that
* error below 0.002 %, a fiftieth of the goal.
let judged = cmfb_drift_mv
if not (abs(cmfb_drift_mv) <= 3)
  echo cmfb: the control node moved more than 3 mV in the measured periods
  let void = cmfb_drift_over_limit
end
* END DRIFT CHECK
.endc
.end
