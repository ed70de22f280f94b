* pair, extracted by Magic
.subckt pair vdd vss inp inm out
X0 out inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X1 m inm tail vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X2 m m vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X3 out m vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X4 tail vss vdd sky130_fd_pr__res_high_po_0p35 l=100
Cw0 inp out 1.2e-16
Cw1 m out 3.4051e-15
Cw2 out vss 2.2e-15
Cw3 tail vdd 6.74654e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair
