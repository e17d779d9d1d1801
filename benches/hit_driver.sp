.subckt hit_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends hit_driver
