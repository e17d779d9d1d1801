* hand-written in the form that the extraction writes, for buffer.toml
.subckt buffer a y vdd vss
C0 a m 1e-16
C1 m vss 6e-16
C2 y vss 4e-16
C3 a vss 2e-16
.ends
