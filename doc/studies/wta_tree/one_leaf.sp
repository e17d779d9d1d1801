one wta_tree, leaf 0 alone through a hit driver, with the delay of each stage to valid
.param edge=80p
.param load=10f
vdd vdd 0 {vdd}
vpreb preb 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})
veval eval 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})
vstrobe strobe 0 0
vearly early 0 pulse(0 {vdd} 0.5n {edge} {edge} 20n 40n)
.subckt hit_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends hit_driver
xd early h0 vdd 0 hit_driver
xt h0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb eval strobe w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 a0 a1 a2 a3 valid vdd 0 wta_tree
cv valid 0 {load}
ca0 a0 0 {load}
cw0 w0 0 {load}
.control
set num_threads=1
tran 10p 4n
let half = v(vdd)[0]/2
meas tran th when v(h0)=$&half rise=1
meas tran ty1 when v(xt.y1_0)=$&half rise=1
meas tran ty2 when v(xt.y2_0)=$&half rise=1
meas tran ty3 when v(xt.y3_0)=$&half rise=1
meas tran tg4 when v(xt.ga4_0)=$&half rise=1
meas tran tnv when v(xt.nvalid)=$&half fall=1
meas tran tv when v(valid)=$&half rise=1
meas tran tw when v(w0)=$&half rise=1
let d1 = (ty1-th)*1e12
let d2 = (ty2-ty1)*1e12
let d3 = (ty3-ty2)*1e12
let dg = (tg4-ty3)*1e12
let dnv = (tnv-tg4)*1e12
let dv = (tv-tnv)*1e12
let tot = (tv-th)*1e12
let win = (tw-th)*1e12
echo "level1_ps = $&d1"
echo "level2_ps = $&d2"
echo "level3_ps = $&d3"
echo "root_grant_ps = $&dg"
echo "and_or_ps = $&dnv"
echo "inverter_ps = $&dv"
echo "leaf_to_valid_ps = $&tot"
echo "leaf_to_win_ps = $&win"
.endc
.end
