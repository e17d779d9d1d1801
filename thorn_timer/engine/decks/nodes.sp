tree nodes: the root latch's tau, and the keepers of the OR levels, one corner after another
.param supply=1.2
.param edge=50p

* SUPPLY AND STATIC LEVELS
vdd vdd 0 {supply}
vhigh high 0 {supply}

* ROOT LATCH AT ITS METASTABLE POINT, FREE AND HELD
* Both inputs high and precharge off: the cross-coupled pair over its input devices, as at the end of a tie.
* Each grant carries 5 fF; the tau is that of o1 and o2, which the grant inverters load through the filter.
xfree high high high 0 ganfree gbnfree vdd 0 or_root
cganfree ganfree 0 5f
cgbnfree gbnfree 0 5f
xheld high high high 0 ganheld gbnheld vdd 0 or_root
cganheld ganheld 0 5f
cgbnheld gbnheld 0 5f
vhold1 xheld.o1 0 dc 0.5 ac 1
vhold2 xheld.o2 0 dc 0.5 ac 0

* KEEPER HOLD AND FIGHT OF BOTH NODE CELLS
* The hold node keeps the foot on with both inputs low for 300 ns. The fight node has a high and its keeper
* fully on, with y held at 0.
vpreb preb 0 pwl(0 0 1n 0 {1n+edge} {supply})
veval eval 0 pwl(0 0 2n 0 {2n+edge} {supply})
xholdl 0 0 preb eval 0 x_holdl yholdl ganholdl gbnholdl vdd 0 or_node
cyholdl yholdl 0 5f
xholdh 0 0 preb eval 0 x_holdh yholdh gaholdh gbholdh vdd 0 or_node_high
cyholdh yholdh 0 5f
xfightl high 0 high high 0 x_fightl yfightl ganfightl gbnfightl vdd 0 or_node
vfightl yfightl 0 0
xfighth high 0 high high 0 x_fighth yfighth gafighth gbfighth vdd 0 or_node_high
vfighth yfighth 0 0

.control
set num_threads=1
* EACH CORNER
op
let vm = v(xfree.o1)
echo "vm = $&vm"
echo "gm_n = $&@m.xfree.xmxa.msky130_fd_pr__nfet_01v8_lvt[gm]"
echo "gmbs_n = $&@m.xfree.xmxa.msky130_fd_pr__nfet_01v8_lvt[gmbs]"
echo "gds_n = $&@m.xfree.xmxa.msky130_fd_pr__nfet_01v8_lvt[gds]"
echo "gds_input = $&@m.xfree.xmia.msky130_fd_pr__nfet_01v8_lvt[gds]"
echo "gm_p = $&@m.xfree.xmka.msky130_fd_pr__pfet_01v8_lvt[gm]"
echo "gds_p = $&@m.xfree.xmka.msky130_fd_pr__pfet_01v8_lvt[gds]"
let fight_low = v(x_fightl)
let fight_high = v(x_fighth)
echo "fight_low = $&fight_low"
echo "fight_high = $&fight_high"
alter vhold1 dc = vm
alter vhold2 dc = vm
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let c_diff = (imag(-i(vhold1)) - imag(-i(vhold2))) / omega
let g_loop = real(-i(vhold2)) - real(-i(vhold1))
let tau_ac = c_diff / g_loop
echo "c_diff = $&c_diff"
echo "g_loop = $&g_loop"
echo "tau_ac = $&tau_ac"
tran 1n 302n
meas tran supply find v(vdd) at=1n
meas tran hold_low min v(x_holdl) from=2n to=302n
meas tran hold_high min v(x_holdh) from=2n to=302n
* END OF EACH CORNER
.endc
.end
