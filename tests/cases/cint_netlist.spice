* cells, a cut-down run netlist with an extracted ctia for the Cint copy's tests
.subckt cds_cap a b vss
X0 b a sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw0 a b 2.8557e-14
.ends cds_cap
.subckt ctia vdd vss int ctia_out vref rst rst_b ib
X13 f1 int tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
X27 vss vss sky130_fd_pr__cap_mim_m3_1 l=21.44 w=21.44
X28 int ctia_out sky130_fd_pr__cap_mim_m3_1 l=21.44 w=21.44
X37 int ctia_out sky130_fd_pr__cap_mim_m3_1 l=21.44 w=21.44
X67 int ctia_out sky130_fd_pr__cap_mim_m3_1 l=21.44 w=21.44
X72 int ctia_out sky130_fd_pr__cap_mim_m3_1 l=21.44 w=21.44
X36 ctia_out vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw21 ctia_out int 2.0e-14
Cw34 ctia_out vss 9.70433e-14
Cw38 f1 int 2.87374e-14
Cw90 int ctia_out 1.67e-15
.ends ctia
