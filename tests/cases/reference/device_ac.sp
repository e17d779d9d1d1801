one nfet forward and one pfet reversed: operating point and terminal admittances at 1 MHz, for the reference solver
.option seed=1

* DEVICES UNDER TEST
* nrd and nrs are 0 because ngspice does not report the drain and source resistances they add.
.subckt nfet_under_test d g s b
xdut d g s b sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3 nrd=0 nrs=0
.ends nfet_under_test
.subckt pfet_under_test d g s b
xdut d g s b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3 nrd=0 nrs=0
.ends pfet_under_test

* NFET, FORWARD
xforward nd ng ns nb nfet_under_test
vnd nd 0 dc 0.8 ac 0
vng ng 0 dc 0.6 ac 0
vns ns 0 dc 0.1 ac 0
vnb nb 0 dc 0 ac 0

* PFET, REVERSED WITH ITS DRAIN ABOVE ITS SOURCE
xreversed pd pg ps pb pfet_under_test
vpd pd 0 dc 0.9 ac 0
vpg pg 0 dc 0.2 ac 0
vps ps 0 dc 0.3 ac 0
vpb pb 0 dc 1.2 ac 0

.control
set num_threads=1
set filetype=ascii
op
write device_op.raw
alter vnd ac=1
alter vpd ac=1
ac lin 1 1meg 1meg
write device_ac_d.raw
alter vnd ac=0
alter vpd ac=0
alter vng ac=1
alter vpg ac=1
ac lin 1 1meg 1meg
write device_ac_g.raw
alter vng ac=0
alter vpg ac=0
alter vns ac=1
alter vps ac=1
ac lin 1 1meg 1meg
write device_ac_s.raw
alter vns ac=0
alter vps ac=0
alter vnb ac=1
alter vpb ac=1
ac lin 1 1meg 1meg
write device_ac_b.raw
.endc
.end
