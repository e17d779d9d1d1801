tie pull droop exploration
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include VARIANT
.temp TEMP
.param supply=VDD
.param edge=50p
vdd vdd 0 {supply}
vpreb preb 0 pwl(0 0 10n 0 {10n+edge} {supply})
veval eval 0 pwl(0 0 12n 0 {12n+edge} {supply})
vstrobe strobe 0 pwl(0 0 20n 0 {20n+edge} {supply} 30n {supply} {30n+edge} 0)
vhigh high 0 pwl(0 0 15n 0 {15n+edge} {supply})
vlater later 0 pwl(0 0 17n 0 {17n+edge} {supply})
xbfirst later high preb eval strobe y ga gb vdd 0 or_node
cy y 0 5f
cga ga 0 5f
cgb gb 0 5f
.control
set num_threads=1
tran 1p 35n 0 5p
meas tran o1_dc find v(xbfirst.o1) at=29.9n
meas tran o1_min min v(xbfirst.o1) from=19n to=35n
meas tran o2_max max v(xbfirst.o2) from=19n to=35n
.endc
.end
