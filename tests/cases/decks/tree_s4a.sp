wta_tree with the pattern s4a alone: leaf 0, then leaves 8 to 15 100 ps later, through the tree bench's hit drivers
.param edge=80p
vdd vdd 0 {vdd}
vpreb preb 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})
veval eval 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})
vstrobe strobe 0 0
vearly early 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd})
vlate late 0 pwl(0 0 0.6n 0 {0.6n+edge} {vdd})
xd0 early h0 vdd 0 hit_driver
xd1 0 h1 vdd 0 hit_driver
xd2 0 h2 vdd 0 hit_driver
xd3 0 h3 vdd 0 hit_driver
xd4 0 h4 vdd 0 hit_driver
xd5 0 h5 vdd 0 hit_driver
xd6 0 h6 vdd 0 hit_driver
xd7 0 h7 vdd 0 hit_driver
xd8 late h8 vdd 0 hit_driver
xd9 late h9 vdd 0 hit_driver
xd10 late h10 vdd 0 hit_driver
xd11 late h11 vdd 0 hit_driver
xd12 late h12 vdd 0 hit_driver
xd13 late h13 vdd 0 hit_driver
xd14 late h14 vdd 0 hit_driver
xd15 late h15 vdd 0 hit_driver
xtree h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 preb eval strobe a0 a1 a2 a3 valid vdd 0 wta_tree
ca0 a0 0 10f
ca1 a1 0 10f
ca2 a2 0 10f
ca3 a3 0 10f
cvalid valid 0 10f
.control
set num_threads=1
tran 50p 6n
meas tran supply find v(vdd) at=0.05n
let half = supply / 2
meas tran latency trig v(h0) val=$&half rise=1 targ v(valid) val=$&half rise=1
meas tran head_start trig v(xtree.y3_0) val=$&half rise=1 targ v(xtree.y3_1) val=$&half rise=1
meas tran lead trig v(h0) val=$&half rise=1 targ v(h8) val=$&half rise=1
meas tran one_x1 trig v(h0) val=$&half rise=1 targ v(xtree.n1_0_x) val=$&half fall=1
meas tran two_x1 trig v(h8) val=$&half rise=1 targ v(xtree.n1_4_x) val=$&half fall=1
.endc
.end
