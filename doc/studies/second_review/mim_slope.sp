* MIM ramp slope at a fixed current, cap corners against typical
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=1.2

* C_f OF 2 PF AND A 50 FF UNIT AT THE SAME NOMINAL I/C
xcf ramp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
iramp 0 ramp 10u
xunit stage 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
istage 0 stage 0.25u
.ic v(ramp)=0 v(stage)=0

.control
set num_threads=1
tran 0.1n 300n uic
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.9 rise=1
meas tran u_low when v(stage)=0.1 rise=1
meas tran u_high when v(stage)=0.9 rise=1
let slope_mv_ns = 0.8/(t_high - t_low)/1e6
let cf_pf = 10e-6*(t_high - t_low)/0.8*1e12
let unit_ff = 0.25e-6*(u_high - u_low)/0.8*1e15
let unit_over_cf = unit_ff/(1000*cf_pf)
print slope_mv_ns cf_pf unit_ff unit_over_cf
.endc
.end
