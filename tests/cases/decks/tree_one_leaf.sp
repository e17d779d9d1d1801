wta_tree with leaf 0 alone: first arrival to valid
.param edge=80p
.param load=10f
vdd vdd 0 {vdd}
vpreb preb 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})
veval eval 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})
vstrobe strobe 0 0
vhit hit0 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd})
xtree hit0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 preb eval strobe a0 a1 a2 a3 valid vdd 0 wta_tree
cvalid valid 0 {load}
ca0 a0 0 {load}
ca1 a1 0 {load}
ca2 a2 0 {load}
ca3 a3 0 {load}
.control
set num_threads=1
tran 10p 4n
meas tran supply find v(vdd) at=0.05n
let half = supply / 2
meas tran first when v(hit0)=$&half rise=1
meas tran done when v(valid)=$&half rise=1
let latency_ns = (done - first) * 1e9
echo "latency_ns = $&latency_ns"
.endc
.end
