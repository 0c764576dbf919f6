cm loop bench: the common-mode loop of ota3 through CMFB 2, broken at the stage-2 outputs, clocks held in phi2

* ota3's subcells, with the stage-2 outputs (d2p, d2n) apart from the stage-3 inputs (co2p, co2n)
xcs1 cinp cinn co1p co1n cvl cvr cvbp ccmfb1 vdd vss ota3_stage1
xcs2 co1p co1n d2p d2n cvbp2 cvgn vdd vss ota3_stage2
xcs3 co2p co2n coutp coutn cvbp3 vdd vss ota3_stage3
xcc co1p co1n co2p co2n coutp coutn ota3_comp
xcb cvbp cvbp2 cvbp3 cvicm cvref1 cvc1 cvc2 cvbn vdd vss ota3_bias
xcf1 co1p co1n cvref1 cvc1 ccmfb1 phi1 phi1b phi2 phi2b vdd vss ota3_cmfb1
xcf2 coutp coutn co1p co1n vocm cvc2 ccmfb2 phi1 phi1b phi2 phi2b vdd vss ota3_cmfb2
xci2 ccmfb2 cvgn vdd vss ota3_cminv
ccl1 coutp 0 2p
ccl2 coutn 0 2p
bcservo1 cservo1 0 v = max(0, min(v(vdd), v(cvc1) + 1e3 * ((v(co1p) + v(co1n)) / 2 - v(cvref1))))
lcservo1 cservo1 ccmfb1 1e20
bcservo2 cservo2 0 v = max(0, min(v(vdd), v(cvc2) + 1e3 * ((v(coutp) + v(coutn)) / 2 - v(vocm))))
lcservo2 cservo2 ccmfb2 1e20
* the inputs follow the differential output only, so their cm stays at vicm as in the S/H
bcinp cinp 0 v = v(cvicm) + (v(coutn) - v(coutp)) / 2
bcinn cinn 0 v = v(cvicm) + (v(coutp) - v(coutn)) / 2

* a tian probe in each leg, the n leg a copy of the p leg, so that only the common mode is driven
vprobe_cm cm_loop_in cm_loop_out dc 0 ac 0
iprobe_cm 0 cm_inject dc 0 ac 0
vinject cm_inject cm_loop_out 0
rd2p d2p cm_loop_out 1e-3
rd2po co2p cm_loop_in 1e-3
eprobe_n co2n cm_loop_out_n cm_loop_in cm_loop_out 1
finject_n 0 cm_loop_out_n vinject 1
rd2n d2n cm_loop_out_n 1e-3

vsup vdd 0 {vdd}
vgnd vss 0 0
vcm vocm 0 {vdd / 2}
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* cmfb2 is held only by capacitors here, and the default gmin from every junction on it would make
* a high-pass near 2 Hz that the ac sweep reads as a phase lead at 1 Hz; 1e-14 puts it near 0.02 Hz,
* while 1e-15 sends the operating point into slow gmin stepping (over 100 s at tt)
.option gmin=1e-14

.control
set noaskquit
op
* begin cm loop measure
* written by `serac-miller netlist` from benches/loop_measure.sp; rerun it to rewrite these lines
*ng_script
* loop gain from a tian probe
* the first line lets a bench run this file with source as well as paste it into its .control block
* the bench must hold, at top level and with no other ac source at a nonzero magnitude:
*   vprobe_cm cm_loop_in cm_loop_out dc 0 ac 0   in series in the loop, cm_loop_out on the amplifier output side
*   iprobe_cm 0 cm_loop_out dc 0 ac 0         current injected into cm_loop_out
* a negative feedback loop then reads a loop gain near 0 deg at 1 Hz, and a probe the wrong way round reads 180 deg

* voltage injection
alter @iprobe_cm[acmag] = 0
alter @vprobe_cm[acmag] = 1
ac dec 50 1 10g
let drive = v(cm_loop_out)
let back = v(cm_loop_in)
set loop_voltage_plot = $curplot

* current injection
alter @vprobe_cm[acmag] = 0
alter @iprobe_cm[acmag] = 1
ac dec 50 1 10g
let through = -i(vprobe_cm)
alter @iprobe_cm[acmag] = 0

* middlebrook's combination of the two runs, for unit injections
* it stays finite when the return side draws no current, as a gate does at dc
let drive = {$loop_voltage_plot}.drive
let back = {$loop_voltage_plot}.back
let loop_gain = -(drive + through) / (back + through)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let loop_logf = log10(real(frequency))
let cm_gain_db = loop_db[0]
let phase_start = loop_phase[0]
echo "cm_gain_db = $&cm_gain_db"

* first fall of |T| through 1, with the lowest phase above it
let points = length(loop_db)
let k = 1
let lowest_phase = phase_start
while k < points
  if loop_db[k] < 0
    break
  end
  if loop_phase[k] < lowest_phase
    let lowest_phase = loop_phase[k]
  end
  let k = k + 1
end

* the margin is taken from the unwrapped phase, so a loop that passes -180 deg above unity reads negative
* a phase that dips past -180 deg and recovers before the crossing also reads negative, by its lowest point
if abs(phase_start) > 10
  echo "error: loop gain phase at 1 Hz is $&phase_start deg, not near 0 deg, so the loop sign is wrong"
else
  if cm_gain_db <= 0
    echo "error: loop gain is below 1 at 1 Hz, so it never falls through 1"
  else
    if k >= points
      echo "error: loop gain is still above 1 at the end of the sweep"
    else
      let j = k - 1
      let fraction = loop_db[j] / (loop_db[j] - loop_db[k])
      let ugf_log = loop_logf[j] + fraction * (loop_logf[k] - loop_logf[j])
      let cm_ugf_mhz = 10 ^ (ugf_log - 6)
      let cm_pm_deg = 180 + loop_phase[j] + fraction * (loop_phase[k] - loop_phase[j])
      let dip_margin = 180 + lowest_phase
      if dip_margin <= 0
        if dip_margin < cm_pm_deg
          let cm_pm_deg = dip_margin
        end
      end
      echo "cm_ugf_mhz = $&cm_ugf_mhz"
      echo "cm_pm_deg = $&cm_pm_deg"
    end
  end
end
* end cm loop measure
* elapsed time since ngspice started, for the sign-off log; ngspice prints it under 'totalcputime', as no figure
rusage totalcputime
.endc
.end
