* Stage 1 stand-in, auto-zero after a full-span input step
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=1.2
.param iload=1u wload=2
.param vfirst=0.90 vsecond=0.10

* SUPPLY AND BIAS
vdd vdd 0 {vsupply}
iref pbias 0 {iload}
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}

* STAGE 1
xpload out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
xnin out node1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
c1 plate node1 400f
cwire node1 0 10f
cload out 0 25f  ; C2 and wiring

* AUTO-ZERO SWITCH
saz node1 out az 0 swideal
.model swideal sw vt=0.5 vh=0.1 ron=1k roff=1e12

* SEARCH 1 THEN AUTO-ZERO OF SEARCH 2
* The plate is driven by an ideal source that stands in for S_in and S_ramp.
* The bus is clamped at 0 V, ramps from 1005 ns to 1200 ns and holds through the read.
vaz az 0 pwl(0 1 1000n 1 1000.5n 0 1220n 0 1220.5n 1)
vplate plate 0 pwl(0 {vfirst} 1001n {vfirst} 1002n 0 1005n 0 1200n 0.95 1220n 0.95 1221n {vsecond})

.control
set num_threads=1
tran 0.1n 3320n 0 0.5n

* divider ratio from the clamp step
meas tran n1_before find v(node1) at=1000.9n
meas tran n1_clamped find v(node1) at=1004.5n
meas tran plate_before find v(plate) at=1000.9n
let k = (n1_before - n1_clamped)/plate_before

* residual after 100 ns
meas tran trip_settled find v(node1) at=3319n
meas tran n1_end find v(node1) at=1320n
meas tran node1_min min v(node1) from=1219n to=1320n
meas tran out_min min v(out) from=1219n to=1320n
let residual_mv = 1000*(n1_end - trip_settled)
let residual_in_mv = residual_mv/k

* linear time constant at the settled trip point
let gm_trip = @m.xnin.msky130_fd_pr__nfet_01v8_lvt[gm]
let cgg = @m.xnin.msky130_fd_pr__nfet_01v8_lvt[cgg]
let tau_ns = 1e9*(400e-15 + 10e-15 + 25e-15 + cgg)/gm_trip

* last time outside 0.1 mV of the settled trip point
let outside = abs(v(node1) - trip_settled) gt 1e-4
let settle_ns = 1e9*vecmax(time*outside) - 1220
print k residual_mv residual_in_mv settle_ns gm_trip tau_ns

* time below vss after the falling step, absent after the rising step
meas tran out_back when v(out)=0 rise=1 from=1220n
let out_below_ns = 1e9*out_back - 1220
print out_below_ns
.endc
.end
