or_node behaviour: one node per case, driven through one precharge, evaluate and strobe cycle
.param edge=50p

* SUPPLY AND PHASES
vdd vdd 0 {vdd}
vpreb preb 0 pwl(0 0 10n 0 {10n+edge} {vdd})
veval eval 0 pwl(0 0 12n 0 {12n+edge} {vdd})
vstrobe strobe 0 pwl(0 0 40n 0 {40n+edge} {vdd} 60n {vdd} {60n+edge} 0)

* INPUT EDGES
vearly early 0 pwl(0 0 15n 0 {15n+edge} {vdd})
vina ina 0 pwl(0 0 15n 0 {15n+edge} {vdd})
vlate late 0 pwl(0 0 15.2n 0 {15.2n+edge} {vdd})
vlater later 0 pwl(0 0 17n 0 {17n+edge} {vdd})

* CASES
xa      ina   0     preb eval strobe y_a      ga_a      gb_a      vdd 0 or_node
xb      0     early preb eval strobe y_b      ga_b      gb_b      vdd 0 or_node
xboth   early early preb eval strobe y_both   ga_both   gb_both   vdd 0 or_node
xheld   early early preb eval strobe y_held   ga_held   gb_held   vdd 0 or_node
xalead  early late  preb eval strobe y_alead  ga_alead  gb_alead  vdd 0 or_node
xblead  late  early preb eval strobe y_blead  ga_blead  gb_blead  vdd 0 or_node
xbfirst later early preb eval strobe y_bfirst ga_bfirst gb_bfirst vdd 0 or_node
xnone   0     0     preb eval strobe y_none   ga_none   gb_none   vdd 0 or_node

* BALANCE CLAMP
* The latch nodes of xheld are shorted until the strobe rises. Without the clamp the simulator's rounding decides
* the exact tie long before the strobe, and the strobe would have nothing left to resolve.
vequal equal 0 pwl(0 1 40n 1 {40n+edge} 0)
sequal xheld.o1 xheld.o2 equal 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e15

* LOADS
* One parent input on y and one gate of the winner logic on each grant
.param load=5f
cy_a y_a 0 {load}
cga_a ga_a 0 {load}
cgb_a gb_a 0 {load}
cy_b y_b 0 {load}
cga_b ga_b 0 {load}
cgb_b gb_b 0 {load}
cy_both y_both 0 {load}
cga_both ga_both 0 {load}
cgb_both gb_both 0 {load}
cy_held y_held 0 {load}
cga_held ga_held 0 {load}
cgb_held gb_held 0 {load}
cy_alead y_alead 0 {load}
cga_alead ga_alead 0 {load}
cgb_alead gb_alead 0 {load}
cy_blead y_blead 0 {load}
cga_blead ga_blead 0 {load}
cgb_blead gb_blead 0 {load}
cy_bfirst y_bfirst 0 {load}
cga_bfirst ga_bfirst 0 {load}
cgb_bfirst gb_bfirst 0 {load}
cy_none y_none 0 {load}
cga_none ga_none 0 {load}
cgb_none gb_none 0 {load}

* GRANT OVERLAP
* The lower of the two grants of each case, which must stay low throughout
bov_a overlap_a 0 v=min(v(ga_a),v(gb_a))
bov_b overlap_b 0 v=min(v(ga_b),v(gb_b))
bov_both overlap_both 0 v=min(v(ga_both),v(gb_both))
bov_held overlap_held 0 v=min(v(ga_held),v(gb_held))
bov_alead overlap_alead 0 v=min(v(ga_alead),v(gb_alead))
bov_blead overlap_blead 0 v=min(v(ga_blead),v(gb_blead))
bov_bfirst overlap_bfirst 0 v=min(v(ga_bfirst),v(gb_bfirst))
bov_none overlap_none 0 v=min(v(ga_none),v(gb_none))

.control
set num_threads=1
tran 1p 80n 0 5p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* DELAYS
meas tran a_to_y trig v(ina) val=$&half rise=1 targ v(y_a) val=$&half rise=1
meas tran b_to_y trig v(early) val=$&half rise=1 targ v(y_b) val=$&half rise=1
meas tran both_to_y trig v(early) val=$&half rise=1 targ v(y_both) val=$&half rise=1
meas tran a_to_ga trig v(ina) val=$&half rise=1 targ v(ga_a) val=$&half rise=1
meas tran b_to_gb trig v(early) val=$&half rise=1 targ v(gb_b) val=$&half rise=1
meas tran strobe_to_ga trig v(strobe) val=$&half rise=1 targ v(ga_held) val=$&half rise=1
let foot_skew = (both_to_y - a_to_y) * 1e12
echo "foot_skew_ps = $&foot_skew"

* LEVELS BEFORE AND AFTER THE STROBE
* A measure named after a node would hide that node from the measures after it, hence the prefixes.
foreach case a b both held alead blead bfirst none
  meas tran before_ga_$case find v(ga_$case) at=39.9n
  meas tran before_gb_$case find v(gb_$case) at=39.9n
  meas tran end_y_$case find v(y_$case) at=79.9n
  meas tran end_ga_$case find v(ga_$case) at=79.9n
  meas tran end_gb_$case find v(gb_$case) at=79.9n
  meas tran overlap_$case max v(overlap_$case) from=12n to=80n
  meas tran peak_y_$case max v(y_$case) from=12n to=80n
  meas tran peak_ga_$case max v(ga_$case) from=12n to=80n
  meas tran peak_gb_$case max v(gb_$case) from=12n to=80n
end

* A NODE DECIDED FOR B UNDER THE STROBE
meas tran decided_o1 find v(xbfirst.o1) at=39.9n
meas tran strobed_o1 min v(xbfirst.o1) from=39.9n to=70n
let droop = (decided_o1 - strobed_o1) * 1e3
echo "strobe_droop_mv = $&droop"
.endc
.end
