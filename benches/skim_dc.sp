skim operating point against the selected pixel at code 64
.include ../cells/skim.spice
.include ../cells/injection.spice
.include ../cells/bias.spice
.include ../benches/bolometer.spice

* SUPPLIES
vdd vdd 0 {vdd}
vskim vskim 0 {vdd}
vddsk vdd_skim 0 {vdd}
vint int 0 1.5
vvref vref 0 1.5

* BIAS BLOCK
* Each reference current ends in an NMOS diode, as in its consuming block.
xbias vdd 0 ib_ctia ib_cds ib_sf int_place vref bias
XMDCTIA ib_ctia ib_ctia 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDCDS ib_cds ib_cds 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDSF ib_sf ib_sf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vplace int_place int 0

* PIXEL COLUMN
* Pixel 0 is selected, the selects run through 1 kOhm from ideal levels.
vsel_on sel_on 0 {vdd}
rsel0 sel_on sel0 1k
vsel_off sel_off 0 0
xinj int_pixel col vb sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10
+ bolo11 bolo12 bolo13 bolo14 bolo15 0 injection
* Pixel 0 has a series resistor, 1 mOhm at the operating point, for the resistance range below.
rpix_series bolo0 bolo0_r 1m
XB0 bolo0_r 0 pixel_bolometer
xarray nc0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0
+ pixel_array
vpixel int int_pixel 0

* SKIM AT CODE 64
vtrim_on trim_on 0 {vdd}
vtrim_off trim_off 0 0
rt6 trim_on trim6 1k
rtb6 trim_off trim6_b 1k
rt0 trim_off trim0 1k
rt1 trim_off trim1 1k
rt2 trim_off trim2 1k
rt3 trim_off trim3 1k
rt4 trim_off trim4 1k
rt5 trim_off trim5 1k
rtb0 trim_on trim0_b 1k
rtb1 trim_on trim1_b 1k
rtb2 trim_on trim2_b 1k
rtb3 trim_on trim3_b 1k
rtb4 trim_on trim4_b 1k
rtb5 trim_on trim5_b 1k
xskim vdd_skim vskim 0 int_skim vb vref blind trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim0_b trim1_b trim2_b trim3_b
+ trim4_b trim5_b trim6_b skim
vskimmeter int_skim int 0

* BLIND BRANCH AND VB
vvb vb 0 dc 1.5
vblind blind blindr 0
xblind blindr 0 blind_bolometers
.include ../benches/vb_search.inc

.control
* OPERATING POINT
op
let ipix = i(vpixel)
let iskim = i(vskimmeter)
let iplace = i(vplace)
let net_na = (iskim + iplace - ipix) * 1e9
let iplace_na = iplace * 1e9
let offset_na = net_na - iplace_na
let ipix_ua = ipix * 1e6
let skim_ua = iskim * 1e6
let col_v = v(col)
let replica_col_v = v(xskim.rcol)
echo "net_na = $&net_na"
echo "iplace_na = $&iplace_na"
echo "offset_na = $&offset_na"
echo "ipix_ua = $&ipix_ua"
echo "skim_ua = $&skim_ua"
echo "col_v = $&col_v"
echo "replica_col_v = $&replica_col_v"
set net_base = "$&net_na"

* DRAINS AND VSD
* The replica PMOS drain is the copies' drain, the skim output's drain is int. Unit 0 stands for the
* replica units, which share their gate and drain.
let replica_drain_v = v(xskim.rinj)
let skim_drain_v = v(int)
let copies_drain_mv = (v(xskim.rinj) - v(vref)) * 1e3
let vsd_replica_v = v(xskim.rs0) - v(xskim.rinj)
let vsd_skim_v = v(xskim.so) - v(int)
let vsd_match_mv = (vsd_skim_v - vsd_replica_v) * 1e3
let diode_margin_v = vsd_replica_v - @m.xskim.xmpr0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let replica_gate_v = v(xskim.pg)
echo "replica_drain_v = $&replica_drain_v"
echo "skim_drain_v = $&skim_drain_v"
echo "copies_drain_mv = $&copies_drain_mv"
echo "vsd_replica_v = $&vsd_replica_v"
echo "vsd_skim_v = $&vsd_skim_v"
echo "vsd_match_mv = $&vsd_match_mv"
echo "diode_margin_v = $&diode_margin_v"
echo "replica_gate_v = $&replica_gate_v"

* SUPPLY CURRENTS
* From a transient on the operating point, through the source resistors. vskim must carry the sixteen
* replica units and the skim output and nothing else. The skim's vdd pin has its own source, for the amplifier, start-up and DAC.
save i(vskim) i(vddsk) i(vskimmeter)
+ @r.xskim.xro.rbody[i]
+ @r.xskim.xrr0.rbody[i] @r.xskim.xrr1.rbody[i]
+ @r.xskim.xrr2.rbody[i] @r.xskim.xrr3.rbody[i]
+ @r.xskim.xrr4.rbody[i] @r.xskim.xrr5.rbody[i]
+ @r.xskim.xrr6.rbody[i] @r.xskim.xrr7.rbody[i]
+ @r.xskim.xrr8.rbody[i] @r.xskim.xrr9.rbody[i]
+ @r.xskim.xrr10.rbody[i] @r.xskim.xrr11.rbody[i]
+ @r.xskim.xrr12.rbody[i] @r.xskim.xrr13.rbody[i]
+ @r.xskim.xrr14.rbody[i] @r.xskim.xrr15.rbody[i]
tran 1u 100u
let ireplica = 0
let ireplica = ireplica + @r.xskim.xrr0.rbody[i]
let ireplica = ireplica + @r.xskim.xrr1.rbody[i]
let ireplica = ireplica + @r.xskim.xrr2.rbody[i]
let ireplica = ireplica + @r.xskim.xrr3.rbody[i]
let ireplica = ireplica + @r.xskim.xrr4.rbody[i]
let ireplica = ireplica + @r.xskim.xrr5.rbody[i]
let ireplica = ireplica + @r.xskim.xrr6.rbody[i]
let ireplica = ireplica + @r.xskim.xrr7.rbody[i]
let ireplica = ireplica + @r.xskim.xrr8.rbody[i]
let ireplica = ireplica + @r.xskim.xrr9.rbody[i]
let ireplica = ireplica + @r.xskim.xrr10.rbody[i]
let ireplica = ireplica + @r.xskim.xrr11.rbody[i]
let ireplica = ireplica + @r.xskim.xrr12.rbody[i]
let ireplica = ireplica + @r.xskim.xrr13.rbody[i]
let ireplica = ireplica + @r.xskim.xrr14.rbody[i]
let ireplica = ireplica + @r.xskim.xrr15.rbody[i]
let ioutput = @r.xskim.xro.rbody[i]
let iother = -i(vskim) - ireplica - ioutput
meas tran ireplica_a avg ireplica from=50u to=100u
meas tran ioutput_a avg ioutput from=50u to=100u
meas tran iother_a avg iother from=50u to=100u
meas tran iskim_vdd_a avg i(vddsk) from=50u to=100u
let vskim_other_na = abs(iother_a) * 1e9
let replica_ua = ireplica_a * 1e6
let output_ratio = ioutput_a / (ireplica_a / 16)
let skim_vdd_ua = -iskim_vdd_a * 1e6
echo "replica_ua = $&replica_ua"
echo "output_ratio = $&output_ratio"
echo "vskim_other_na = $&vskim_other_na"
echo "skim_vdd_ua = $&skim_vdd_ua"
* PIXEL-TO-REPLICA RANGE
* B ends a row at vref less the net current over Tint/Cint (58 us, 3.75 pF), so the dark level at code
* 64 sits near 1.0 V on B. A pixel bolometer 1% above its share of the blind ones takes net current
* into int; the resistance differences below take B to the ends of its 0.4 to 2.9 V swing. The ops
* below come after the transient, so they save every vector again and carry the code-64 figure across
* plots as a string.
save all
let tint_over_cint = 58u / 3.75p
let net_na = $net_base
let b_dark_v = 1.5 - net_na * 1e-9 * tint_over_cint
set b_dark = "$&b_dark_v"
op
let series_ohms = 0.01 * v(bolo0_r) / i(vpixel)
set series = "$&series_ohms"
alter rpix_series = $series
op
let net_up_na = (i(vskimmeter) + i(vplace) - i(vpixel)) * 1e9
alter rpix_series = 1m
let net_per_pct_na = net_up_na - $net_base
let tint_over_cint = 58u / 3.75p
let b_dark_v = $b_dark
let pixel_low_pct = -(2.9 - b_dark_v) / tint_over_cint * 1e9 / net_per_pct_na
let pixel_high_pct = (b_dark_v - 0.4) / tint_over_cint * 1e9 / net_per_pct_na
echo "b_dark_v = $&b_dark_v"
echo "net_per_pct_na = $&net_per_pct_na"
echo "pixel_low_pct = $&pixel_low_pct"
echo "pixel_high_pct = $&pixel_high_pct"

* REFERENCE MOVE
* int follows vref through the CTIA. The placement current comes from vref, so a 0.1 V lower vref
* moves the dark level through the net current; the trim holds only at the vref it was made at.
* dark_per_vref_mv is the rise of B against vref, and so of the dark level, for vref 0.1 V low.
alter vvref dc = 1.4
alter vint dc = 1.4
op
let net_low_ref_na = (i(vskimmeter) + i(vplace) - i(vpixel)) * 1e9
alter vvref dc = 1.5
alter vint dc = 1.5
let tint_over_cint = 58u / 3.75p
let dark_per_vref_mv = -(net_low_ref_na - $net_base) * 1e-9 * tint_over_cint * 1e3
echo "net_low_ref_na = $&net_low_ref_na"
echo "dark_per_vref_mv = $&dark_per_vref_mv"
.endc
