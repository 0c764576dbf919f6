bias cell alone, plain operating point
.include corner.spice
.include ota3_bias.spice
.param vdd=1.2
xb vbp vbp2 vbp3 vicm vref1 vc1 vc2 vbn vdd 0 ota3_bias
vsup vdd 0 {vdd}
.control
op
let supply_ua = -i(vsup) * 1e6
echo "supply_ua = $&supply_ua"
* the nfet that sinks the tail branch's diode, so its current is read from the other device
let sink_ua = @m.xb.xn0.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo "sink_ua = $&sink_ua"
let tail_gate = v(vbp)
echo "tail_gate = $&tail_gate"
.endc
.end
