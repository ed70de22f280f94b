* Whole-column rig shared by the step, swing and power benches: supplies, tester bias, blind bolometers,
* the logic's inputs in the row timing of the architecture, the column and its 5 pF load.
* Rows follow one another from row 0, one address bit a pulse train, so row k is read in row slot k.
* Bench edges fall half a clock after the rising edge that the logic samples.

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
.param vb_v = 1.5 blind_voltage_v = 1.0
.param tclk = 250n
.param t0 = {4*tclk + tclk/2}
.param trow = {256*tclk}
vblind blind blindr 0
XBLIND blindr 0 blind_bolometers

* LOGIC INPUTS
* The clock is a digital source wired straight to the logic. Its rising edges come 1.05 ns into each
* period, where a 2 ns edge through an input bridge switches, so they stay half a clock from the other
* inputs' edges.
vclk_rate clk_rate 0 1
aclk clk_rate clk bench_clock
.model bench_clock d_osc cntl_array=[0 2] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase={180-360*1.05n/tclk} rise_delay=1p fall_delay=1p
* vclk_edge restarts its ramp on every rising clock edge, which puts an analog time point there. Icarus
* runs an edge only once the analog step holding it is accepted. A long step across an edge that changes
* the logic's outputs is cut back to the edge, and if that shorter step also fails, Icarus is left ahead
* of the analog side (time reversal).
vclk_edge clk_edge 0 pwl(0 0 1.05n 0 {tclk+1.05n} 1) r=1.05n
rclk_edge clk_edge 0 1k
vrst rst_s 0 pwl(0 0 {2*tclk} 0 {2*tclk+2n} {vdig})
vrow_en row_en_s 0 pwl(0 0 {t0} 0 {t0+2n} {vdig})
vrow0 row0_s 0 pulse(0 {vdig} {t0+trow} 2n 2n {trow-2n} {2*trow})
vrow1 row1_s 0 pulse(0 {vdig} {t0+2*trow} 2n 2n {2*trow-2n} {4*trow})
vrow2 row2_s 0 pulse(0 {vdig} {t0+4*trow} 2n 2n {4*trow-2n} {8*trow})
vrow3 row3_s 0 pulse(0 {vdig} {t0+8*trow} 2n 2n {8*trow-2n} {16*trow})
vreset reset_s 0 pulse({vdig} 0 {t0+20*tclk} 2n 2n {235*tclk-2n} {trow})
vclamp clamp_s 0 pulse(0 {vdig} {t0+18*tclk} 2n 2n {4*tclk-2n} {trow})
vsample sample_s 0 pulse(0 {vdig} {t0+18*tclk} 2n 2n {236*tclk-2n} {trow})
vload load_s 0 pwl(0 0 {t0+2*tclk} 0 {t0+2*tclk+2n} {vdig} {t0+6*tclk} {vdig} {t0+6*tclk+2n} 0)
vtrim6 trim6_s 0 {vdig}
rrst rst_s rst_n 1k
rrow_en row_en_s row_en 1k
rrow0 row0_s row0 1k
rrow1 row1_s row1 1k
rrow2 row2_s row2 1k
rrow3 row3_s row3 1k
rreset reset_s ph_reset 1k
rclamp clamp_s ph_clamp 1k
rsample sample_s ph_sample 1k
rload load_s trim_load 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 0 trim5 1k
rtrim6 trim6_s trim6 1k

* COLUMN
XCOL vdd vskim vdig 0 vb vref bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11
+ bolo12 bolo13 bolo14 bolo15 blind out clk rst_n row0 row1 row2 row3 row_en ph_reset ph_clamp ph_sample
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_load column
cload out 0 5p
