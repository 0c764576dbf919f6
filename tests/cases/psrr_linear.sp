linear differential amplifier at unity feedback in place of the OTA, each output coupled to the supply

vsup vdd 0 dc 1.2 ac 0
rin inp 0 1k

* the supply reaches the outputs through a node that the second servo's inductor pulls to ground once it is small
rhold vdd hold 1k
lservo2 hold 0 1e20
lservo1 idle 0 1e20
ridle idle 0 1k

* amplifier of gain {a}, each side plus its own share of the held supply
eampp outp supp inp fb {a / 2}
eampn outn supn fb inp {a / 2}
esupp supp 0 hold 0 {couple_p}
esupn supn 0 hold 0 {couple_n}
efb fb 0 outp outn 1
