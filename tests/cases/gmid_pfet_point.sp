gm/ID check point: one pfet_01v8_lvt as a plain device
.include corner.spice
.param l=0.5 w=4.5 vgs=0.75 vds=0.6 vsb=0.2

vg 0 g {vgs} ac 1
vd 0 d {vds}
vb b 0 {vsb}
xm d g 0 b sky130_fd_pr__pfet_01v8_lvt l={l} w={w} nf=1

.control
op
let drain = -i(vd)
echo "id = $&drain"

* gm and cgg with the gate driven, gds with the drain driven
ac lin 1 1k 1k
let gm = -real(i(vd))
let cgg = imag(i(vg)) / (-2 * pi * 1k)
echo "gm = $&gm"
echo "cgg = $&cgg"
alter vg ac = 0
alter vd ac = 1
ac lin 1 1k 1k
let gds = -real(i(vd))
echo "gds = $&gds"
.endc
.end
