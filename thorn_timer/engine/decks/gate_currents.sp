gate currents: saturation currents of the devices between the root's grant and valid
vdd vdd 0 {{vdd}}
xn1 stack vdd mid 0 sky130_fd_pr__nfet_01v8_lvt w={n_w} l={n_l}
xn2 mid vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w={n_w} l={n_l}
vstack vdd stack 0
xp out 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={p_w} l={p_l}
vinverter out 0 0
xg grant 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={g_w} l={g_l}
vgrant grant 0 0
.control
set num_threads=1
op
let i_stack = i(vstack)
let i_inverter = i(vinverter)
let i_grant = i(vgrant)
echo "i_stack = $&i_stack"
echo "i_inverter = $&i_inverter"
echo "i_grant = $&i_grant"
.endc
.end
