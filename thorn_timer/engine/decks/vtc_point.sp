vtc point: stage 1 trip and gm, switch on-resistance, gate, boot and MIM capacitance at one corner

* SUPPLY AND BIAS
* The vtc bench's reference, a pMOS diode carrying the current that the tile draws out of ibias
vdd vdd 0 {vdd}
xref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={ref_w} l={ref_l}
iref vbp 0 {ref_a}

* BOTH STAGES SHORTED AS IN AUTO-ZERO
xmn1 o1 o1 0 0 sky130_fd_pr__nfet_01v8_lvt w={mn1_w} l={mn1_l}
xmp1 o1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={mp1_w} l={mp1_l}
xmn2 o2 o2 0 0 sky130_fd_pr__nfet_01v8_lvt w={mn2_w} l={mn2_l}
xmp2 o2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={mp2_w} l={mp2_l}

* S_AZ1, THE T-SWITCH WITH ITS GATE KICKED BELOW VSS
* Both ends are moved to stage 1's trip point, 1 mV apart, once the first operating point has given it
vgaz gaz 0 {az1_gate}
vaza aza 0 0.5
vazb azb 0 0.501
xaza aza gaz azm vdd sky130_fd_pr__pfet_01v8_lvt w={az1_w} l={az1_l}
xazb azm gaz azb vdd sky130_fd_pr__pfet_01v8_lvt w={az1_w} l={az1_l}

* S_RAMP AT THE TOP OF THE SPAN, ITS GATE LIFTED BY A FRACTION OF VDD
vsa sa 0 {top - 0.5e-3}
vsb sb 0 {top + 0.5e-3}
vsg sg 0 {top + boost * vdd}
xms sb sg sa 0 sky130_fd_pr__nfet_01v8_lvt w={ms_w} l={ms_l}

* BOOT CAPACITOR HOLDING VDD
vcb cbt 0 {vdd}
xcb 0 cbt 0 0 sky130_fd_pr__nfet_01v8_lvt w={cb_w} l={cb_l}

* TWO MIM CAPACITORS, FOR THE AREA AND EDGE TERMS AT THIS CORNER
vmsmall msmall 0 dc 0 ac 1
vmlarge mlarge 0 dc 0 ac 1
xmsmall msmall 0 sky130_fd_pr__cap_mim_m3_1 w={mim_small} l={mim_small}
xmlarge mlarge 0 sky130_fd_pr__cap_mim_m3_1 w={mim_large} l={mim_large}

.control
set num_threads=1
op
let trip_v = v(o1)
echo "trip_v = $&trip_v"
echo "gm_s = $&@m.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]"
echo "bias_a = $&@m.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "n1_gate_f = $&@m.xmn1.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "n2_gate_f = $&@m.xmn2.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "switch_gate_f = $&@m.xms.msky130_fd_pr__nfet_01v8_lvt[cgg]"
echo "boot_f = $&@m.xcb.msky130_fd_pr__nfet_01v8_lvt[cgg]"

* The mean of the currents at both ends, so that junction leakage cancels
let switch_ohm = 1e-3 / ((i(vsa) - i(vsb)) / 2)
echo "switch_ohm = $&switch_ohm"
alter vaza dc = trip_v
alter vazb dc = trip_v + 1e-3
op
let az1_ohm = 1e-3 / ((i(vaza) - i(vazb)) / 2)
echo "az1_ohm = $&az1_ohm"

ac lin 1 1meg 1meg
let mim_small_f = imag(-i(vmsmall)) / (2 * pi * 1e6)
let mim_large_f = imag(-i(vmlarge)) / (2 * pi * 1e6)
echo "mim_small_f = $&mim_small_f"
echo "mim_large_f = $&mim_large_f"
.endc
.end
