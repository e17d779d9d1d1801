* Stage 1 stand-in, gm, input noise and decision time at the trip point
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=1.2
.param iload=1u wload=2
.param slope=6.2e6

* SUPPLY AND BIAS
vdd vdd 0 {vsupply}
iref pbias 0 {iload}
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
* The bias line is bypassed because its noise is common to every channel and cancels in a close pair.
cbypass pbias vdd 100p
btemp tkelvin 0 v=temper+273.15

* OPEN-LOOP COPY FOR OP AND NOISE
* The 1 Gohm path holds the trip point at DC and opens the loop above a few hertz.
xpopen outopen pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
xnopen outopen inopen 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
rhold inopen outopen 1g
cin sig inopen 1
vsig sig 0 dc 0 ac 1
cloadopen outopen 0 25f

* AUTO-ZEROED COPY FOR THE RAMP
xpload out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wload} l=1 ad={0.29*wload} as={0.29*wload} pd={2*wload+0.58} ps={2*wload+0.58}
xnin out node1 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
c1 plate node1 400f
cwire node1 0 10f
cload out 0 25f
saz node1 out az 0 swideal
.model swideal sw vt=0.5 vh=0.1 ron=1k roff=1e12
vaz az 0 pwl(0 1 300n 1 300.5n 0)
* bus clamped 0.1 V below vin, released at 320 ns, crosses vin 0.5 V at 320 ns + 0.1 V/slope
vplate plate 0 pwl(0 0.5 301n 0.5 302n 0.4 320n 0.4 420n {0.4+slope*100n})

.control
set num_threads=1

* OPERATING POINT
op
let gmn = @m.xnopen.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmp = @m.xpopen.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds = @m.xnopen.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xpopen.msky130_fd_pr__pfet_01v8_lvt[gds]
let idn = @m.xnopen.msky130_fd_pr__nfet_01v8_lvt[id]
let vtrip = v(inopen)
let gain = gmn/gds
let kt4 = 4*1.380649e-23*v(tkelvin)
let hand_nv = 1e9*sqrt(kt4*(2/3)*(gmn + gmp)/gmn^2)
print idn vtrip gmn gmp gain hand_nv

* INPUT-REFERRED NOISE
noise v(outopen) vsig dec 10 1k 1g
setplot noise1
let sim_1meg_nv = 1e9*inoise_spectrum[30]
let sim_10meg_nv = 1e9*inoise_spectrum[40]
let sim_100meg_nv = 1e9*inoise_spectrum[50]
print frequency[30] frequency[40] frequency[50]
let gamma_fit = (sim_10meg_nv*1e-9)^2*op1.gmn^2/(op1.kt4*(op1.gmn + op1.gmp))
print sim_1meg_nv sim_10meg_nv sim_100meg_nv gamma_fit

* DECISION TIME AT THE RAMP CROSSING
tran 0.02n 500n 0 0.05n
meas tran out_az find v(out) at=299n
let out_20 = out_az - 0.02
let out_50 = out_az - 0.05
meas tran t_20 when v(out)=$&out_20 fall=1
meas tran t_50 when v(out)=$&out_50 fall=1
meas tran t_cross when v(plate)=0.5 rise=1 from=310n
let window20_ns = 1e9*(t_20 - t_cross)
let window50_ns = 1e9*(t_50 - t_cross)
print window20_ns window50_ns

* WHITE NOISE AVERAGED OVER THE DECISION
let density = noise1.sim_10meg_nv*1e-9
let vn_window_mv = 1e3*density/sqrt(2*window20_ns*1e-9)
let vn_14ns_mv = 1e3*density/sqrt(2*14e-9)
let pair_3sigma_mv = 3*sqrt(2)*vn_window_mv
print vn_window_mv vn_14ns_mv pair_3sigma_mv
.endc
.end
