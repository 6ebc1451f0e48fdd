* linearity: trim search at 27 C, then nine DC currents, one period each, in an order that alternates sign

* TIMING
* power-up for tpre: rst high, and the CMFB control node held by a bench switch that opens 20 ns
* before the first period, at its steady state (below)
* period k starts at tpre + k*per: rst high 10 ns, phi1 from 2 to 8 ns, phi2 from 12 ns to 2 ns
* before the next period; a period's output is read as rst rises at its end
.param per=2u trst=10n tpre=100n edge=0.1n
.param iin=40n ibias=80n
* a quarter of the current whose ideal output at 138.02 dB is 0.4 V
.param iq={0.1/7.962e6}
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
.csparam iq={iq}

* DUT
xdut vdd 0 inp inn outp outn vcmi vcmo ibias rst rst_b phi1 phi2 t4 t3 t2 t1 t0 tia
vdd vdd 0 {vdd}
vcmi vcmi 0 dc 0.35
vcmo vcmo 0 dc 0.6
ib 0 ibias dc {ibias}
cloadp outp 0 1p
cloadn outn 0 1p

* TRIM CODE, set by alter
vt4 t4 0 dc 0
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
btemp tsense 0 v = temper

* INPUT: into inp and out of inn, changed in the middle of a reset
* search: +I, -I; measure: 0, then 4, -3, 2, -1, 0, 1, -2, 3, -4 quarters of full scale; vks and vkm choose
vsa sa 0 pwl(0 0 {tpre+5n} 0 {tpre+6n} 1 {tpre+per+5n} 1 {tpre+per+6n} -1)
vsm sm 0 pwl(0 0 {tpre+per+5n} 0 {tpre+per+6n} 4 {tpre+2*per+5n} 4 {tpre+2*per+6n} -3
+ {tpre+3*per+5n} -3 {tpre+3*per+6n} 2 {tpre+4*per+5n} 2 {tpre+4*per+6n} -1
+ {tpre+5*per+5n} -1 {tpre+5*per+6n} 0 {tpre+6*per+5n} 0 {tpre+6*per+6n} 1
+ {tpre+7*per+5n} 1 {tpre+7*per+6n} -2 {tpre+8*per+5n} -2 {tpre+8*per+6n} 3
+ {tpre+9*per+5n} 3 {tpre+9*per+6n} -4)
vks ks 0 dc 0
vkm km 0 dc 0
biinp 0 inp i = {iin} * v(sa) * v(ks) + {iq} * v(sm) * v(km)
biinn inn 0 i = {iin} * v(sa) * v(ks) + {iq} * v(sm) * v(km)

.control
set num_threads=1
let target = 138.02
let step = 10n
let ts1 = tpre + per
let ts2 = tpre + 2 * per
* each run goes on 20 ns into the next reset, past its last reading
let tend2 = ts2 + 20n
let tend10 = tpre + 10 * per + 20n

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

* the corner's temperature, before the search moves it
op
let tcor = v(tsense)
set tcorner = "$&tcor"
destroy

option temp=27
alter vks dc = 0
alter vkm dc = 0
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

* TRIM SEARCH AT 27 C
* the largest code whose gain reaches the target, bit by bit, then the nearer of it and the next code
alter vks dc = 1
let c = 0
let w = 16
let tc = 16
let gc = 0
let gn = 0
let known_c = 0
let known_n = 0
let go = 1
while go > 0
  let r = tc
  let v4 = 1.8 * floor(r / 16)
  let r = r - 16 * floor(r / 16)
  let v3 = 1.8 * floor(r / 8)
  let r = r - 8 * floor(r / 8)
  let v2 = 1.8 * floor(r / 4)
  let r = r - 4 * floor(r / 4)
  let v1 = 1.8 * floor(r / 2)
  let v0 = 1.8 * (r - 2 * floor(r / 2))
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  tran $&step $&tend2
  meas tran sp_p find v(outp) at = $&ts1
  meas tran sn_p find v(outn) at = $&ts1
  meas tran sp_n find v(outp) at = $&ts2
  meas tran sn_n find v(outn) at = $&ts2
  let g = 20 * log10(((sp_p - sn_p) - (sp_n - sn_n)) / (2 * iin))
  echo search code $&tc gain $&g
  if w >= 1
    if g >= target
      let c = tc
      let gc = g
      let known_c = 1
      let known_n = 0
    else
      if w eq 1
        let gn = g
        let known_n = 1
      end
    end
    let w = w / 2
  else
    if tc eq c
      let gc = g
      let known_c = 1
    else
      let gn = g
      let known_n = 1
    end
  end
  destroy
  let go = 0
  if w >= 1
    let tc = c + w
    let go = 1
  else
    if known_c eq 0
      let tc = c
      let go = 1
    else
      if known_n eq 0
        if c < 31
          let tc = c + 1
          let go = 1
        end
      end
    end
  end
end
let code = c
if known_n eq 1
  if abs(gn - target) < abs(gc - target)
    let code = c + 1
  end
end

* MEASURE AT THE CORNER'S TEMPERATURE
option temp=$tcorner
let r = code
let v4 = 1.8 * floor(r / 16)
let r = r - 16 * floor(r / 16)
let v3 = 1.8 * floor(r / 8)
let r = r - 8 * floor(r / 8)
let v2 = 1.8 * floor(r / 4)
let r = r - 4 * floor(r / 4)
let v1 = 1.8 * floor(r / 2)
let v0 = 1.8 * (r - 2 * floor(r / 2))
alter vt4 dc = $&v4
alter vt3 dc = $&v3
alter vt2 dc = $&v2
alter vt1 dc = $&v1
alter vt0 dc = $&v0
alter vks dc = 0
alter vkm dc = 0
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

* FULL SCALE AT THE CODE
* +4 and -4 quarters of full scale for one period each, and every current is then scaled from their
* span. The second such run starts from the scale of the first, because a curved transfer leaves one
* linear step short. The nine periods read their end points up to 0.03 % closer together than these
* short runs (ff_hot), so they aim at 802 mV to keep the span above the 800 mV that the check holds.
let fs_scale = 1
let fs_run = 0
while fs_run < 2
  let ks_fs = 4 * iq * fs_scale / iin
  alter vks dc = $&ks_fs
  tran $&step $&tend2
  meas tran fp_p find v(outp) at = $&ts1
  meas tran fp_n find v(outn) at = $&ts1
  meas tran fn_p find v(outp) at = $&ts2
  meas tran fn_n find v(outn) at = $&ts2
  let fs_scale = fs_scale * 0.802 / ((fp_p - fp_n) - (fn_p - fn_n))
  destroy
  let fs_run = fs_run + 1
end
alter vks dc = 0
alter vkm dc = $&fs_scale
tran $&step $&tend10
let tk = tpre + 2 * per
meas tran y1p find v(outp) at = $&tk
meas tran y1n find v(outn) at = $&tk
let d1 = y1p - y1n
let tk = tpre + 3 * per
meas tran y2p find v(outp) at = $&tk
meas tran y2n find v(outn) at = $&tk
let d2 = y2p - y2n
let tk = tpre + 4 * per
meas tran y3p find v(outp) at = $&tk
meas tran y3n find v(outn) at = $&tk
let d3 = y3p - y3n
let tk = tpre + 5 * per
meas tran y4p find v(outp) at = $&tk
meas tran y4n find v(outn) at = $&tk
let d4 = y4p - y4n
let tk = tpre + 6 * per
meas tran y5p find v(outp) at = $&tk
meas tran y5n find v(outn) at = $&tk
let d5 = y5p - y5n
let tk = tpre + 7 * per
meas tran y6p find v(outp) at = $&tk
meas tran y6n find v(outn) at = $&tk
let d6 = y6p - y6n
let tk = tpre + 8 * per
meas tran y7p find v(outp) at = $&tk
meas tran y7n find v(outn) at = $&tk
let d7 = y7p - y7n
let tk = tpre + 9 * per
meas tran y8p find v(outp) at = $&tk
meas tran y8n find v(outn) at = $&tk
let d8 = y8p - y8n
let tk = tpre + 10 * per
meas tran y9p find v(outp) at = $&tk
meas tran y9n find v(outn) at = $&tk
let d9 = y9p - y9n
let tk = tpre + 10 * per + 11n
meas tran xe find v(xdut.cmfb) at = $&tk
let cmfb_drift_mv = 1e3 * (xe - xs)

* the line through the two ends of the scale, and the largest deviation from it
let y = vector(9)
let q = vector(9)
let y[0] = d1
let q[0] = 4
let y[1] = d2
let q[1] = -3
let y[2] = d3
let q[2] = 2
let y[3] = d4
let q[3] = -1
let y[4] = d5
let q[4] = 0
let y[5] = d6
let q[5] = 1
let y[6] = d7
let q[6] = -2
let y[7] = d8
let q[7] = 3
let y[8] = d9
let q[8] = -4
let slope = (d1 - d9) / 8
let dev = abs(y - (d9 + slope * (q + 4)))
let trim_code = code
let inl_pct = 100 * vecmax(dev) / 0.8
let gain_db = 20 * log10(slope / (iq * fs_scale))
let span_mv = 1e3 * (d1 - d9)
let fs_na = 4e9 * iq * fs_scale
let cmfb_mv = 1e3 * xs
let cmfb_rho = rho
print trim_code inl_pct gain_db span_mv fs_na cmfb_mv cmfb_drift_mv cmfb_rho
print cmfb_step_uv
* SPAN CHECK
let judged = span_mv
if not (span_mv >= 800)
  echo linearity: the end points span less than 800 mV
  let void = span_under_800_mv
end
* END SPAN CHECK
* DRIFT CHECK
* Released 5 mV above its steady state at fs_hot, the control node moved 4.3 mV in these periods, and
* the nonlinearity rose by 0.031 %, more than for a start below (ngspice runs of this deck of
* 2026-12-25). The limit keeps that error at 0.01 %, a fiftieth of the row.
let judged = cmfb_drift_mv
if not (abs(cmfb_drift_mv) <= 1.4)
  echo cmfb: the control node moved more than 1.4 mV in the measured periods
  let void = cmfb_drift_over_limit
end
* END DRIFT CHECK
.endc
.end
