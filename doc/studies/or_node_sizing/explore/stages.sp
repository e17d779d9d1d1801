stage delays
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include VARIANT
.temp TEMP
.param supply=VDD
.param edge=50p
vdd vdd 0 {supply}
vpreb preb 0 pwl(0 0 10n 0 {10n+edge} {supply})
veval eval 0 pwl(0 0 12n 0 {12n+edge} {supply})
vstrobe strobe 0 0
vearly early 0 pwl(0 0 15n 0 {15n+edge} {supply})
xa early 0 preb eval strobe y ga gb vdd 0 or_node
xab early early preb eval strobe y2 ga2 gb2 vdd 0 or_node
cy y 0 5f
cga ga 0 5f
cgb gb 0 5f
cy2 y2 0 5f
cga2 ga2 0 5f
cgb2 gb2 0 5f
.control
set num_threads=1
let half = VDD/2
tran 1p 20n 0 5p
meas tran t_a when v(early)=$&half rise=1
meas tran t_x when v(xa.x)=$&half fall=1
meas tran t_y when v(y)=$&half rise=1
meas tran t_o1 when v(xa.o1)=$&half fall=1
meas tran t_g1 when v(xa.g1)=$&half rise=1
meas tran t_g1n when v(xa.g1n)=$&half fall=1
meas tran t_ga when v(ga)=$&half rise=1
meas tran t_y2 when v(y2)=$&half rise=1
let d_x = t_x - t_a
let d_y = t_y - t_x
let d_o1 = t_o1 - t_a
let d_g1 = t_g1 - t_o1
let d_g1n = t_g1n - t_g1
let d_ga = t_ga - t_g1n
let d_ay = t_y - t_a
let skew = t_y2 - t_y
let d_aga = t_ga - t_a
print d_x d_y d_ay skew d_o1 d_g1 d_g1n d_ga d_aga
.endc
.end
