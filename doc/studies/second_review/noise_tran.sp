* Stage 1 stand-in, ramp crossing jitter from a white gate noise source
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=1.2
.param iload=1u wload=2
.param density=50n always=1
.param step=0.1n

* SUPPLY AND BIAS
vdd vdd 0 {vsupply}
iref pbias 0 {iload}
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
cbypass pbias vdd 100p

* STAGE 1 WITH ITS INPUT NOISE IN SERIES WITH THE GATE
* The source carries the white density from the .noise run, so the kit's device noise is not counted twice.
* The unit-variance samples come from runs/noise-unit.dat, written by run.sh with a fixed seed.
xpload out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
xnin out gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
araw %v([raw]) noisefile
.model noisefile filesource (file="runs/noise-unit.dat" amploffset=[0] amplscale=[{density/sqrt(2*step)}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
bnoise gate node1 v=v(raw)*(v(noiseon) > 0.5 ? 1 : 0)
c1 plate node1 400f
cwire node1 0 10f
cload out 0 25f
saz node1 out az 0 swideal
.model swideal sw vt=0.5 vh=0.1 ron=1k roff=1e12

* REPEATED SEARCHES, 150 NS EACH
* Auto-zero 100 ns at vin 0.5 V, then the bus from 0.45 V at 6.2 mV/ns, crossing vin 8.06 ns after 110 ns.
vaz az 0 pwl(0 1 100n 1 100.5n 0 149.5n 0 150n 1) r=0
vplate plate 0 pwl(0 0.5 101n 0.5 102n 0.45 110n 0.45 150n 0.698) r=0
vnoiseon noiseon 0 pwl(0 {always} 100n {always} 100.5n 1 149.5n 1 150n {always}) r=0

.control
set num_threads=1
save v(out)
tran 0.05n 45.15u 0 0.05n
meas tran out_az find v(out) at=99n
let level = out_az - 0.02
wrdata runs/noise_tran.txt v(out)
print level
.endc
.end
