or_node latch regeneration at the metastable point
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include SUBCKT
.temp TEMP
.param supply=VDD
.options reltol=1e-5 abstol=1e-15 vntol=1e-8

* SUPPLIES AND STATIC INPUTS
vdd vdd 0 {supply}
va a 0 {supply}
vb b 0 {supply}
vpre preb 0 {supply}
veval eval 0 {supply}
vstrobe strobe 0 0

* FREE LATCH
xfree a b preb eval strobe xn_free yfree gafree gbfree vdd 0 or_node
cyfree yfree 0 5f
iinj 0 xfree.o1 pwl(0 0 1n 0 1.01n 0.1u 1.03n 0.1u 1.04n 0)

* HELD LATCH
xheld a b preb eval strobe xn_held yheld gaheld gbheld vdd 0 or_node
cyheld yheld 0 5f
vhold1 xheld.o1 0 dc 0.5 ac 1
vhold2 xheld.o2 0 dc 0.5 ac 0

.control
set num_threads=1
op
let vm = v(xfree.o1)
echo "vm = $&vm"
echo "i_meta = $&@m.xfree.xmlna2.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "gm_n = $&@m.xfree.xmlna2.msky130_fd_pr__nfet_01v8_lvt[gm]"
echo "gds_n = $&@m.xfree.xmlna2.msky130_fd_pr__nfet_01v8_lvt[gds]"
echo "gm_p = $&@m.xfree.xmlpa2.msky130_fd_pr__pfet_01v8_lvt[gm]"
echo "gds_p = $&@m.xfree.xmlpa2.msky130_fd_pr__pfet_01v8_lvt[gds]"
alter vhold1 dc = vm
alter vhold2 dc = vm

ac lin 1 10meg 10meg
let w = 2*pi*10e6
let y11 = -i(vhold1)
let y21 = -i(vhold2)
let g11 = real(y11)
let c11 = imag(y11)/w
let g12 = real(y21)
let c12 = imag(y21)/w
let ceff = c11 - c12
let geff = g12 - g11
let tau_ac = ceff/geff
echo "c_node = $&c11"
echo "c_cross = $&c12"
echo "c_diff = $&ceff"
echo "g_self = $&g11"
echo "gm_cross = $&g12"
echo "tau_ac = $&tau_ac"

tran 1p 30n
let vd = abs(v(xfree.o2) - v(xfree.o1))
meas tran t_2m when vd=2m cross=1
meas tran t_20m when vd=20m cross=1
meas tran t_200m when vd=200m cross=1
let tau_tran = (t_20m - t_2m)/ln(10)
let tau_large = (t_200m - t_20m)/ln(10)
echo "tau_tran = $&tau_tran"
echo "tau_tran_20m_200m = $&tau_large"
.endc
.end
