# test case: a capacitance given as a word
gm1 = "1m"
gm2 = "2m"
zeta = 0.7
pm = 64
cl = "two pF"
cm1 = "0.964p"
