or_node sizing: latch tau, set-up delays, grant delay and keeper, one corner after another
.param supply=1.2
.param edge=50p

* SUPPLY AND STATIC LEVELS
vdd vdd 0 {supply}
vhigh high 0 {supply}

* METASTABLE LATCH, FREE AND HELD
xfree high high high high 0 x_free yfree ganfree gbnfree vdd 0 or_node
cyfree yfree 0 5f
xheld high high high high 0 x_held yheld ganheld gbnheld vdd 0 or_node
cyheld yheld 0 5f
vhold1 xheld.o1 0 dc 0.5 ac 1
vhold2 xheld.o2 0 dc 0.5 ac 0

* SET-UP AND GRANT DELAYS
vpreb preb 0 pwl(0 0 1n 0 {1n+edge} {supply})
veval eval 0 pwl(0 0 2n 0 {2n+edge} {supply})
vin in 0 pwl(0 0 4n 0 {4n+edge} {supply})
* Each y drives the a input of a parent or_node, so its load follows the sizes. Each x is open, as in the tree.
xone in 0 preb eval 0 x_one yone ganone gbnone vdd 0 or_node
xtwo in in preb eval 0 x_two ytwo gantwo gbntwo vdd 0 or_node
xparentone yone 0 preb eval 0 x_pone ypone ganpone gbnpone vdd 0 or_node
xparenttwo ytwo 0 preb eval 0 x_ptwo yptwo ganptwo gbnptwo vdd 0 or_node
cganone ganone 0 5f
cgbnone gbnone 0 5f
cgantwo gantwo 0 5f
cgbntwo gbntwo 0 5f

* KEEPER HOLD AND FIGHT
* The hold node keeps the foot on with both inputs low for 300 ns. The fight node has a high and its keeper
* fully on, with y held at 0.
xhold 0 0 preb eval 0 x_hold yhold ganhold gbnhold vdd 0 or_node
cyhold yhold 0 5f
xfight high 0 high high 0 x_fight yfight ganfight gbnfight vdd 0 or_node
vfight yfight 0 0

.control
set num_threads=1
* EACH CORNER
op
let vm = v(xfree.o1)
echo "vm = $&vm"
echo "gm_n = $&@m.xfree.xmlna2.msky130_fd_pr__nfet_01v8_lvt[gm]"
echo "gmbs_n = $&@m.xfree.xmlna2.msky130_fd_pr__nfet_01v8_lvt[gmbs]"
echo "gds_n = $&@m.xfree.xmlna2.msky130_fd_pr__nfet_01v8_lvt[gds]"
echo "gds_input = $&@m.xfree.xmlna.msky130_fd_pr__nfet_01v8_lvt[gds]"
echo "gm_p = $&@m.xfree.xmlpa2.msky130_fd_pr__pfet_01v8_lvt[gm]"
echo "gds_p = $&@m.xfree.xmlpa2.msky130_fd_pr__pfet_01v8_lvt[gds]"
let fight_x = v(x_fight)
echo "fight_x = $&fight_x"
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
tran 1p 6.5n 0 10p
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran one_to_y trig v(in) val=$&half rise=1 targ v(yone) val=$&half rise=1
meas tran two_to_y trig v(in) val=$&half rise=1 targ v(ytwo) val=$&half rise=1
meas tran one_to_ga trig v(in) val=$&half rise=1 targ v(ganone) val=$&half fall=1
tran 1n 302n
meas tran hold_min min v(x_hold) from=2n to=302n
* END OF EACH CORNER
.endc
.end
