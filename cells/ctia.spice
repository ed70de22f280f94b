.subckt ctia vdd vss int ctia_out vref rst rst_b ib

* REFERENCE AND TAIL BIAS
* Every current is a multiple of one 1.25 uA unit: ib/4 in an NMOS unit (20/2) or a PMOS tail unit (5/8).
XMB1 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=83.48 ps=83.48 $ 5 uA diode, four NMOS units
XMB4 vbp ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit into the tail diode
XMB5 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit, long for tail matching

* PMOS CASCODE BIAS
* Replica of the mirror under its cascode at the mirror's density. Six mirror units in series with
* their gates on vbpc run in triode and set the mirror's Vsd near 0.25 V at slow_cold and 0.45 V at
* fast_hot, which tracks the mirror's Vdsat and still lets the output reach vdd - 0.6 V.
XMB6 vbpc ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit through the stack
XMBC vbpc vbpc pr0 pr0 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of XM9 at 1/10, own well as XM9
XMBP0 pr0 vbpc pr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, triode stack
XMBP1 pr1 vbpc pr2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMBP2 pr2 vbpc pr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMBP3 pr3 vbpc pr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMBP4 pr4 vbpc pr5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMBP5 pr5 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit

* NMOS CASCODE BIAS
* The output floor of 0.4 V leaves 0.2 V for each of the sink and its cascode, and their Vdsat in weak
* inversion follows the temperature but not the current. A passive stack follows both and spreads
* too far, so a small amplifier holds the replica sink's drain at 2/15 of vref (0.2 V) and drives the
* cascode gates. The replica is one sink unit under a copy of XM5 at the same density.
XMRS xn ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XMRC vdd vbnc xn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XM5 at 1/10
XMAT ta vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail unit
XMA1 vbnc xn ta vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=18.32 ps=18.32 $ well on vdd: the body effect lifts ta to about 2.2 V, which leaves the pair and its load headroom over inputs at 0.2 V
XMA2 am xr ta vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=18.32 ps=18.32 $ matches XMA1, weak inversion and 128 um2 for 1 mV of offset
XMAL1 am am vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, strong inversion so its offset counts a third
XMAL2 vbnc am vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMAL1
XCB1 vbnc vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 2 pF in two units, dominant pole of the replica loop below the mirror pole
XCB2 vbnc vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRD1 vref rd1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 15 units of 93 kOhm, 1 uA from vref
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD10 rd9 rd10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD12 rd11 rd12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD13 rd12 xr vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD14 xr rd14 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRD15 rd14 vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* INPUT PAIR AND TAIL
XM0 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=85 l=8 nf=17 ad=24.65 as=24.65 pd=96.26 ps=96.26 $ 21.25 uA, 17 tail units: the take in reset is the tail and follows the bias reference; 1.25 uA under the 22.5 uA sinks keeps the cascodes on
XM1 f1 int tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 nf=20 ad=116 as=116 pd=423.2 ps=423.2 $ wide and short for gm/Id near weak inversion, well tied to tail
XM2 f2 vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=400 l=2 nf=20 ad=116 as=116 pd=423.2 ps=423.2 $ matches XM1

* FOLDED CASCODE
XM3 f1 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=2 nf=18 ad=104.4 as=104.4 pd=382.4 ps=382.4 $ 22.5 uA, 18 units, Vdsat 0.08 V at fast_hot
XM4 f2 ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=2 nf=18 ad=104.4 as=104.4 pd=382.4 ps=382.4 $ matches XM3
XM5 ctia_out vbnc f1 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=58 as=58 pd=211.6 ps=211.6 $ 11.875 uA (22.5 uA sink less half the tail), low density keeps Vdsat under 0.08 V
XM6 mir vbnc f2 vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 nf=10 ad=58 as=58 pd=211.6 ps=211.6 $ matches XM5
XM9 mir vbpc p2 p2 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=6 ad=34.8 as=34.8 pd=128.8 ps=128.8 $ own well on its source, so impact ionisation current stays in the branch
XM10 ctia_out vbpc p1 p1 sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=6 ad=34.8 as=34.8 pd=128.8 ps=128.8 $ matches XM9
XM7 p2 mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=91.6 ps=91.6 $ 11.875 uA, ten mirror units
XM8 p1 mir vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=10 ad=23.2 as=23.2 pd=91.6 ps=91.6 $ matches XM7

* INTEGRATION CAPACITOR
* Top plates (c0) go to int, bottom plates to the output, which is driven.
XC1 int ctia_out sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44 $ four 0.932 pF units in the kit model, 2 fF/um2 over (w + 0.15)^2; the drawn array adds 22 fF of coupling, for 3.75 pF
XC2 int ctia_out sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44
XC3 int ctia_out sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44
XC4 int ctia_out sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44

* RESET SWITCH
XMSW int rst ctia_out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.2 kOhm, 12 mV at the 10 uA skim
XMSD int rst_b int vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy on the int side

* OUTPUT LOAD
* The reset loop with only the open sample switch would cross too high for the folding poles.
XCL1 ctia_out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ five 1 pF units, also sets the noise bandwidth
XCL2 ctia_out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCL3 ctia_out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCL4 ctia_out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCL5 ctia_out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends
