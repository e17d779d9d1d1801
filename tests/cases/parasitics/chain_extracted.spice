* hand-written in the form that the extraction writes, for chain.toml
.subckt chain a y vdd vss
C0 a mid 2e-16
C1 mid y 3e-16
C2 mid vss 1.5e-15
C3 a x1_m 1e-16
C4 y vdd 0.8f
C5 a vss 0.5f
.ends
