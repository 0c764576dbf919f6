loop bench: ota3 at unity feedback, CL = 2 pF, differential loop broken by a tian probe, cm nets held by bench servos

xdut inp inn outp outn vdd vss vocm vicm phi1 phi1b phi2 phi2b cmfb1 cmfb2 ota3
cl1 outp 0 2p
cl2 outn 0 2p

vsup vdd 0 {vdd} ac 0
vgnd vss 0 0
vcm vocm 0 {vdd / 2}

* clocks held in phi2
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* cm servos: each holds its control net at dc only, through an inductor whose resonance with the net stays far below 1 Hz
bservo1 servo1 0 v = max(0, min(v(vdd), v(xdut.vc1) + 1e3 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1))))
lservo1 servo1 cmfb1 1e20
bservo2 servo2 0 v = max(0, min(v(vdd), v(xdut.vc2) + 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))))
lservo2 servo2 cmfb2 1e20

* feedback legs, each shifted down by vocm - vicm: outp to inn, outn to inp
eshiftp outp fbp vocm vicm 1
eshiftn outn fbn vocm vicm 1

* differential path through an ideal transformer, broken by the probe
* the probe reads the differential voltages and current only: with mismatch the output cm moves by up to 15 V per volt of
* differential input while the cm nets float above 1 Hz, and a probe in one leg reads that cm as part of the loop gain
edm dm_out 0 fbp fbn 1
vdm dm_out loop_out 0
fdmp fbp 0 vdm 1
fdmn 0 fbn vdm 1
vprobe loop_in loop_out dc 0 ac 0
iprobe 0 loop_out dc 0 ac 0
einn inn inn_cm loop_in 0 0.5
einp inp inp_cm loop_in 0 -0.5
vinn cm_in inn_cm 0
vinp cm_in inp_cm 0
finn loop_in 0 vinn 0.5
finp 0 loop_in vinp 0.5

* common-mode path, unbroken
ecmp cm_out cm_half fbp 0 0.5
ecmn cm_half 0 fbn 0 0.5
vcommon cm_out cm_in 0
fcmp fbp 0 vcommon 0.5
fcmn fbn 0 vcommon 0.5

.control
set noaskquit
op
let offset_mv = (v(outp) - v(outn)) * 1e3
echo "offset_mv = $&offset_mv"
* begin loop measure
* written by `serac-miller netlist` from benches/loop_measure.sp; rerun it to rewrite these lines
*ng_script
* loop gain from a tian probe
* the first line lets a bench run this file with source as well as paste it into its .control block
* the bench must hold, at top level and with no other ac source at a nonzero magnitude:
*   vprobe loop_in loop_out dc 0 ac 0   in series in the loop, loop_out on the amplifier output side
*   iprobe 0 loop_out dc 0 ac 0         current injected into loop_out
* a negative feedback loop then reads a loop gain near 0 deg at 1 Hz, and a probe the wrong way round reads 180 deg

* voltage injection
alter @iprobe[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 50 1 10g
let drive = v(loop_out)
let back = v(loop_in)
set loop_voltage_plot = $curplot

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 10g
let through = -i(vprobe)
alter @iprobe[acmag] = 0

* middlebrook's combination of the two runs, for unit injections
* it stays finite when the return side draws no current, as a gate does at dc
let drive = {$loop_voltage_plot}.drive
let back = {$loop_voltage_plot}.back
let loop_gain = -(drive + through) / (back + through)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
let loop_logf = log10(real(frequency))
let gain_db = loop_db[0]
let phase_start = loop_phase[0]
echo "gain_db = $&gain_db"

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
  if gain_db <= 0
    echo "error: loop gain is below 1 at 1 Hz, so it never falls through 1"
  else
    if k >= points
      echo "error: loop gain is still above 1 at the end of the sweep"
    else
      let j = k - 1
      let fraction = loop_db[j] / (loop_db[j] - loop_db[k])
      let ugf_log = loop_logf[j] + fraction * (loop_logf[k] - loop_logf[j])
      let ugf_mhz = 10 ^ (ugf_log - 6)
      let pm_deg = 180 + loop_phase[j] + fraction * (loop_phase[k] - loop_phase[j])
      let dip_margin = 180 + lowest_phase
      if dip_margin <= 0
        if dip_margin < pm_deg
          let pm_deg = dip_margin
        end
      end
      echo "ugf_mhz = $&ugf_mhz"
      echo "pm_deg = $&pm_deg"
    end
  end
end
* end loop measure
* loop gain for the prediction fit, written into the run folder
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_gain

* supply rejection at 1 kHz
* in unity feedback the differential output from the supply is the supply gain referred to the input
* the clocked cmfb refreshes far faster than 1 kHz, so the servos are closed here to hold the cm nets as in use;
* the inductors are shorts at dc, so the operating point stays as it was
alter lservo1 = 1m
alter lservo2 = 1m
alter @vsup[acmag] = 1
ac lin 1 1k 1k
let psrr_db = -db(v(outp) - v(outn))
echo "psrr_db = $&psrr_db"
* elapsed time since ngspice started, for the sign-off log; ngspice prints it under 'totalcputime', as no figure
rusage totalcputime
.endc
.end
