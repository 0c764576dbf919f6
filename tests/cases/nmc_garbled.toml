# test case: the acceptance point with a broken line
gm1 = "1m"
gm2 = "2m
zeta = 0.7
