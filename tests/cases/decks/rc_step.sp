* RC step for the runners
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 10k
c1 out 0 100f
.control
set num_threads=1
echo "@corner rc"
tran 1p 10n
meas tran t63 when v(out)=0.6321 rise=1
let tau_ps = (t63 - 1.001n) * 1e12
echo "tau_ps = $&tau_ps"
.endc
.end
