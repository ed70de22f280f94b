step: whole column, 15 nA step on one pixel
.include ../cells/column.spice
.include ../benches/bolometer.spice

.include ../benches/column_rig.inc

* PIXELS
* Row 0 settles the column, row 1 reads a plain pixel, row 2 the pixel with radd beside its bolometer.
XB0 bolo0 0 pixel_bolometer
vpix1 bolo1 bolo1_r 0
XB1 bolo1_r 0 pixel_bolometer
vpix2 bolo2 bolo2_r 0
XB2 bolo2_r 0 pixel_bolometer
* radd gives about 15 nA at the blind branch's voltage, which the pixel shares
radd bolo2_r 0 {blind_voltage_v/15n} noisy=0
XARRAY nc0 nc1 nc2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 pixel_array

* CINT COPY
* the ctia cell's four units and the coupling between int and ctia_out in the run's extracted CTIA,
* which scripts/column_bench.py passes in as cint_strap; ramped by 1 V over the run to read the corner's Cint
vcint cint_top 0 pwl(0 0 200u 1)
XCI1 cint_top 0 sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44
XCI2 cint_top 0 sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44
XCI3 cint_top 0 sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44
XCI4 cint_top 0 sky130_fd_pr__cap_mim_m3_1 w=21.44 l=21.44
cstrap cint_top 0 {cint_strap}

.include ../benches/vb_search.inc

.control
* XSPICE would cut trtol to 1 for the whole circuit because of the logic; the analog default is kept
set xtrtol=7
save v(out) v(xcol.xcore.b) v(xcol.xcore.a) v(xcol.xcore.ctia_out) v(xcol.xcore.col) v(vref) i(vpix1) i(vpix2) i(vcint)
tran 5n 198u 0 50n

* ROW WINDOWS
let tclk = 250n
let t0 = 4.5 * tclk
let trow = 256 * tclk
let win1_start = t0 + trow + 30 * tclk
let win1_end = t0 + trow + 250 * tclk
let row2 = t0 + 2 * trow
let win2_start = row2 + 30 * tclk
let win2_end = row2 + 250 * tclk
let read1 = row2 + 12 * tclk
let read1_end = read1 + 2 * tclk
let read2 = row2 + trow + 12 * tclk
let read2_end = read2 + 2 * tclk
let reset2 = row2 + 15 * tclk
let clamp2 = row2 + 24 * tclk
let open2 = row2 + 26 * tclk

meas tran ipix1 avg i(vpix1) from=$&win1_start to=$&win1_end
meas tran ipix2 avg i(vpix2) from=$&win2_start to=$&win2_end
meas tran out1 avg v(out) from=$&read1 to=$&read1_end
meas tran out2 avg v(out) from=$&read2 to=$&read2_end
meas tran icint avg i(vcint) from=10u to=190u

* CDS DIVISION AND PEDESTALS, ROW 2
meas tran a_start find v(xcol.xcore.a) at=$&win2_start
meas tran a_end find v(xcol.xcore.a) at=$&win2_end
meas tran b_start find v(xcol.xcore.b) at=$&win2_start
meas tran b_end find v(xcol.xcore.b) at=$&win2_end
meas tran ctia_reset find v(xcol.xcore.ctia_out) at=$&reset2
meas tran b_open find v(xcol.xcore.b) at=$&open2
meas tran vref_row find v(vref) at=$&reset2
meas tran col_clamp find v(xcol.xcore.col) at=$&clamp2
meas tran col_end find v(xcol.xcore.col) at=$&win2_end

* FIGURES
let ipix_step = ipix2 - ipix1
let scale = 15n / ipix_step
let step = (out2 - out1) * scale
let cint = -icint / (1 / 200u)
let ideal = 15n * 58u / cint
let step_mv = step * 1000
let gain_error_pct = (step / ideal - 1) * 100
let cds_division = (b_end - b_start) / (a_end - a_start)
let ipix_step_na = ipix_step * 1e9
let ctia_reset_offset_mv = (ctia_reset - vref_row) * 1000
let b_clamp_error_mv = (b_open - vref_row) * 1000
let col_error_mv = abs(col_clamp - col_end) * 1000
let cint_pf = cint * 1e12
echo "step_mv = $&step_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "cds_division = $&cds_division"
echo "ipix_step_na = $&ipix_step_na"
echo "step_scale = $&scale"
echo "cint_pf = $&cint_pf"
echo "out_dark_v = $&out1"
echo "ctia_reset_offset_mv = $&ctia_reset_offset_mv"
echo "b_clamp_error_mv = $&b_clamp_error_mv"
echo "col_error_mv = $&col_error_mv"
wrdata step_wave.txt v(out) v(xcol.xcore.b) v(xcol.xcore.ctia_out)
.endc
.end
