or_node at its metastable point: operating point with every device parameter, for the reference solver
.option seed=1

* SUPPLY AND STATIC LEVELS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* METASTABLE NODE
xnode high high high high 0 x y gan gbn vdd 0 or_node
cy y 0 5f

.control
set num_threads=1
set filetype=ascii
op
write or_node_op.raw
.endc
.end
