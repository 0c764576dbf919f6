transmission gate alone, on-resistance at half the supply
xn a vdd b 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1
xp a 0 b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1
vsup vdd 0 {vdd}
va a 0 {vdd / 2}
vb b 0 {vdd / 2 - 1m}
.control
op
let on_kohm = 1m / abs(i(vb)) / 1e3
echo "on_kohm = $&on_kohm"
.endc
.end
