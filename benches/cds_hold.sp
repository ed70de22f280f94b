cds sample and hold onto Ccds and Chold
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.include ../cells/sf_buffer.spice
.options reltol=1e-5 abstol=1e-14 chgtol=1e-17

.param step = 0

* SUPPLIES AND REFERENCES
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vdd vdd 0 {vdd}
vref vref 0 1.5

* PHASES
* Clamp opens at 1 us, ctia_out steps at 2 us, sample opens at 8 us. Every control
* reaches the cell through 1 kOhm with 2 ns edges.
vclamp clamp_s 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vclampb clampb_s 0 pwl(0 0 1u 0 1.002u {vdd})
vsamp samp_s 0 pwl(0 {vdd} 8u {vdd} 8.002u 0)
vsampb sampb_s 0 pwl(0 0 8u 0 8.002u {vdd})
rclamp clamp_s clamp 1k
rclampb clampb_s clamp_b 1k
rsamp samp_s samp 1k
rsampb sampb_s samp_b 1k

* CTIA OUTPUT
* A step of 1 V up, 1 V down or none over 200 ns through 1 kOhm, back to the reset level after the
* sample opens. The run without a step gives the pedestal that hold_error_pct takes out.
vct ct_s 0 pwl(0 1.5 2u 1.5 2.2u {1.5+step} 8.25u {1.5+step} 8.45u 1.5)
rct ct_s ct 1k

* BIAS
* The CTIA input is a ctia cell held in reset, and the placement current goes into vref.
xbias vdd 0 ib_ctia ib_cds ib_sf iplace vref bias
vplace iplace vref 0
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
rrstb 0 rst_b 1k
xctia vdd 0 int_l ctia_l vref rst rst_b ib_ctia ctia

* CDS AND FOLLOWER
xcds vddc 0 ct a b co vref samp samp_b clamp clamp_b ib_cds cds
xcap a b 0 cds_cap
xsf vdds 0 co out ib_sf sf_buffer
cl out 0 5p

.control
save a b out i(vddc) i(vdds)
* Steps of up to 20 ns, a tenth of the step's ramp. The switch edges are breakpoints and the tight
* tolerances place the points around them. Against 1 ns steps at tt and slow_cold, no reading of B
* moved by more than 1 uV, the last digit a measure keeps, and the chain current by 0.3 nA.

* NO STEP
tran 1n 13u 0 20n
meas tran b_pre_flat find v(b) at=7.99u
meas tran b_held_flat find v(b) at=9u
set flat = $curplot

* 1 V UP
alterparam step = 1
reset
tran 1n 13u 0 20n
meas tran a_clamp find v(a) at=1.9u
meas tran b_clamp find v(b) at=1.9u
meas tran a_pre find v(a) at=7.99u
meas tran b_pre find v(b) at=7.99u
meas tran b_held find v(b) at=9u
meas tran b_late find v(b) at=13u
meas tran out_held find v(out) at=9u
meas tran icds avg i(vddc) from=5u to=7.5u
meas tran isf avg i(vdds) from=5u to=7.5u
set up = $curplot

* 1 V DOWN, TO THE BOTTOM OF THE B RANGE
alterparam step = -1
reset
tran 1n 13u 0 20n
meas tran b_pre_down find v(b) at=7.99u
meas tran b_held_down find v(b) at=9u
set down = $curplot

setplot $up
let gain = (b_pre - b_clamp)/(a_pre - a_clamp)
let ped1 = b_held - b_pre
let ped0 = {$flat}.b_held_flat - {$flat}.b_pre_flat
let ped2 = {$down}.b_held_down - {$down}.b_pre_down
let err = 100*abs(ped1 - ped0)/1.0
let err_down = 100*abs(ped2 - ped0)/1.0
let step_err = 100*abs(b_held - b_clamp - 1.0)/1.0
let ped_mv = 1e3*ped0
let droop_uv = 1e6*(b_late - b_held)
let clamp_mv = 1e3*(b_clamp - 1.5)
let icds_ua = -1e6*icds
let isf_ua = -1e6*isf
let chain_ua = icds_ua + isf_ua
echo "gain_ba = $&gain"
echo "hold_error_pct = $&err"
echo "hold_error_down_pct = $&err_down"
echo "step_error_pct = $&step_err"
echo "pedestal_mv = $&ped_mv"
echo "clamp_offset_mv = $&clamp_mv"
echo "b_held_v = $&b_held"
echo "out_held_v = $&out_held"
echo "droop_uv = $&droop_uv"
echo "icds_ua = $&icds_ua"
echo "isf_ua = $&isf_ua"
echo "chain_ua = $&chain_ua"
.endc
.end
