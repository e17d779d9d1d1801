* Each diffusion is one contacted end, 0.29 um beyond the gate
.subckt nswitch a b g w=1
xm a g b 0 sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends nswitch

.subckt pswitch a b g well w=1
xm a g b well sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends pswitch

* C1, 14 um x 14 um of MIM, 400 fF at nominal
.subckt plate top
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends plate
