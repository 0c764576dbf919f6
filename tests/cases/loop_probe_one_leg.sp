* feedback legs of the earlier loop bench: outp to inn through the probe, outn to inp through its mirror
eshiftp outp fbp vocm vicm 1
eshiftn outn fbn vocm vicm 1
vjoin fbp loop_out 0
vprobe loop_in loop_out dc 0 ac 0
iprobe 0 loop_inject dc 0 ac 0
vinject loop_inject loop_out 0
vlink loop_in inn 0
emirror inp fbn loop_out loop_in 1
fmirror 0 fbn vinject -1
