* Two devices on net x: an nMOS drain and a pMOS source, with the ad, as, pd and ps that the writer gives
.subckt pair x y g vdd vss
XM1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.5 as=0.3 pd=3 ps=2.6
XM2 y g x vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.4 as=0.8 pd=4.8 ps=5.6
.ends
