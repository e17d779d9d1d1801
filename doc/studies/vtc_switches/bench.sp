vtc switches: on-resistance and injection at turn-off
@settings
vsup vdd 0 {vdd}

* OPENING EDGE
vopen open 0 pwl(0 0 20n 0 30n 1)

* C1 AT THIS CORNER
icharge 0 cref pwl(0 0 1n 0 1.01n 1u 11n 1u 11.01n 0)
xcref cref plate
* Gives cref a DC path without draining its 10 fC
rcref cref 0 1e13

@cells

.control
set num_threads=1
tran 20p 60n
meas tran c1_v find v(cref) at=15n
@measures
.endc
.end
