* ctia, a cut-down extracted netlist for the headroom runner's tests
.subckt other a b
X0 a a b b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
.subckt ctia vdd vss int ctia_out vref rst rst_b ib
X0 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=197.2 ps=1.38088k w=20 l=2
X1 xn ib vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X2 net_207 net_208 vss sky130_fd_pr__res_high_po_0p35 l=100
X3 pr3 vbpc pr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
X4 pr0 vbpc pr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
X5 pr1 vbpc pr2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
X6 pr2 vbpc pr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
X7 pr4 vbpc pr5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
X8 vdd vbpc pr5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
X9 vbpc vbpc pr0 pr0 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1
X10 vss ib f2 vss
+ sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
X11 int rst ctia_out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X12 int rst_b int vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X13 f1 int tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
X14 vss vss sky130_fd_pr__cap_mim_m3_1 l=21.5 w=21.5
.ends
