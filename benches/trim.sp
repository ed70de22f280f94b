trim: column core, DC readings of the net integration current and confirming integrations
.include ../cells/column.spice
.include ../benches/bolometer.spice

* SOLVER
* KLU factors the column's 7,200 equations faster than Sparse 1.3, which this ngspice takes by default.
.options klu

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvskim vskim 0 {vdd}
vvdig vdig 0 {vdig}
vvref vref_s 0 1.5
rvref vref_s vref 50
vvb vb_s 0 dc {vb_v}
rvb vb_s vb 100
.param vb_v = 1.5
.param tclk = 250n
.param trow = {256*tclk}

* INTEGRATION NODE HOLD
* For the DC readings vhold keeps int at 1.5 V and its current is the net integration current. rhold is
* altered to 1 TOhm before an integration, so the circuit and its mismatch draw stay the same.
vhold hold 0 1.5
rhold hold xcore.int 1k

* PIXELS
XB0 bolo0 0 pixel_bolometer
XARRAY nc0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0
+ pixel_array
vblind blind blindr 0
XBLIND blindr 0 blind_bolometers

* CONTROL INPUTS
* The logic's outputs are stood in for by bench sources at vdig through 1 kOhm with 2 ns edges, because
* Icarus under d_cosim would serve only the first analysis of the session. An op takes the dc values
* (reset open, pixel 0 selected), a transient starts from its sources' time-zero values (reset, clamp and
* sample closed) and runs the row timing with pixel 0 selected in every row.
vsel0 lsel0_s 0 dc {vdig}
vrst lrst_s 0 dc 0 pulse({vdig} 0 {20*tclk} 2n 2n {235*tclk-2n} {trow})
vclamp lclamp_s 0 dc {vdig} pulse({vdig} 0 {22*tclk} 2n 2n {252*tclk-2n} {trow})
vsamp lsamp_s 0 dc {vdig} pulse({vdig} 0 {254*tclk} 2n 2n {20*tclk-2n} {trow})
rsel0 lsel0_s lsel0 1k
rrst lrst_s lrst 1k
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
* The code is set by altering the gains of these sources, so no device is added or removed.
etrim0 ltrim0_s 0 vdig 0 0
etrim1 ltrim1_s 0 vdig 0 0
etrim2 ltrim2_s 0 vdig 0 0
etrim3 ltrim3_s 0 vdig 0 0
etrim4 ltrim4_s 0 vdig 0 0
etrim5 ltrim5_s 0 vdig 0 0
etrim6 ltrim6_s 0 vdig 0 1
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
