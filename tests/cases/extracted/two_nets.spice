* hand-written in the form that the extraction writes
.subckt pair a y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
C0 a y 2.5e-16
C1 y vss 1.5e-15
C2 a vss 0.4f
.ends
