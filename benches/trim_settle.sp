trim settle: net current into int after a trim load and after power-up, column core with int held
.include ../cells/column.spice
.include ../benches/bolometer.spice

* SOLVER
* KLU factors the column's 7,200 equations faster than Sparse 1.3, which this ngspice takes by default.
* Trapezoidal integration left the current through the hold ringing by 3 nA from step to step after
* power-up, so the deck integrates with gear.
.options klu method=gear

* SUPPLIES AND REFERENCES
* Every source holds its dc value for the VB search and the readings at DC. scripts/trim_settle.py gives
* the supplies, vref and the hold their power-up ramps through the pwl vectors.
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvskim vskim 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vvdig vdig 0 dc {vdig} pwl(0 {vdig} 1 {vdig})
vvref vref_s 0 dc 1.5 pwl(0 1.5 1 1.5)
rvref vref_s vref 50
vvb vb_s 0 dc {vb_v}
rvb vb_s vb 100
.param vb_v = 1.5

* INTEGRATION NODE HOLD
* vhold keeps int at 1.5 V, as the trim bench's DC readings do, and its current is the net current.
vhold hold 0 dc 1.5 pwl(0 1.5 1 1.5)
rhold hold xcore.int 1k

* PIXELS
XB0 bolo0 0 pixel_bolometer
XARRAY nc0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0
+ pixel_array
vblind blind blindr 0
XBLIND blindr 0 blind_bolometers

* CONTROL INPUTS
* The state of the trim bench's DC readings (pixel 0 selected, CTIA reset open, clamp and sample
* closed), at vdig through 1 kOhm as the logic's outputs would give it, following vdig at power-up.
esel0 lsel0_s 0 vdig 0 1
eclamp lclamp_s 0 vdig 0 1
esamp lsamp_s 0 vdig 0 1
rsel0 lsel0_s lsel0 1k
rrst 0 lrst 1k
rclamp lclamp_s lclamp 1k
rsamp lsamp_s lsamp 1k
rsel1 0 lsel1 1k
rsel2 0 lsel2 1k
rsel3 0 lsel3 1k
rsel4 0 lsel4 1k
rsel5 0 lsel5 1k
rsel6 0 lsel6 1k
rsel7 0 lsel7 1k
rsel8 0 lsel8 1k
rsel9 0 lsel9 1k
rsel10 0 lsel10 1k
rsel11 0 lsel11 1k
rsel12 0 lsel12 1k
rsel13 0 lsel13 1k
rsel14 0 lsel14 1k
rsel15 0 lsel15 1k

* TRIM WORD
* Each bit is vdig times its code source (0 or 1), whose dc value sets a code for an op and whose pwl
* vector loads a new code during a transient, 2 ns edges as from the logic's register.
vcode0 code0 0 dc 0 pwl(0 0 1 0)
vcode1 code1 0 dc 0 pwl(0 0 1 0)
vcode2 code2 0 dc 0 pwl(0 0 1 0)
vcode3 code3 0 dc 0 pwl(0 0 1 0)
vcode4 code4 0 dc 0 pwl(0 0 1 0)
vcode5 code5 0 dc 0 pwl(0 0 1 0)
vcode6 code6 0 dc 1 pwl(0 1 1 1)
btrim0 ltrim0_s 0 v = v(vdig) * v(code0)
btrim1 ltrim1_s 0 v = v(vdig) * v(code1)
btrim2 ltrim2_s 0 v = v(vdig) * v(code2)
btrim3 ltrim3_s 0 v = v(vdig) * v(code3)
btrim4 ltrim4_s 0 v = v(vdig) * v(code4)
btrim5 ltrim5_s 0 v = v(vdig) * v(code5)
btrim6 ltrim6_s 0 v = v(vdig) * v(code6)
rtrim0 ltrim0_s ltrim0 1k
rtrim1 ltrim1_s ltrim1 1k
rtrim2 ltrim2_s ltrim2 1k
rtrim3 ltrim3_s ltrim3 1k
rtrim4 ltrim4_s ltrim4 1k
rtrim5 ltrim5_s ltrim5 1k
rtrim6 ltrim6_s ltrim6 1k

* COLUMN
XCORE vdd vskim vdig 0 vb vref bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11
+ bolo12 bolo13 bolo14 bolo15 blind out lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 lsel9 lsel10
+ lsel11 lsel12 lsel13 lsel14 lsel15 lrst lclamp lsamp ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6
+ column_core
cload out 0 5p

.include ../benches/vb_search.inc
.end
