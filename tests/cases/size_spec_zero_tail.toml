# ota3 spec with stage-1 tail current of zero

[load]
cl_pf = 2.0

[targets]
phase_margin_deg = 60.0
margin_deg = 2.0
zeta = 0.7
gain_db = 68.0
latch_gain = 0.2
bandwidth_ratio = 3.0
ratio_margin = 0.01
boost_margin = 0.02

[budget]
bias_ma = 0.3
margin_ma = 0.1

[bias]
scheme = "constant_gm"
reference = {kind = "nfet_01v8_lvt", l = 0.5, w = 4.5, gm_id = 15.0}

[stage1]
tail_ua = 0.0
M1 = {l = 0.35, w = 4.5, gm_id = 15.0}
M0 = {l = 0.5, w = 4.5, gm_id = 14.0}
M7 = {l = 2.0, w = 4.5, gm_id = 10.0}
M3a = {l = [1.5], w = [2.0], fingers = [12]}
M3b = {l = [0.5], w = [4.5], fingers = [12]}

[stage2]
m17_share = 0.25
M9 = {l = [0.5, 0.75], w = 4.5, gm_id = 14.0}
M17 = {l = 0.5, w = 4.5, gm_id = 16.0}
M11 = {l = [1.0, 0.5], w = 4.5, gm_id = 10.0}

[stage3]
current_ua = 600.0
M13 = {l = [0.25, 0.35, 0.18], w = 4.5, gm_id = 15.0}
M15 = {l = [0.75, 1.0, 0.5], w = 4.5, gm_id = 10.0}
