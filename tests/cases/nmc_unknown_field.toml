# test case: a misspelt field, gm_2 for gm2
gm1 = "1m"
gm_2 = "2m"
zeta = 0.7
pm = 64
cl = "2p"
cm1 = "0.964p"
