noise bench: ota3 at unity feedback, CL = 2 pF, cm nets held by bench servos, input-referred noise density at 1 MHz

xdut inp inn outp outn vdd vss vocm vicm phi1 phi1b phi2 phi2b cmfb1 cmfb2 ota3
cl1 outp 0 2p
cl2 outn 0 2p

vsup vdd 0 {vdd}
vgnd vss 0 0
vcm vocm 0 {vdd / 2}

* clocks held in phi2
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* cm servos as in the loop bench, open above 1 Hz
bservo1 servo1 0 v = max(0, min(v(vdd), v(xdut.vc1) + 1e3 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vref1))))
lservo1 servo1 cmfb1 1e20
bservo2 servo2 0 v = max(0, min(v(vdd), v(xdut.vc2) + 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))))
lservo2 servo2 cmfb2 1e20

* unity feedback, each leg shifted down by vocm - vicm and carrying half of the reference source
vsignal signal 0 dc 0 ac 1
eshiftp outp fbp vocm vicm 1
eshiftn outn fbn vocm vicm 1
einp inp fbn signal 0 0.5
einn inn fbp signal 0 -0.5

.control
set noaskquit
op

noise v(outp, outn) vsignal lin 1 1meg 1meg
setplot noise1
let spot_hz = real(frequency)
let noise_nv = inoise_spectrum * 1e9
set noise_plot = $curplot

* the reference source must reach the differential output at about unity gain
ac lin 1 1meg 1meg
let signal_gain = mag(v(outp) - v(outn))
let spot_hz = {$noise_plot}.spot_hz
let noise_nv = {$noise_plot}.noise_nv
echo "signal_gain = $&signal_gain"
if abs(spot_hz - 1e6) > 1
  echo "error: the noise analysis ran at $&spot_hz Hz, not at 1 MHz"
else
  if signal_gain < 0.5
    echo "error: the reference source reaches the output at a gain of $&signal_gain, not near 1"
  else
    if signal_gain > 2
      echo "error: the reference source reaches the output at a gain of $&signal_gain, not near 1"
    else
      if noise_nv > 0
        echo "noise_nv = $&noise_nv"
      else
        echo "error: the input-referred noise is $&noise_nv nV/rtHz, not a positive number"
      end
    end
  end
end
.endc
.end
