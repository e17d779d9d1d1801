or_node functional and delay testbench
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include SUBCKT
.temp TEMP
.param supply=VDD
.param edge=50p

* SUPPLY AND PHASES
vdd vdd 0 {supply}
vpreb preb 0 pwl(0 0 10n 0 {10n+edge} {supply})
veval eval 0 pwl(0 0 12n 0 {12n+edge} {supply})
vstrobe strobe 0 pwl(0 0 40n 0 {40n+edge} {supply} 60n {supply} {60n+edge} 0)

* INPUT EDGES
vearly early 0 pwl(0 0 15n 0 {15n+edge} {supply})
vina ina 0 pwl(0 0 15n 0 {15n+edge} {supply})
vlate late 0 pwl(0 0 15.2n 0 {15.2n+edge} {supply})
vlater later 0 pwl(0 0 17n 0 {17n+edge} {supply})

* CASES
xa      ina   0     preb eval strobe y_a      ga_a      gb_a      vdd 0 or_node
xb      0     early preb eval strobe y_b      ga_b      gb_b      vdd 0 or_node
xtie    early early preb eval strobe y_tie    ga_tie    gb_tie    vdd 0 or_node
xheld   early early preb eval strobe y_held   ga_held   gb_held   vdd 0 or_node
xalead  early late  preb eval strobe y_alead  ga_alead  gb_alead  vdd 0 or_node
xblead  late  early preb eval strobe y_blead  ga_blead  gb_blead  vdd 0 or_node
xbfirst later early preb eval strobe y_bfirst ga_bfirst gb_bfirst vdd 0 or_node
xnone   0     0     preb eval strobe y_none   ga_none   gb_none   vdd 0 or_node

* BALANCE CLAMP
* In xheld the latch nodes are shorted until the strobe rises. Without it the
* simulator's own rounding seeds the tie and the latch settles long before 40 ns.
vequal equal 0 pwl(0 1 40n 1 {40n+edge} 0)
sequal xheld.o1 xheld.o2 equal 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e15

* LOADS
cy_a y_a 0 5f
cga_a ga_a 0 5f
cgb_a gb_a 0 5f
cy_b y_b 0 5f
cga_b ga_b 0 5f
cgb_b gb_b 0 5f
cy_tie y_tie 0 5f
cga_tie ga_tie 0 5f
cgb_tie gb_tie 0 5f
cy_held y_held 0 5f
cga_held ga_held 0 5f
cgb_held gb_held 0 5f
cy_alead y_alead 0 5f
cga_alead ga_alead 0 5f
cgb_alead gb_alead 0 5f
cy_blead y_blead 0 5f
cga_blead ga_blead 0 5f
cgb_blead gb_blead 0 5f
cy_bfirst y_bfirst 0 5f
cga_bfirst ga_bfirst 0 5f
cgb_bfirst gb_bfirst 0 5f
cy_none y_none 0 5f
cga_none ga_none 0 5f
cgb_none gb_none 0 5f

* GRANT OVERLAP
bov_a ov_a 0 v=min(v(ga_a),v(gb_a))
bov_b ov_b 0 v=min(v(ga_b),v(gb_b))
bov_tie ov_tie 0 v=min(v(ga_tie),v(gb_tie))
bov_held ov_held 0 v=min(v(ga_held),v(gb_held))
bov_alead ov_alead 0 v=min(v(ga_alead),v(gb_alead))
bov_blead ov_blead 0 v=min(v(ga_blead),v(gb_blead))
bov_bfirst ov_bfirst 0 v=min(v(ga_bfirst),v(gb_bfirst))
bov_none ov_none 0 v=min(v(ga_none),v(gb_none))

.control
set num_threads=1
let vsup = VDD
let half = vsup/2
let hi = 0.9*vsup
let lo = 0.1*vsup
tran 1p 80n 0 5p

* DELAYS
meas tran d_a_y trig v(ina) val=$&half rise=1 targ v(y_a) val=$&half rise=1
meas tran d_b_y trig v(early) val=$&half rise=1 targ v(y_b) val=$&half rise=1
meas tran d_ab_y trig v(early) val=$&half rise=1 targ v(y_tie) val=$&half rise=1
meas tran d_alead_y trig v(early) val=$&half rise=1 targ v(y_alead) val=$&half rise=1
meas tran d_blead_y trig v(early) val=$&half rise=1 targ v(y_blead) val=$&half rise=1
meas tran d_a_ga trig v(ina) val=$&half rise=1 targ v(ga_a) val=$&half rise=1
meas tran d_b_gb trig v(early) val=$&half rise=1 targ v(gb_b) val=$&half rise=1
meas tran d_alead_ga trig v(early) val=$&half rise=1 targ v(ga_alead) val=$&half rise=1
meas tran d_blead_gb trig v(early) val=$&half rise=1 targ v(gb_blead) val=$&half rise=1
meas tran d_strobe_ga_held trig v(strobe) val=$&half rise=1 targ v(ga_held) val=$&half rise=1
let foot_skew = d_ab_y - d_a_y
let tree_path = 4*d_a_y + d_a_ga
echo "foot_skew = $&foot_skew"
echo "tree_path = $&tree_path"

* INPUT CHARGE OF a
meas tran q_in_a integ i(vina) from=14.9n to=16n
let c_in_a = -q_in_a/vsup
echo "c_in_a = $&c_in_a"

* LEVELS BEFORE STROBE
foreach case a b tie held alead blead bfirst none
  meas tran pre_y_$case find v(y_$case) at=39.9n
  meas tran pre_ga_$case find v(ga_$case) at=39.9n
  meas tran pre_gb_$case find v(gb_$case) at=39.9n
end

* LEVELS AFTER STROBE
foreach case a b tie held alead blead bfirst none
  meas tran post_y_$case find v(y_$case) at=79.9n
  meas tran post_ga_$case find v(ga_$case) at=79.9n
  meas tran post_gb_$case find v(gb_$case) at=79.9n
  meas tran overlap_$case max v(ov_$case) from=0 to=80n
end

* LOSING GRANT PEAK
meas tran glitch_gb_a max v(gb_a) from=12n to=80n
meas tran glitch_ga_b max v(ga_b) from=12n to=80n
meas tran glitch_gb_alead max v(gb_alead) from=12n to=80n
meas tran glitch_ga_blead max v(ga_blead) from=12n to=80n
meas tran glitch_ga_none max v(ga_none) from=12n to=80n
meas tran glitch_gb_none max v(gb_none) from=12n to=80n
meas tran glitch_y_none max v(y_none) from=12n to=80n

* TIE
meas tran tie_o1_16n find v(xtie.o1) at=16n
meas tran tie_o2_16n find v(xtie.o2) at=16n
meas tran tie_o1_pre find v(xtie.o1) at=39.9n
meas tran tie_o2_pre find v(xtie.o2) at=39.9n
meas tran held_o1_pre find v(xheld.o1) at=39.9n
meas tran held_o2_pre find v(xheld.o2) at=39.9n
let tie_split = abs(tie_o1_pre - tie_o2_pre)
if tie_split gt half
  echo "tie_settled_before_strobe = 1"
else
  echo "tie_settled_before_strobe = 0"
end

* TIE PULL ON A NODE DECIDED FOR B
meas tran bfirst_o1_pre find v(xbfirst.o1) at=39.9n
meas tran bfirst_o1_dc find v(xbfirst.o1) at=59.9n
meas tran bfirst_o1_min min v(xbfirst.o1) from=39n to=70n
meas tran bfirst_o2_max max v(xbfirst.o2) from=39n to=70n
meas tran glitch_ga_bfirst max v(ga_bfirst) from=12n to=80n
let tie_droop_dc = bfirst_o1_pre - bfirst_o1_dc
let tie_droop_peak = bfirst_o1_pre - bfirst_o1_min
echo "tie_droop_dc = $&tie_droop_dc"
echo "tie_droop_peak = $&tie_droop_peak"

* IDLE NODE
meas tran none_x_min min v(xnone.x) from=12n to=80n
meas tran none_o1_min min v(xnone.o1) from=12n to=80n

* PASS CHECKS
let ok_a = post_y_a gt hi and post_ga_a gt hi and post_gb_a lt lo and overlap_a lt lo and glitch_gb_a lt lo
let ok_b = post_y_b gt hi and post_gb_b gt hi and post_ga_b lt lo and overlap_b lt lo and glitch_ga_b lt lo
let ok_ab = post_y_tie gt hi and overlap_tie lt lo
let ok_alead = post_y_alead gt hi and post_ga_alead gt hi and post_gb_alead lt lo and overlap_alead lt lo and glitch_gb_alead lt lo
let ok_blead = post_y_blead gt hi and post_gb_blead gt hi and post_ga_blead lt lo and overlap_blead lt lo and glitch_ga_blead lt lo
let ok_tie = post_y_tie gt hi and post_ga_tie gt hi and post_gb_tie lt lo and overlap_tie lt lo
let ok_held = post_y_held gt hi and post_ga_held gt hi and post_gb_held lt lo and overlap_held lt lo and pre_ga_held lt lo and pre_gb_held lt lo
let ok_bfirst = post_y_bfirst gt hi and post_gb_bfirst gt hi and post_ga_bfirst lt lo and glitch_ga_bfirst lt lo and overlap_bfirst lt lo
let ok_none = glitch_y_none lt lo and glitch_ga_none lt lo and glitch_gb_none lt lo
foreach case a b ab alead blead tie held bfirst none
  if ok_$case
    echo "case_$case = pass"
  else
    echo "case_$case = FAIL"
  end
end
.endc
.end
