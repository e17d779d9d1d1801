tree path: latency and head start of wta_tree, one early leaf against the late half 100 ps later, one corner after another
.param supply=1.2
.param edge=80p

* SUPPLY AND PHASES
vdd vdd 0 {supply}
vpreb preb 0 pwl(0 0 0.1n 0 {0.1n+edge} {supply})
veval eval 0 pwl(0 0 0.2n 0 {0.2n+edge} {supply})
vstrobe strobe 0 0

* ARRIVALS
* As in the tree bench's patterns s4a and s4b: tree a has leaf 0 early and leaves 8 to 15 late, tree b leaf 15
* early and leaves 0 to 7 late. Every hit passes the bench's two inverters of a leaf latch's output.
vearly early 0 pwl(0 0 0.5n 0 {0.5n+edge} {supply})
vlate late 0 pwl(0 0 0.6n 0 {0.6n+edge} {supply})
xda0 early ha0 vdd 0 hit_driver
xda1 0 ha1 vdd 0 hit_driver
xda2 0 ha2 vdd 0 hit_driver
xda3 0 ha3 vdd 0 hit_driver
xda4 0 ha4 vdd 0 hit_driver
xda5 0 ha5 vdd 0 hit_driver
xda6 0 ha6 vdd 0 hit_driver
xda7 0 ha7 vdd 0 hit_driver
xda8 late ha8 vdd 0 hit_driver
xda9 late ha9 vdd 0 hit_driver
xda10 late ha10 vdd 0 hit_driver
xda11 late ha11 vdd 0 hit_driver
xda12 late ha12 vdd 0 hit_driver
xda13 late ha13 vdd 0 hit_driver
xda14 late ha14 vdd 0 hit_driver
xda15 late ha15 vdd 0 hit_driver
xdb0 late hb0 vdd 0 hit_driver
xdb1 late hb1 vdd 0 hit_driver
xdb2 late hb2 vdd 0 hit_driver
xdb3 late hb3 vdd 0 hit_driver
xdb4 late hb4 vdd 0 hit_driver
xdb5 late hb5 vdd 0 hit_driver
xdb6 late hb6 vdd 0 hit_driver
xdb7 late hb7 vdd 0 hit_driver
xdb8 0 hb8 vdd 0 hit_driver
xdb9 0 hb9 vdd 0 hit_driver
xdb10 0 hb10 vdd 0 hit_driver
xdb11 0 hb11 vdd 0 hit_driver
xdb12 0 hb12 vdd 0 hit_driver
xdb13 0 hb13 vdd 0 hit_driver
xdb14 0 hb14 vdd 0 hit_driver
xdb15 early hb15 vdd 0 hit_driver

* TREES
* Each output carries the tree bench's pin and wire.
xa ha0 ha1 ha2 ha3 ha4 ha5 ha6 ha7 ha8 ha9 ha10 ha11 ha12 ha13 ha14 ha15 preb eval strobe
+ aa0 aa1 aa2 aa3 va vdd 0 wta_tree
xb hb0 hb1 hb2 hb3 hb4 hb5 hb6 hb7 hb8 hb9 hb10 hb11 hb12 hb13 hb14 hb15 preb eval strobe
+ ab0 ab1 ab2 ab3 vb vdd 0 wta_tree
caa0 aa0 0 10f
caa1 aa1 0 10f
caa2 aa2 0 10f
caa3 aa3 0 10f
cva va 0 10f
cab0 ab0 0 10f
cab1 ab1 0 10f
cab2 ab2 0 10f
cab3 ab3 0 10f
cvb vb 0 10f

.control
set num_threads=1
* EACH CORNER
tran 50p 6n
meas tran supply find v(vdd) at=0.05n
let half = supply / 2
let never = 6e-9
meas tran hit_a when v(ha0)=$&half rise=1
meas tran hit_b when v(hb15)=$&half rise=1
* valid, or the end of the run where it never rises
let valid_a = never
if vecmax(v(va)) > half
  meas tran valid_a when v(va)=$&half rise=1
end
let valid_b = never
if vecmax(v(vb)) > half
  meas tran valid_b when v(vb)=$&half rise=1
end
* tree b's winner is leaf 15, so every address bit must rise before its latency ends
let last_b = valid_b
foreach bit 0 1 2 3
  let rise_b = never
  if vecmax(v(ab$bit)) > half
    meas tran rise_b when v(ab$bit)=$&half rise=1
  end
  if rise_b > last_b
    let last_b = rise_b
  end
end
* tree a's winner is leaf 0, so an address bit that ends high, or one of tree b that ends low, is wrong
let wrong = 0
foreach bit 0 1 2 3
  let wrong = wrong + (v(aa$bit)[length(v(aa$bit)) - 1] gt half) + (v(ab$bit)[length(v(ab$bit)) - 1] lt half)
end
* the root's inputs and the early chain's OR outputs and x
meas tran ya1 when v(xa.y1_0)=$&half rise=1
meas tran ya2 when v(xa.y2_0)=$&half rise=1
meas tran ya3 when v(xa.y3_0)=$&half rise=1
meas tran yal when v(xa.y3_1)=$&half rise=1
meas tran yb3 when v(xb.y3_1)=$&half rise=1
meas tran ybl when v(xb.y3_0)=$&half rise=1
meas tran xa1 when v(xa.n1_0_x)=$&half fall=1
meas tran xa2 when v(xa.n2_0_x)=$&half fall=1
meas tran xa3 when v(xa.n3_0_x)=$&half fall=1
meas tran xl1 when v(xa.n1_4_x)=$&half fall=1
meas tran xl2 when v(xa.n2_2_x)=$&half fall=1
meas tran xl3 when v(xa.n3_1_x)=$&half fall=1
meas tran yl1 when v(xa.y1_4)=$&half rise=1
meas tran yl2 when v(xa.y2_2)=$&half rise=1
meas tran late_a when v(ha8)=$&half rise=1
let latency_a = valid_a - hit_a
let latency_b = last_b - hit_b
let head_a = yal - ya3
let head_b = ybl - yb3
echo "latency_a = $&latency_a"
echo "latency_b = $&latency_b"
echo "head_a = $&head_a"
echo "head_b = $&head_b"
echo "wrong = $&wrong"
let one_x1 = xa1 - hit_a
let one_x2 = xa2 - ya1
let one_x3 = xa3 - ya2
let two_x1 = xl1 - late_a
let two_x2 = xl2 - yl1
let two_x3 = xl3 - yl2
let lead = late_a - hit_a
echo "one_x1 = $&one_x1"
echo "one_x2 = $&one_x2"
echo "one_x3 = $&one_x3"
echo "two_x1 = $&two_x1"
echo "two_x2 = $&two_x2"
echo "two_x3 = $&two_x3"
echo "lead = $&lead"
* END OF EACH CORNER
.endc
.end
