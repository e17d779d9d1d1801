wta_tree one-hot cycles: leaf k alone in cycle k, 16 cycles of 12 ns
.param edge=80p
.param period=12n
.param load=10f
vdd vdd 0 {vdd}
vpreb preb 0 pulse({vdd} 0 0 {edge} {edge} 8n {period})
veval eval 0 pulse({vdd} 0 0.05n {edge} {edge} 8.1n {period})
vstrobe strobe 0 0
vhit0 hit0 0 pulse(0 {vdd} {0*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit1 hit1 0 pulse(0 {vdd} {1*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit2 hit2 0 pulse(0 {vdd} {2*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit3 hit3 0 pulse(0 {vdd} {3*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit4 hit4 0 pulse(0 {vdd} {4*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit5 hit5 0 pulse(0 {vdd} {5*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit6 hit6 0 pulse(0 {vdd} {6*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit7 hit7 0 pulse(0 {vdd} {7*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit8 hit8 0 pulse(0 {vdd} {8*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit9 hit9 0 pulse(0 {vdd} {9*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit10 hit10 0 pulse(0 {vdd} {10*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit11 hit11 0 pulse(0 {vdd} {11*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit12 hit12 0 pulse(0 {vdd} {12*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit13 hit13 0 pulse(0 {vdd} {13*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit14 hit14 0 pulse(0 {vdd} {14*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
vhit15 hit15 0 pulse(0 {vdd} {15*period+8.5n} {edge} {edge} {period-8.8n} {16*period})
xtree hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 hit8 hit9 hit10 hit11 hit12 hit13 hit14 hit15 preb eval strobe addr0 addr1 addr2 addr3 valid vdd 0 wta_tree
caddr0 addr0 0 {load}
caddr1 addr1 0 {load}
caddr2 addr2 0 {load}
caddr3 addr3 0 {load}
cvalid valid 0 {load}
.control
set num_threads=1
tran 20p 192n
* Outputs near the end of each cycle, and valid just before its hit rises. The precharge lasts 8 ns,
* because the latches of the upper levels reset only after the OR outputs below them have fallen, and the
* gates, skewed for the edges of a search, reset slowly.
foreach leaf 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let at = $leaf * 12e-9 + 11.7e-9
  foreach out addr0 addr1 addr2 addr3 valid
    meas tran probe find v($out) at=$&at
    echo "c{$leaf}_{$out} = $&probe"
  end
  let at = $leaf * 12e-9 + 8.45e-9
  meas tran probe find v(valid) at=$&at
  echo "c{$leaf}_before = $&probe"
end
.endc
.end
