vtc bench: crossing error, delay, auto-zero settling, node 1 and early hits of one comparator channel
.option noinit

* SUPPLY AND BIAS
* A pMOS diode carries the 2 uA that the tile draws out of its ibias pin, so each stage load is a copy of it
vdd vdd 0 {vdd}
xref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
iref vbp 0 2u

* PHASES
* One search every 320 ns. S_az1, S_az2 and S_in open in that order, S_ramp closes at 104 ns and the ramp
* starts at 107 ns, when the leaf latch is released. The bus is back at 0 V before S_ramp opens at 310 ns.
vrst rst 0 pulse(0 {vdd} 10n 0.2n 0.2n 12n 320n)
vsmp smp 0 pulse(0 {vdd} 1n 0.2n 0.2n 102n 320n)
vaz1 az1 0 pulse(0 {vdd} 1n 0.2n 0.2n 99n 320n)
vaz2 az2 0 pulse(0 {vdd} 1n 0.2n 0.2n 101n 320n)
vazk1 azk1 0 pulse(0 {vdd} 8n 0.2n 0.2n 91n 320n)
vazk2 azk2 0 pulse(0 {vdd} 8n 0.2n 0.2n 93n 320n)
vrmp rmp 0 pulse(0 {vdd} 104n 0.2n 0.2n 206n 320n)
vclr clr 0 pulse({vdd} 0 107n 0.2n 0.2n 193n 320n)

* IDEAL RAMP
* 6.2 mV/ns, the fastest slope of the plan, from 0 V at 107 ns to 0.95 V, and back to 0 V at 302 ns
vramp rampb 0 pulse(0 0.95 107n 153.2n 2n 41.8n 320n)

* INPUT
* Searches 1 to 7 at 0.1, 0.1, 0.9, 0.9, 0.1, 0.5 and 0.5 V. Search 3 follows a step of 0.8 V up and
* search 5 one of 0.8 V down, each measured against the search at the same input after one at that input.
vin vin 0 pwl(0 0.1 630n 0.1 630.1n 0.9 1270n 0.9 1270.1n 0.1 1590n 0.1 1590.1n 0.5)

xdut vin rampb vbp az1 azk1 az2 azk2 smp rmp rst clr hit vdd 0 vtc

.control
set num_threads=1
tran 0.05n 2240n
let half = vdd / 2
let slope = 6.2e6
let c1_f = 400.4e-15
let early = 0

* HIT OF EACH SEARCH
* The hit, its ideal time on the ramp, and a hit before the ramp starts
let starts = vector(7) * 320e-9
let inputs = vector(7)
let inputs[0] = 0.1
let inputs[1] = 0.1
let inputs[2] = 0.9
let inputs[3] = 0.9
let inputs[4] = 0.1
let inputs[5] = 0.5
let inputs[6] = 0.5
let errors = vector(7)
foreach k 0 1 2 3 4 5 6
  let t0 = starts[$k]
  meas tran hit$k when v(hit)=half rise=1 from=$&t0 to=$&t0+310e-9
  meas tran before$k max v(hit) from=$&t0+2e-9 to=$&t0+107e-9
  if before$k gt half
    let early = early + 1
  end
  let errors[$k] = (hit$k - (t0 + 107e-9 + inputs[$k] / slope)) * slope * 1000
end

* NODE 1 AT THE CROSSING
* Node 1 crosses back through the level that it held once S_az2 had opened. The charge it lost until then
* is C1 times how far the plate has moved past its value at that time.
let crosses = vector(7)
let lows = vector(7)
let moved = vector(7)
foreach k 1 3 6
  let t0 = starts[$k]
  meas tran held find v(xdut.n1) at=$&t0+102.8e-9
  meas tran plate find v(xdut.p) at=$&t0+102.8e-9
  let level = held
  meas tran cross when v(xdut.n1)=$&level rise=1 from=$&t0+106e-9 to=$&t0+310e-9
  let at_cross = cross
  meas tran plate_at_cross find v(xdut.p) at=$&at_cross
  meas tran low min v(xdut.n1) from=$&t0+104e-9 to=$&at_cross
  let crosses[$k] = cross
  let lows[$k] = low
  let moved[$k] = plate_at_cross - plate
end

let cross_mv_010 = errors[1]
let cross_mv_050 = errors[6]
let cross_mv_090 = errors[3]
let delay_ps_010 = (hit1 - crosses[1]) * 1e12
let delay_ps_050 = (hit6 - crosses[6]) * 1e12
let delay_ps_090 = (hit3 - crosses[3]) * 1e12
let az_up_mv = abs(errors[2] - errors[3])
let az_down_mv = abs(errors[4] - errors[1])
let n1_min_v = lows[3]
let lost_fc = c1_f * moved[3] * 1e15
echo "cross_mv_010 = $&cross_mv_010"
echo "cross_mv_050 = $&cross_mv_050"
echo "cross_mv_090 = $&cross_mv_090"
echo "delay_ps_010 = $&delay_ps_010"
echo "delay_ps_050 = $&delay_ps_050"
echo "delay_ps_090 = $&delay_ps_090"
echo "az_up_mv = $&az_up_mv"
echo "az_down_mv = $&az_down_mv"
echo "n1_min_v = $&n1_min_v"
echo "lost_fc = $&lost_fc"
echo "early = $&early"
.endc
.end
