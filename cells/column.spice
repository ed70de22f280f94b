.subckt column_core vdd vskim vdig vss vb vref bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 blind out
+ lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 lsel9 lsel10 lsel11 lsel12 lsel13 lsel14 lsel15 lrst lclamp lsamp ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6

* LEVEL SHIFTERS
XLS0 vdd vdig vss lsel0 sel0 sel0_b level_shifter
XLS1 vdd vdig vss lsel1 sel1 sel1_b level_shifter
XLS2 vdd vdig vss lsel2 sel2 sel2_b level_shifter
XLS3 vdd vdig vss lsel3 sel3 sel3_b level_shifter
XLS4 vdd vdig vss lsel4 sel4 sel4_b level_shifter
XLS5 vdd vdig vss lsel5 sel5 sel5_b level_shifter
XLS6 vdd vdig vss lsel6 sel6 sel6_b level_shifter
XLS7 vdd vdig vss lsel7 sel7 sel7_b level_shifter
XLS8 vdd vdig vss lsel8 sel8 sel8_b level_shifter
XLS9 vdd vdig vss lsel9 sel9 sel9_b level_shifter
XLS10 vdd vdig vss lsel10 sel10 sel10_b level_shifter
XLS11 vdd vdig vss lsel11 sel11 sel11_b level_shifter
XLS12 vdd vdig vss lsel12 sel12 sel12_b level_shifter
XLS13 vdd vdig vss lsel13 sel13 sel13_b level_shifter
XLS14 vdd vdig vss lsel14 sel14 sel14_b level_shifter
XLS15 vdd vdig vss lsel15 sel15 sel15_b level_shifter
XLR vdd vdig vss lrst rst rst_b level_shifter
XLC vdd vdig vss lclamp clamp clamp_b level_shifter
XLP vdd vdig vss lsamp samp samp_b level_shifter
XLT0 vdd vdig vss ltrim0 trim0 trim0_b level_shifter
XLT1 vdd vdig vss ltrim1 trim1 trim1_b level_shifter
XLT2 vdd vdig vss ltrim2 trim2 trim2_b level_shifter
XLT3 vdd vdig vss ltrim3 trim3 trim3_b level_shifter
XLT4 vdd vdig vss ltrim4 trim4 trim4_b level_shifter
XLT5 vdd vdig vss ltrim5 trim5 trim5_b level_shifter
XLT6 vdd vdig vss ltrim6 trim6 trim6_b level_shifter

* FRONT END
XINJ int col vb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 vss injection
XSKIM vdd vskim vss int vb vref blind trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b trim6_b skim
XBIAS vdd vss ib_ctia ib_cds ib_sf int vref bias

* INTEGRATOR AND CDS
XCTIA vdd vss int ctia_out vref rst rst_b ib_ctia ctia
XCDS vdd vss ctia_out a b cds_out vref samp samp_b clamp clamp_b ib_cds cds
XCAP a b vss cds_cap
XSF vdd vss cds_out out ib_sf sf_buffer

* ESTIMATED WIRE LOAD
* switch control lines across the macro, and the output route to the pin
CWS0 sel0 vss 15f
CWS1 sel1 vss 15f
CWS2 sel2 vss 15f
CWS3 sel3 vss 15f
CWS4 sel4 vss 15f
CWS5 sel5 vss 15f
CWS6 sel6 vss 15f
CWS7 sel7 vss 15f
CWS8 sel8 vss 15f
CWS9 sel9 vss 15f
CWS10 sel10 vss 15f
CWS11 sel11 vss 15f
CWS12 sel12 vss 15f
CWS13 sel13 vss 15f
CWS14 sel14 vss 15f
CWS15 sel15 vss 15f
CWR rst vss 10f
CWC clamp vss 10f
CWP samp vss 10f
CWPB samp_b vss 10f
CWO out vss 50f
.ends column_core

.subckt column vdd vskim vdig vss vb vref bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 blind out
+ clk rst_n row0 row1 row2 row3 row_en ph_reset ph_clamp ph_sample trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_load

* LOGIC
* column_ctrl runs in Icarus through d_cosim. The bridges stand for its input and output cells: they
* switch at half of vdig and drive through 1 kOhm with 1 ns edges, like a small standard cell.
* clk is an event-driven node that goes to the logic with no bridge, so the clock's edges leave the
* analog time step alone and only the logic's outputs cut it.
AIN [trim_load trim6 trim5 trim4 trim3 trim2 trim1 trim0 ph_sample ph_clamp ph_reset row_en row3 row2 row1 row0 rst_n]
+ [d_trim_load d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ph_sample d_ph_clamp d_ph_reset d_row_en d_row3 d_row2 d_row1 d_row0 d_rst_n] column_ctrl_in
ACTRL [d_trim_load d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ph_sample d_ph_clamp d_ph_reset d_row_en d_row3 d_row2 d_row1 d_row0 d_rst_n clk]
+ [d_trim_q6 d_trim_q5 d_trim_q4 d_trim_q3 d_trim_q2 d_trim_q1 d_trim_q0 d_sample d_clamp d_ctia_rst d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] column_ctrl_logic
AOUT [d_trim_q6 d_trim_q5 d_trim_q4 d_trim_q3 d_trim_q2 d_trim_q1 d_trim_q0 d_sample d_clamp d_ctia_rst d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [x_trim_q6 x_trim_q5 x_trim_q4 x_trim_q3 x_trim_q2 x_trim_q1 x_trim_q0 x_sample x_clamp x_ctia_rst x_sel15 x_sel14 x_sel13 x_sel12 x_sel11 x_sel10 x_sel9 x_sel8 x_sel7 x_sel6 x_sel5 x_sel4 x_sel3 x_sel2 x_sel1 x_sel0] column_ctrl_out
RD_trim_q6 x_trim_q6 ltrim6 1k
RD_trim_q5 x_trim_q5 ltrim5 1k
RD_trim_q4 x_trim_q4 ltrim4 1k
RD_trim_q3 x_trim_q3 ltrim3 1k
RD_trim_q2 x_trim_q2 ltrim2 1k
RD_trim_q1 x_trim_q1 ltrim1 1k
RD_trim_q0 x_trim_q0 ltrim0 1k
RD_sample x_sample lsamp 1k
RD_clamp x_clamp lclamp 1k
RD_ctia_rst x_ctia_rst lrst 1k
RD_sel15 x_sel15 lsel15 1k
RD_sel14 x_sel14 lsel14 1k
RD_sel13 x_sel13 lsel13 1k
RD_sel12 x_sel12 lsel12 1k
RD_sel11 x_sel11 lsel11 1k
RD_sel10 x_sel10 lsel10 1k
RD_sel9 x_sel9 lsel9 1k
RD_sel8 x_sel8 lsel8 1k
RD_sel7 x_sel7 lsel7 1k
RD_sel6 x_sel6 lsel6 1k
RD_sel5 x_sel5 lsel5 1k
RD_sel4 x_sel4 lsel4 1k
RD_sel3 x_sel3 lsel3 1k
RD_sel2 x_sel2 lsel2 1k
RD_sel1 x_sel1 lsel1 1k
RD_sel0 x_sel0 lsel0 1k
.model column_ctrl_in adc_bridge in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=50p fall_delay=50p
.model column_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"] delay=100p
.model column_ctrl_out dac_bridge out_low=0 out_high={vdig} out_undef={0.5*vdig} input_load=1f t_rise=1n t_fall=1n

* ANALOG
XCORE vdd vskim vdig vss vb vref bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 blind out
+ lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 lsel9 lsel10 lsel11 lsel12 lsel13 lsel14 lsel15 lrst lclamp lsamp ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 column_core
.ends column
