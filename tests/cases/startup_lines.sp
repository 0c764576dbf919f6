start-up bench lines on known waveforms: the last period holds one peak of each cm error and one supply current

* stage-1 outputs and their reference inside xdut, as the bench names them
.subckt holder common
vref vref1 common 0.5
vo1n o1n common 0.5
* cm1 = (o1p - o1n) / 2: 100 mV before the last period, 5 mV in it, with a peak of h1 at 23.65 us
vo1p o1p common pwl(0 0.7 23.5u 0.7 23.51u 0.51 23.64u 0.51 23.65u {0.5 + 2 * h1} 23.66u 0.51)
.ends
xdut 0 holder

vocm vocm 0 0.6
voutn outn 0 0.6
voutp outp 0 pwl(0 0.8 23.5u 0.8 23.51u 0.61 23.64u 0.61 23.65u {0.6 + 2 * h2} 23.66u 0.61)

* 5 mA until the last two periods, then ilast
vsup vdd 0 1.2
iload vdd 0 pwl(0 5m 23.5u 5m 23.51u {ilast} 30u {ilast})

.control
set noaskquit
* run
* lines
.endc
.end
