or_root at its metastable point: operating point with every device parameter, for the reference solver
.option seed=1

* SUPPLY AND STATIC LEVELS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* METASTABLE NODE
* Both inputs high and precharge off, as in the engine's nodes deck; each grant carries 5 fF.
xnode high high high 0 gan gbn vdd 0 or_root
cgan gan 0 5f
cgbn gbn 0 5f

.control
set num_threads=1
set filetype=ascii
op
write or_root_op.raw
.endc
.end
