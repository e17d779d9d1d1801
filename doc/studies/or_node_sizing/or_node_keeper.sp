or_node keeper hold and ratio
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include SUBCKT
.temp TEMP
.param supply=VDD
.param edge=50p

vdd vdd 0 {supply}
vhigh high 0 {supply}
vpreb preb 0 pwl(0 0 10n 0 {10n+edge} {supply})
veval eval 0 pwl(0 0 12n 0 {12n+edge} {supply})

* HOLD FOR 300 NS WITH FOOT ON
xhold 0 0 preb eval 0 xn_hold y_hold ga_hold gb_hold vdd 0 or_node
cy_hold y_hold 0 5f

* LEAKAGE INTO X AT FULL LEVEL
xleak 0 0 high high 0 xn_leak y_leak ga_leak gb_leak vdd 0 or_node
vleak xn_leak 0 {supply}

* RATIO WITH KEEPER FULLY ON
xratio high 0 high high 0 xn_ratio y_ratio ga_ratio gb_ratio vdd 0 or_node
vratio y_ratio 0 0

* INVERTER TRIP
xtrip 0 0 high 0 0 xn_trip y_trip ga_trip gb_trip vdd 0 or_node
vtrip xn_trip 0 0

.control
set num_threads=1
let half = VDD/2
op
let i_leak = i(vleak)
let x_ratio = v(xn_ratio)
let f_ratio = v(xratio.f)
echo "i_leak = $&i_leak"
echo "x_ratio = $&x_ratio"
echo "f_ratio = $&f_ratio"

dc vtrip 0 VDD 1m
meas dc x_trip when v(y_trip)=$&half

tran 10p 312n
meas tran x_hold_min min v(xn_hold) from=12n to=312n
meas tran x_hold_end find v(xn_hold) at=312n
meas tran y_hold_max max v(y_hold) from=12n to=312n
let x_droop = VDD - x_hold_min
echo "x_droop = $&x_droop"
.endc
.end
