# Ten points for the tool against ngspice (odelta predict). Each is sized at its one corner and run
# through the gain, current and noise benches there. Together they span C_F from 0.25 to 1 pF, three
# periods, sensor capacitances up to 1.2 times C_F, 1.2 to 1.8 V, -40 to 125 C with 85 C between the
# tables' temperatures, the five processes and two current budgets.
spec = "../../specs/tia.toml"

[[point]]
name = "spec_tt"
why = "the specification's own point at tt, 1.8 V, 27 C; the one point with the 256-period transient"
c_f = 0.5e-12
c_in = 0.0
period = 2.0e-6
process = "tt"
vdd = 1.8
temp = 27
transient = true

[[point]]
name = "spec_fs_hot"
why = "the specification's worst noise corner, fs at 1.2 V and 125 C with the cap and res settings low"
c_f = 0.5e-12
c_in = 0.0
period = 2.0e-6
process = "fs"
vdd = 1.2
temp = 125
cap = "low"
res = "low"

[[point]]
name = "small_cf_sensor"
why = "C_F of 0.25 pF with a 0.15 pF sensor (C_IN/C_F of 0.6) at tt and 1.5 V"
c_f = 0.25e-12
c_in = 0.15e-12
period = 2.0e-6
process = "tt"
vdd = 1.5
temp = 27

[[point]]
name = "large_cf_cold"
why = "C_F of 1 pF with a 0.5 pF sensor at ss, 1.2 V and -40 C, cap and res high"
c_f = 1.0e-12
c_in = 0.5e-12
period = 2.0e-6
process = "ss"
vdd = 1.2
temp = -40
cap = "high"
res = "high"

[[point]]
name = "short_period"
why = "a 1 us period at ff, 1.8 V and 27 C"
c_f = 0.5e-12
c_in = 0.0
period = 1.0e-6
process = "ff"
vdd = 1.8
temp = 27

[[point]]
name = "long_period_85c"
why = "a 4 us period at 85 C, between the tables' temperatures, at tt and 1.8 V with a 0.3 pF sensor"
c_f = 0.5e-12
c_in = 0.3e-12
period = 4.0e-6
process = "tt"
vdd = 1.8
temp = 85

[[point]]
name = "sensor_sf_cold"
why = "a 0.6 pF sensor on 0.5 pF (C_IN/C_F of 1.2) at sf, 1.2 V, -40 C, cap and res high"
c_f = 0.5e-12
c_in = 0.6e-12
period = 2.0e-6
process = "sf"
vdd = 1.2
temp = -40
cap = "high"
res = "high"

[[point]]
name = "budget_hot"
why = "a 1.6 uA budget at tt, 1.8 V and 125 C, where the split must shrink"
c_f = 0.5e-12
c_in = 0.0
period = 2.0e-6
process = "tt"
vdd = 1.8
temp = 125
budget = 1.6e-6

[[point]]
name = "mid_cf_ff_hot"
why = "C_F of 0.75 pF with a 0.4 pF sensor at ff, 1.2 V, 125 C, cap and res low"
c_f = 0.75e-12
c_in = 0.4e-12
period = 2.0e-6
process = "ff"
vdd = 1.2
temp = 125
cap = "low"
res = "low"

[[point]]
name = "budget_ss_low"
why = "a 1.2 uA budget with 0.35 pF of C_F at ss, 1.2 V, 27 C"
c_f = 0.35e-12
c_in = 0.2e-12
period = 1.5e-6
process = "ss"
vdd = 1.2
temp = 27
budget = 1.2e-6
