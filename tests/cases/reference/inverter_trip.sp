current-biased inverter: auto-zero trip point and gate sweep of the input device, for the reference solver
.option seed=1
.param bias=1u

* SUPPLY
vdd vdd 0 {vdd}

* AUTO-ZERO, INPUT DEVICE DIODE-CONNECTED ON ITS LOAD
ibias vdd trip {bias}
xdiode trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5

* GATE SWEEP
* The drain of the swept device is copied from the trip node, so the sweep passes through the operating point of
* the diode-connected device. With the ideal load on its drain instead, id would stay at the bias at every step.
vin in 0 0
edrain drain 0 trip 0 1
xinput drain in 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5

.save all
.save @m.xdiode.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xinput.msky130_fd_pr__nfet_01v8_lvt[id] @m.xinput.msky130_fd_pr__nfet_01v8_lvt[gm]

.control
set num_threads=1
set filetype=ascii
op
write inverter_op.raw
let supply = v(vdd)
set top = $&supply
dc vin 0 $top 5m
write inverter_sweep.raw
.endc
.end
