vtc switches: leakage when off
@settings
* Femtoamp currents need gmin and abstol far under the default 1 pA
.option gmin=1e-18 abstol=1e-18
vsup vdd 0 {vdd}

@cells

.control
set num_threads=1
op
@measures
.endc
.end
