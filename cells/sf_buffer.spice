.subckt sf_buffer vdd vss in out ib

* BIAS
XMB ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11 $ long and low gm for noise and matching, pin near 1.2 V
XMR pbias ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=2.5 as=2.5 pd=11 ps=11
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161 $ 2 uA unit, long for matching, wide for a small Vdsat

* CURRENT SOURCE
* Six units, 12 uA at tt. At 4.5 V and 85 C on fast devices the bias runs 70% high and out = 4.2 V
* leaves them 0.3 V, so each unit is 80 um wide to stay saturated there. No
* resistor filters the gate line: out would kick it through Cgd and the current would recover only
* slowly, after the sample opens.
XMS1 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161
XMS2 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161
XMS3 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161
XMS4 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161
XMS5 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161
XMS6 out pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=8 ad=40 as=40 pd=161 ps=161

* FOLLOWER
XMF vss in out out sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 ad=80 as=80 pd=321 ps=321 $ own well at the source, wide for Vsg near 1.15 V and gain at the top

* ESTIMATED WIRE LOAD
CWO out vss 20f $ estimated wire load, route to the pin
.ends sf_buffer
