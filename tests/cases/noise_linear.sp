linear differential amplifier at unity feedback in place of the OTA, with one resistor's thermal noise at its input

* reference source of the noise bench, reaching the amplifier at a gain of {reach}
vsignal signal 0 dc 0 ac 1
eref drive 0 signal 0 {reach}
rnoise drive inp {r}

* amplifier of gain {a}, differential output, output difference fed back
eampp outp 0 inp fb {a / 2}
eampn outn 0 fb inp {a / 2}
efb fb 0 outp outn 1
