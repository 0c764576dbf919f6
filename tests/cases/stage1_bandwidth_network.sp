one-pole transconductor in place of the stage, for the bandwidth lines of the stage-1 bench

vid diff 0 0 ac 1
rpole diff pole {rpole}
cpole pole 0 {cpole}
gp 0 o1p pole 0 {gstage / 2}
gn o1n 0 pole 0 {gstage / 2}

vop o1p ocm 0
von o1n ocm 0
vocm ocm 0 0
