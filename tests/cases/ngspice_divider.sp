divider: the middle of two equal resistors
.param top=1

v1 in 0 {top}
r1 in mid 1k
r2 mid 0 1k

.control
op
let middle = v(mid)
echo "middle = $&middle"
.endc
.end
