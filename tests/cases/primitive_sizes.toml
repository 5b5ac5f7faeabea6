# Sizes of the primitive sweep, drawn by blocks/primitives/sizes.py and signed off by signoff/primitives.toml.
# w is the total width, so a finger is w / ng. A finger line carries 2 current_ma / ng, and each large
# current lies just under what nmos_array accepts for its size.

[[cell]]
name = "lv_least_finger"
kind = "sg13_lv_nmos"
w = 0.30
l = 0.13
ng = 1
current_ma = 0.0

[[cell]]
name = "hv_least_finger"
kind = "sg13_hv_nmos"
w = 0.30
l = 0.45
ng = 1
current_ma = 0.0

[[cell]]
name = "lv_widest_finger"
kind = "sg13_lv_nmos"
w = 20.0
l = 0.13
ng = 1
current_ma = 2.0

[[cell]]
name = "hv_widest_finger"
kind = "sg13_hv_nmos"
w = 20.0
l = 0.45
ng = 1
current_ma = 0.0

[[cell]]
name = "lv_many_fingers"
kind = "sg13_lv_nmos"
w = 7.2
l = 0.13
ng = 24
current_ma = 0.0

[[cell]]
name = "hv_many_fingers"
kind = "sg13_hv_nmos"
w = 4.5
l = 0.45
ng = 15
current_ma = 1.1

[[cell]]
name = "lv_long_gate"
kind = "sg13_lv_nmos"
w = 12.0
l = 1.0
ng = 4
current_ma = 1.0

[[cell]]
name = "hv_long_gate"
kind = "sg13_hv_nmos"
w = 15.0
l = 2.0
ng = 3
current_ma = 1.0

[[cell]]
name = "lv_large_current"
kind = "sg13_lv_nmos"
w = 160.0
l = 0.13
ng = 8
current_ma = 17.0

[[cell]]
name = "hv_large_current"
kind = "sg13_hv_nmos"
w = 140.0
l = 0.45
ng = 7
current_ma = 15.0

[[cell]]
name = "pair_least"
kind = "cascode_pair"
lv = {w = 0.30, l = 0.13, ng = 1}
hv = {w = 0.30, l = 0.45, ng = 1}
current_ma = 0.0

[[cell]]
name = "pair_large_current"
kind = "cascode_pair"
lv = {w = 40.0, l = 0.13, ng = 2}
hv = {w = 100.0, l = 0.45, ng = 5}
current_ma = 4.25

[[cell]]
name = "pair_long_gate"
kind = "cascode_pair"
lv = {w = 12.0, l = 1.0, ng = 6}
hv = {w = 30.0, l = 2.0, ng = 6}
current_ma = 0.5

# Lines that narrow in steps away from their strap: one count of the power cells' HV array with
# one Metal1 width under its steps, an LV array whose Metal1 narrows with its upper metals, and a
# pair whose HV array takes the LV array's pitch
[[cell]]
name = "hv_tapered_lines"
kind = "sg13_hv_nmos"
w = 62.5
l = 0.45
ng = 4
current_ma = 3.75
lines = {taper = 4, metal1_width = 0.21}

[[cell]]
name = "lv_tapered_lines"
kind = "sg13_lv_nmos"
w = 40.0
l = 0.13
ng = 4
current_ma = 4.0
lines = {taper = 3}

[[cell]]
name = "pair_tapered_hv"
kind = "cascode_pair"
lv = {w = 50.0, l = 0.13, ng = 8}
hv = {w = 125.0, l = 0.45, ng = 8}
current_ma = 7.5
hv_lines = {taper = 4, metal1_width = 0.21}
match_pitch = true

# Missed by make draw SEED=1 COUNT=12
[[cell]]
name = "lv_draw_seed1_04"
kind = "sg13_lv_nmos"
w = 3.74
l = 0.14
ng = 11
current_ma = 0.44

[[cell]]
name = "hv_draw_seed1_11"
kind = "sg13_hv_nmos"
w = 5.16
l = 1.21
ng = 12
current_ma = 0.09

# cap_cmim banks: the least unit, whose top plate is held at TM1.a, the largest unit under the kit's
# 8 pF, and a row of narrow units
[[cell]]
name = "bank_least_unit"
kind = "cmim_bank"
w = 1.14
l = 1.145
columns = 1
rows = 1

[[cell]]
name = "bank_largest_unit"
kind = "cmim_bank"
w = 72.95
l = 73.0
columns = 1
rows = 1

[[cell]]
name = "bank_narrow_row"
kind = "cmim_bank"
w = 1.2
l = 8.0
columns = 6
rows = 1

# rppd dividers: one least body, an odd string of long bodies with two taps, and short wide bodies
[[cell]]
name = "divider_least_body"
kind = "rppd_divider"
w = 0.5
l = 0.5
bodies = 1
taps = {}

[[cell]]
name = "divider_odd_string"
kind = "rppd_divider"
w = 2.0
l = 20.0
bodies = 5
taps = {low = 0.2, high = 0.6}

[[cell]]
name = "divider_wide_body"
kind = "rppd_divider"
w = 5.0
l = 0.5
bodies = 3
taps = {tap = 0.3333333333333333}
