* A device without junction sizes, which the table must refuse
.subckt bare x g vss
XM1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
