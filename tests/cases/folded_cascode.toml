# The TIA's specification with the folded cascode without gain boosting
limits = "../../signoff/tia.limits.toml"
topology = "folded_cascode"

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


# the sizer's own margin on each row, in the row's unit
[margin]
gain = 0.2
noise = 2.0
current = 0.1
loop_gain = 2.0
phase_margin = 5.0
nonlinearity = 0.1

# the boosted design's search point
[search]
pair = [[1.0, 15]]
sink = [[8.0, 14]]
load = [[8.0, 14]]
