* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vskim vskim 0 {vdd}
vhigh high 0 {vdd}
vref vref 0 1.5

* SWITCH CONTROLS
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
vrstb rst_b_s 0 0
rrstb rst_b_s rst_b 1k
vsamp samp_s 0 0
rsamp samp_s samp 1k
vsampb samp_b_s 0 {vdd}
rsampb samp_b_s samp_b 1k
vclamp clamp_s 0 0
rclamp clamp_s clamp 1k
vclampb clamp_b_s 0 {vdd}
rclampb clamp_b_s clamp_b 1k
rsel0 high sel0 1k

* BIAS
xbias vdd 0 ib_ctia ib_cds ib_sf place vref bias
vpl place int 0

vddc vdd vdd_ctia 0
vibc ib_ctia ib_dut 0
vrefd vref_d vref dc 0 ac 0
xdut vdd_ctia 0 int ctia_out vref_d rst rst_b ib_dut ctia

* LOOP PROBE
* Cint and the reset switch close the loop inside the cell, so no pin can be broken. After the
* operating point, int and ctia_out are forced in turn at their DC values to get the 2-port Y of the
* cell with its loads. The branch between the pins (-1/y12) is the feedback path, and the OTA's
* return ratio is T = -(y21 - y12)*y12/(y11*y22 - y12^2), exact while the OTA has no reverse
* transmission.
vfi fi 0 dc 1.5 ac 0
rfi fi int 1e15
vfo fo 0 dc 1.5 ac 0
rfo fo ctia_out 1e15

* PIXEL COLUMN
* Pixel 0 is selected. The column line and MN1 are inside the cell.
vmn int int_mn 0
xinj int_mn col vb sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 injection
xarray bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0
+ pixel_array

* SKIM AT CODE 64
xskim vdd vskim 0 int_sk vb vref blind 0 0 0 0 0 0 high high high high high high high 0 skim
vsk int_sk int 0

* DC POINT
* inull takes the net current of skim, placement and pixel, so the output rests near vref while
* integrating. The 10 GOhm path only pins the DC point, and its pole sits far below the loop's band.
inull 0 int 0
rhold ctia_out int 10G

* CDS LOAD
* The clamp stays open in both states, so B, and A in reset, have no DC path of their own. 1 GOhm
* anchors them at vref. At 1 TOhm gmin would hold B near 0.75 V.
xcds vdd 0 ctia_out a b cds_out vref samp samp_b clamp clamp_b ib_cds cds
xcap a b 0 cds_cap
ra a vref 1G
rb b vref 1G
xsf vdd 0 cds_out out ib_sf sf_buffer
cload out 0 5p

* BLIND BRANCH AND VB
vvb vb 0 dc 1.5
vblind blind blindr 0
xblind blindr 0 blind_bolometers
.include ../benches/vb_search.inc

* SWEEP STEPPING
* An idle event-driven instance lets a dc sweep of inull step from point to point; without one every
* point restarts with gmin stepping.
actia_idle [ctia_idle] [ctia_idle_d] ctia_idle_bridge
rctia_idle ctia_idle 0 1k
.model ctia_idle_bridge adc_bridge in_low=0.5 in_high=1.0
