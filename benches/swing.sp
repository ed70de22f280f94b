swing: sixteen graded pixels at the cold, low-supply end, column_core driven by the bench
.include ../cells/column.spice
.include ../benches/bolometer.spice

* SOLVER
* KLU factors the column's 7,200 equations faster than Sparse 1.3, which this ngspice takes by default.
.options klu

* The bench drives column_core's 1.8 V controls in the logic's row timing, through 1 kOhm with 2 ns
* edges as the logic's outputs would. Without the 4 MHz clock in the run the time step follows
* the analog nodes only, so sixteen rows fit the run time of three rows with the logic.

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvskim vskim 0 {vdd}
vvdig vdig 0 {vdig}
vvref vref_s 0 1.5
rvref vref_s vref 50
vvb vb_s 0 dc 1.5
rvb vb_s vb 100
.param tclk = 250n
.param t0 = {4*tclk + tclk/2}
.param trow = {256*tclk}
vblind blind blindr 0
XBLIND blindr 0 blind_bolometers

* PIXELS
* Pixel k draws dI = -70 + 15 k nA beside the per-pixel share of the blind branch, from below the
* bottom of B to beyond its top. Each pin has an ammeter, since the fit uses the measured currents.
* The per-pixel current is set by a parameter that the VB search's figures replace.
.param ipix_unit = 3.3u
vpix0 bolo0 bolo0_r 0
XB0 bolo0_r 0 pixel_bolometer scale={1/(1+(-70n)/ipix_unit)}
vpix1 bolo1 bolo1_r 0
XB1 bolo1_r 0 pixel_bolometer scale={1/(1+(-55n)/ipix_unit)}
vpix2 bolo2 bolo2_r 0
XB2 bolo2_r 0 pixel_bolometer scale={1/(1+(-40n)/ipix_unit)}
vpix3 bolo3 bolo3_r 0
XB3 bolo3_r 0 pixel_bolometer scale={1/(1+(-25n)/ipix_unit)}
vpix4 bolo4 bolo4_r 0
XB4 bolo4_r 0 pixel_bolometer scale={1/(1+(-10n)/ipix_unit)}
vpix5 bolo5 bolo5_r 0
XB5 bolo5_r 0 pixel_bolometer scale={1/(1+(5n)/ipix_unit)}
vpix6 bolo6 bolo6_r 0
XB6 bolo6_r 0 pixel_bolometer scale={1/(1+(20n)/ipix_unit)}
vpix7 bolo7 bolo7_r 0
XB7 bolo7_r 0 pixel_bolometer scale={1/(1+(35n)/ipix_unit)}
vpix8 bolo8 bolo8_r 0
XB8 bolo8_r 0 pixel_bolometer scale={1/(1+(50n)/ipix_unit)}
vpix9 bolo9 bolo9_r 0
XB9 bolo9_r 0 pixel_bolometer scale={1/(1+(65n)/ipix_unit)}
vpix10 bolo10 bolo10_r 0
XB10 bolo10_r 0 pixel_bolometer scale={1/(1+(80n)/ipix_unit)}
vpix11 bolo11 bolo11_r 0
XB11 bolo11_r 0 pixel_bolometer scale={1/(1+(95n)/ipix_unit)}
vpix12 bolo12 bolo12_r 0
XB12 bolo12_r 0 pixel_bolometer scale={1/(1+(110n)/ipix_unit)}
vpix13 bolo13 bolo13_r 0
XB13 bolo13_r 0 pixel_bolometer scale={1/(1+(125n)/ipix_unit)}
vpix14 bolo14 bolo14_r 0
XB14 bolo14_r 0 pixel_bolometer scale={1/(1+(140n)/ipix_unit)}
vpix15 bolo15 bolo15_r 0
XB15 bolo15_r 0 pixel_bolometer scale={1/(1+(155n)/ipix_unit)}

* CONTROLS
* Row k selects pixel k from clock 1 of its slot to its end, after one clock with no select.
vsel0 lsel0_s 0 pwl(0 0 {t0+0*trow+tclk} 0 {t0+0*trow+tclk+2n} {vdig} {t0+1*trow} {vdig} {t0+1*trow+2n} 0)
rsel0 lsel0_s lsel0 1k
vsel1 lsel1_s 0 pwl(0 0 {t0+1*trow+tclk} 0 {t0+1*trow+tclk+2n} {vdig} {t0+2*trow} {vdig} {t0+2*trow+2n} 0)
rsel1 lsel1_s lsel1 1k
vsel2 lsel2_s 0 pwl(0 0 {t0+2*trow+tclk} 0 {t0+2*trow+tclk+2n} {vdig} {t0+3*trow} {vdig} {t0+3*trow+2n} 0)
rsel2 lsel2_s lsel2 1k
vsel3 lsel3_s 0 pwl(0 0 {t0+3*trow+tclk} 0 {t0+3*trow+tclk+2n} {vdig} {t0+4*trow} {vdig} {t0+4*trow+2n} 0)
rsel3 lsel3_s lsel3 1k
vsel4 lsel4_s 0 pwl(0 0 {t0+4*trow+tclk} 0 {t0+4*trow+tclk+2n} {vdig} {t0+5*trow} {vdig} {t0+5*trow+2n} 0)
rsel4 lsel4_s lsel4 1k
vsel5 lsel5_s 0 pwl(0 0 {t0+5*trow+tclk} 0 {t0+5*trow+tclk+2n} {vdig} {t0+6*trow} {vdig} {t0+6*trow+2n} 0)
rsel5 lsel5_s lsel5 1k
vsel6 lsel6_s 0 pwl(0 0 {t0+6*trow+tclk} 0 {t0+6*trow+tclk+2n} {vdig} {t0+7*trow} {vdig} {t0+7*trow+2n} 0)
rsel6 lsel6_s lsel6 1k
vsel7 lsel7_s 0 pwl(0 0 {t0+7*trow+tclk} 0 {t0+7*trow+tclk+2n} {vdig} {t0+8*trow} {vdig} {t0+8*trow+2n} 0)
rsel7 lsel7_s lsel7 1k
vsel8 lsel8_s 0 pwl(0 0 {t0+8*trow+tclk} 0 {t0+8*trow+tclk+2n} {vdig} {t0+9*trow} {vdig} {t0+9*trow+2n} 0)
rsel8 lsel8_s lsel8 1k
vsel9 lsel9_s 0 pwl(0 0 {t0+9*trow+tclk} 0 {t0+9*trow+tclk+2n} {vdig} {t0+10*trow} {vdig} {t0+10*trow+2n} 0)
rsel9 lsel9_s lsel9 1k
vsel10 lsel10_s 0 pwl(0 0 {t0+10*trow+tclk} 0 {t0+10*trow+tclk+2n} {vdig} {t0+11*trow} {vdig} {t0+11*trow+2n} 0)
rsel10 lsel10_s lsel10 1k
vsel11 lsel11_s 0 pwl(0 0 {t0+11*trow+tclk} 0 {t0+11*trow+tclk+2n} {vdig} {t0+12*trow} {vdig} {t0+12*trow+2n} 0)
rsel11 lsel11_s lsel11 1k
vsel12 lsel12_s 0 pwl(0 0 {t0+12*trow+tclk} 0 {t0+12*trow+tclk+2n} {vdig} {t0+13*trow} {vdig} {t0+13*trow+2n} 0)
rsel12 lsel12_s lsel12 1k
vsel13 lsel13_s 0 pwl(0 0 {t0+13*trow+tclk} 0 {t0+13*trow+tclk+2n} {vdig} {t0+14*trow} {vdig} {t0+14*trow+2n} 0)
rsel13 lsel13_s lsel13 1k
vsel14 lsel14_s 0 pwl(0 0 {t0+14*trow+tclk} 0 {t0+14*trow+tclk+2n} {vdig} {t0+15*trow} {vdig} {t0+15*trow+2n} 0)
rsel14 lsel14_s lsel14 1k
vsel15 lsel15_s 0 pwl(0 0 {t0+15*trow+tclk} 0 {t0+15*trow+tclk+2n} {vdig} {t0+16*trow} {vdig} {t0+16*trow+2n} 0)
rsel15 lsel15_s lsel15 1k
vreset lrst_s 0 pulse({vdig} 0 {t0+20*tclk} 2n 2n {235*tclk-2n} {trow})
* Until the first row, clamp and sample are closed as in the logic's reset state, which keeps B and A
* defined at DC.
vclamp lclamp_p 0 pulse(0 {vdig} {t0+18*tclk} 2n 2n {4*tclk-2n} {trow})
vclamp_reset lclamp_s lclamp_p pwl(0 {vdig} {2*tclk} {vdig} {2*tclk+2n} 0)
vsample lsamp_p 0 pulse(0 {vdig} {t0+18*tclk} 2n 2n {236*tclk-2n} {trow})
vsample_reset lsamp_s lsamp_p pwl(0 {vdig} {2*tclk} {vdig} {2*tclk+2n} 0)
rreset lrst_s lrst 1k
rclamp lclamp_s lclamp 1k
rsample lsamp_s lsamp 1k
vtrim6 ltrim6_s 0 {vdig}
rtrim6 ltrim6_s ltrim6 1k
rtrim0 0 ltrim0 1k
rtrim1 0 ltrim1 1k
rtrim2 0 ltrim2 1k
rtrim3 0 ltrim3 1k
rtrim4 0 ltrim4 1k
rtrim5 0 ltrim5 1k

* COLUMN
XCOL vdd vskim vdig 0 vb vref bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 blind out
+ lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 lsel9 lsel10 lsel11 lsel12 lsel13 lsel14 lsel15 lrst lclamp lsamp ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 column_core
cload out 0 5p

.include ../benches/vb_search.inc

.control
* The graded pixels take their unit current from the blind branch that the search set.
let unit = blind_current / 16
alterparam ipix_unit = $&unit
reset
alter vvb dc = $vb_found
save v(out) v(vref) i(vpix0) i(vpix1) i(vpix2) i(vpix3) i(vpix4) i(vpix5) i(vpix6) i(vpix7) i(vpix8) i(vpix9) i(vpix10) i(vpix11) i(vpix12) i(vpix13) i(vpix14) i(vpix15)
* The switch edges are breakpoints; a step of up to one clock halves the time points of 50 ns steps
* and moves a row's level by less than 0.1 mV.
tran 5n 1029.125u 0 250n

* READINGS
* Row r integrates pixel r and is read against vref early in row r + 1.
let tclk = 250n
let t0 = 4.5 * tclk
let trow = 256 * tclk
echo "* pixel current (nA), out - vref (V)" > swing.txt
let row = 0
while row < 16
  let start = t0 + row * trow + 30 * tclk
  let stop = t0 + row * trow + 250 * tclk
  let read = t0 + (row + 1) * trow + 12 * tclk
  let read_end = read + 2 * tclk
  set pixel = "$&row"
  meas tran ipix avg i(vpix$pixel) from=$&start to=$&stop
  meas tran vout avg v(out) from=$&read to=$&read_end
  meas tran vref_level avg v(vref) from=$&read to=$&read_end
  let ipix_na = ipix * 1e9
  let level = vout - vref_level
  echo "$&ipix_na $&level" >> swing.txt
  let row = row + 1
end
echo "swing_rows = $&row"
.endc
.end
