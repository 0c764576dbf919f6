# ota3 spec cut off inside the targets table, in an unclosed string

[load]
cl_pf = 2.0

[targets]
phase_margin_deg = 60.0
margin_deg = 2.0
zeta = "0.7
