linear fully differential amplifier in place of the OTA, with mismatch terms between its differential and common modes

vsup vdd 0 dc 1.2 ac 0
vcm vocm 0 0.6
vicm_source vicm 0 0.66

* the psrr lines close these; nothing else reaches them
lservo1 idle1 0 1e20
ridle1 idle1 0 1k
lservo2 idle2 0 1e20
ridle2 idle2 0 1k

* supply reaches outp through its ac part only
vsupply_dc supply_dc 0 1.2
gsupply vocm outp vdd supply_dc 1e-9

* input modes about vicm, the differential one with an offset and a second pole
edifference input_raw 0 inp inn 1
voffset input_dm input_raw {vos}
epole pole_drive 0 input_dm 0 1
rpole pole_drive pole 1k
cpole pole 0 {cpole}
bcommon input_cm 0 v = (v(inp) + v(inn)) / 2 - v(vicm)

* output currents: differential gain, common-mode gain, differential to common mode and common mode to differential
gdmp vocm outp pole 0 {gm / 2}
gdmn vocm outn pole 0 {-gm / 2}
gcmp vocm outp input_cm 0 {gcm + gcd}
gcmn vocm outn input_cm 0 {gcm - gcd}
gdcp vocm outp pole 0 {gdc}
gdcn vocm outn pole 0 {gdc}

* loads and inputs
rlp outp vocm {rl}
rln outn vocm {rl}
clp outp 0 {cl}
cln outn 0 {cl}
rip inp vicm {ri}
rin inn vicm {ri}
cip inp 0 {ci}
cin inn 0 {ci}
