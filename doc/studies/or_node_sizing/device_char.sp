sky130 lvt device constants for hand calculations
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.param supply=VDD

vdd vdd 0 {supply}

* ON CURRENT AND GATE CAPACITANCE PER UM
vgn gn 0 {supply}
vdn dn 0 {supply}
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vgp gp 0 0
vdp dp 0 0
xp dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

* THRESHOLD AT L=0.35 FOR THE LATCH NFETS
vgl gl 0 {supply}
vdl dl 0 {supply/2}
xl dl gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
vgq gq 0 0
vdq dq 0 {supply/2}
xq dq gq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

* KEEPER AND TIE STACK AT FULL DRIVE
vdk dk 0 0
xk dk 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
vdt dt 0 {supply}
xts dt vdd t 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0
xty t vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5

* GATE TO DRAIN CAPACITANCE PER UM WITH THE DEVICE OFF
vdon don 0 dc {supply} ac 1
vgon gon 0 0
xon don gon 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vdop dop 0 dc 0 ac 1
vgop gop 0 {supply}
xop dop gop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

* INPUT CAPACITANCE PER UM WITH THE GATE AT VDD/2
vhn hn 0 {supply/2}
xcn 0 hn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xcp vdd hn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

.control
set num_threads=1
op
echo "ion_n = $&i(vdn)"
echo "ion_p = $&i(vdp)"
echo "i_keeper = $&i(vdk)"
echo "i_tie_stack = $&i(vdt)"
echo "cgg_n_on = $&@m.xn.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "cgg_p_on = $&@m.xp.msky130_fd_pr__pfet_01v8_lvt[cgg]"
echo "cgg_n_mid = $&@m.xcn.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "cgg_p_mid = $&@m.xcp.msky130_fd_pr__pfet_01v8_lvt[cgg]"

dc vgn 0 VDD 2m
meas dc vt_n when i(vdn)=-0.1e-6/0.15
let slope_n = deriv(ln(abs(i(vdn))))
meas dc sub_slope_n find slope_n at=0.3

dc vgl 0 VDD 2m
meas dc vt_n35 when i(vdl)=-0.1e-6/0.35

* at ff 125 C the pfet passes the criterion current with zero gate drive
let vstart = VDD + 0.3
dc vgq $&vstart 0 -2m
meas dc vgate_p when i(vdq)=0.1e-6/0.35
let vt_p = VDD - vgate_p
echo "vt_p = $&vt_p"

ac lin 1 100meg 100meg
let cgd_n_off = imag(i(vgon))/(2*pi*100e6)
let cgd_p_off = imag(i(vgop))/(2*pi*100e6)
echo "cgd_n_off = $&cgd_n_off"
echo "cgd_p_off = $&cgd_p_off"
.endc
.end
