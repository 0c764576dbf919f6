linear loop in place of the triode pair, for the loop-break lines of the latch bench

vg3 g3b 0 {gate_start} ac 1
vg4 g4b vl 0

eleft vl left_base g3b 0 {left}
vleft left_base 0 {left_offset}

eright right_drive right_base g4b 0 {right}
vright right_base 0 {right_offset}
rright right_drive vr {rpole}
cright vr 0 {cpole}
