wta_tree with leaf 0 alone at tt: times of y1_0, ga1_0, y3_0 and ga4_0 on an extracted netlist
vdd vdd 0 {vdd}
vpreb preb 0 pwl(0 0 0.1n 0 0.18n {vdd})
veval eval 0 pwl(0 0 0.2n 0 0.28n {vdd})
vstrobe strobe 0 0
vhit0 hit0 0 pwl(0 0 0.5n 0 0.58n {vdd})
vz hz 0 0
xtree hit0 hz hz hz hz hz hz hz hz hz hz hz hz hz hz hz preb eval strobe win0 win1 win2 win3 win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 addr0 addr1 addr2 addr3 valid vdd 0 wta_tree
.control
set num_threads=1
tran 10p 3n
let half = 0.6
meas tran t_y1 when v(xtree.y1_0)=$&half rise=1
meas tran t_ga1 when v(xtree.ga1_0)=$&half rise=1
meas tran t_y3 when v(xtree.y3_0)=$&half rise=1
meas tran t_ga4 when v(xtree.ga4_0)=$&half rise=1
meas tran v_valid find v(valid) at=2.5n
.endc
.end
