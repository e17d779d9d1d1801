gate currents: saturation currents of the devices between the root's grant and valid
vdd vdd 0 {{vdd}}
xp1 stack 0 mid vdd sky130_fd_pr__pfet_01v8_lvt w={p1_w} l={p1_l}
xp2 mid 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={p2_w} l={p2_l}
vstack stack 0 0
xg grant vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w={g_w} l={g_l}
vgrant vdd grant 0
.control
set num_threads=1
op
let i_stack = i(vstack)
let i_grant = i(vgrant)
echo "i_stack = $&i_stack"
echo "i_grant = $&i_grant"
.endc
.end
