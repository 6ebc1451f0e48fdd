# The TIA's specification with the boosted folded cascode, its boosters slowed by 3 pF: the design
# adopted before the degenerated one (doc/sizing.md, Amplifier study)
limits = "../../signoff/tia.limits.toml"
topology = "boosted_folded_cascode"   # odelta/topologies/

[point]
c_f = 0.5e-12        # F
c_in = 0.0           # F

[timing]
t_int = 1.99e-6      # s, integration
period = 2.0e-6      # s
reset = 10e-9        # s

[load]
c_l = 1.0e-12        # F per output
c_wiring = 10e-15    # F per input node besides the C_F bank and the reset switch

[levels]
vcmi = 0.35          # V
vcmo = 0.6           # V
swing = 0.2          # V each way around vcmo
stack_vds = 0.16     # V across a sink or load at the design point

[current]            # starting split, A
tail = 1.35e-6
branch = 0.3e-6      # each output branch
ibias = 0.08e-6

[cmfb]
c_s = 25e-15         # F
c_c = 100e-15        # F

[switch]
l = 0.15             # um, output reset and CMFB switches
input_l = 0.25       # um, input reset: a longer channel leaks less onto C_F at ff_hot
finger_w = 2.5       # um
output_w = 10.0      # um
input_w = 2.0        # um
cmfb_w = 1.0         # um
boost_w = 1.0        # um, shorts the two boosters' outputs in reset

[boost]              # gain boosting of the NMOS cascodes: a booster per side, and a replica that sets the fold node
cascode_l = 1.0      # um, boosted NMOS cascodes
tail_w = 1.26        # um, booster tail, pfet at the loads' L and bias
input_w = 0.42       # um, pfet pair
input_l = 8.0
mirror_n_w = 4.0     # um, nfet diodes and mirrors
mirror_n_l = 2.0
mirror_p_w = 0.42    # um, pfet mirror to the output
mirror_p_l = 4.0
c_comp = 3.0e-12     # F, from each booster's output to vss, in units of at most 1.5 pF; slows the boosters
                     # so that their white noise leaves the loop's band (doc/sizing.md, Amplifier study)
replica_w = 2.0      # um, nfet follower from vbn2 to the booster reference
replica_l = 4.0
replica_sink_w = 0.42
replica_sink_l = 20.0

# the sizer's own margin on each row, in the row's unit
[margin]
gain = 0.2
noise = 2.0
current = 0.1
loop_gain = 2.0
phase_margin = 5.0
nonlinearity = 0.1

# [L (um), gm/ID] of the pair, the sinks and the loads that the search tries. The amplifier study adopted
# the landed point (doc/sizing.md, Amplifier study). Over the grid of pair (1, 15), (1, 20), (2, 15), (2, 20)
# and sinks and loads (4, 10), (4, 14), (8, 10), (8, 14), the sizer picks pair (2, 15) and loads (8, 10)
# once it counts the boosters' noise, and the benches read that design 310 mV out of saturation at tt_low.
[search]
pair = [[1.0, 15]]
sink = [[8.0, 14]]
load = [[8.0, 14]]
