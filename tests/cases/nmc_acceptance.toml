# test case: the acceptance point of the sizing core, as an input file
gm1 = "1m"
gm2 = "2m"
zeta = 0.7
pm = 64
cl = "2p"
cm1 = "0.964p"
