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
xa      ina   0     preb eval strobe x_a      y_a      gan_a      gbn_a      vdd 0 or_node
xb      0     early preb eval strobe x_b      y_b      gan_b      gbn_b      vdd 0 or_node
xboth   early early preb eval strobe x_both   y_both   gan_both   gbn_both   vdd 0 or_node
xheld   early early preb eval strobe x_held   y_held   gan_held   gbn_held   vdd 0 or_node
xalead  early late  preb eval strobe x_alead  y_alead  gan_alead  gbn_alead  vdd 0 or_node
xblead  late  early preb eval strobe x_blead  y_blead  gan_blead  gbn_blead  vdd 0 or_node
xbfirst later early preb eval strobe x_bfirst y_bfirst gan_bfirst gbn_bfirst vdd 0 or_node
xnone   0     0     preb eval strobe x_none   y_none   gan_none   gbn_none   vdd 0 or_node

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
cgan_a gan_a 0 {load}
cgbn_a gbn_a 0 {load}
cy_b y_b 0 {load}
cgan_b gan_b 0 {load}
cgbn_b gbn_b 0 {load}
cy_both y_both 0 {load}
cgan_both gan_both 0 {load}
cgbn_both gbn_both 0 {load}
cy_held y_held 0 {load}
cgan_held gan_held 0 {load}
cgbn_held gbn_held 0 {load}
cy_alead y_alead 0 {load}
cgan_alead gan_alead 0 {load}
cgbn_alead gbn_alead 0 {load}
cy_blead y_blead 0 {load}
cgan_blead gan_blead 0 {load}
cgbn_blead gbn_blead 0 {load}
cy_bfirst y_bfirst 0 {load}
cgan_bfirst gan_bfirst 0 {load}
cgbn_bfirst gbn_bfirst 0 {load}
cy_none y_none 0 {load}
cgan_none gan_none 0 {load}
cgbn_none gbn_none 0 {load}

* GRANT OVERLAP
* The higher of the two active-low grants of each case, which must stay high throughout
bov_a overlap_a 0 v=max(v(gan_a),v(gbn_a))
bov_b overlap_b 0 v=max(v(gan_b),v(gbn_b))
bov_both overlap_both 0 v=max(v(gan_both),v(gbn_both))
bov_held overlap_held 0 v=max(v(gan_held),v(gbn_held))
bov_alead overlap_alead 0 v=max(v(gan_alead),v(gbn_alead))
bov_blead overlap_blead 0 v=max(v(gan_blead),v(gbn_blead))
bov_bfirst overlap_bfirst 0 v=max(v(gan_bfirst),v(gbn_bfirst))
bov_none overlap_none 0 v=max(v(gan_none),v(gbn_none))

.control
set num_threads=1
tran 1p 80n 0 5p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* DELAYS
meas tran a_to_y trig v(ina) val=$&half rise=1 targ v(y_a) val=$&half rise=1
meas tran b_to_y trig v(early) val=$&half rise=1 targ v(y_b) val=$&half rise=1
meas tran both_to_y trig v(early) val=$&half rise=1 targ v(y_both) val=$&half rise=1
meas tran a_to_ga trig v(ina) val=$&half rise=1 targ v(gan_a) val=$&half fall=1
meas tran b_to_gb trig v(early) val=$&half rise=1 targ v(gbn_b) val=$&half fall=1
meas tran strobe_to_ga trig v(strobe) val=$&half rise=1 targ v(gan_held) val=$&half fall=1
let foot_skew = (both_to_y - a_to_y) * 1e12
echo "foot_skew_ps = $&foot_skew"

* LEVELS BEFORE AND AFTER THE STROBE
* A measure named after a node would hide that node from the measures after it, hence the prefixes.
foreach case a b both held alead blead bfirst none
  meas tran before_gan_$case find v(gan_$case) at=39.9n
  meas tran before_gbn_$case find v(gbn_$case) at=39.9n
  meas tran end_y_$case find v(y_$case) at=79.9n
  meas tran end_gan_$case find v(gan_$case) at=79.9n
  meas tran end_gbn_$case find v(gbn_$case) at=79.9n
  meas tran overlap_$case min v(overlap_$case) from=12n to=80n
  meas tran peak_y_$case max v(y_$case) from=12n to=80n
  meas tran least_gan_$case min v(gan_$case) from=12n to=80n
  meas tran least_gbn_$case min v(gbn_$case) from=12n to=80n
end

* A NODE DECIDED FOR B UNDER THE STROBE
meas tran decided_o1 find v(xbfirst.o1) at=39.9n
meas tran strobed_o1 min v(xbfirst.o1) from=39.9n to=70n
let droop = (decided_o1 - strobed_o1) * 1e3
echo "strobe_droop_mv = $&droop"
.endc
.end
