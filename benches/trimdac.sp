skim trim DAC transfer at the nominal replica current
.include ../cells/skim.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vskim vskim 0 {vdd}
vvref vref 0 1.5
vvb vb 0 1.3
iblind blind 0 160u
vint int 0 1.5

* TRIM WORD
* vcode sweeps the code at half-integer values, and each bit is decoded from it with 1 kOhm of source
* resistance.
vcode code 0 0.5
bt0 trim0_s 0 v={vdd}*(floor(v(code)/1) - 2*floor(v(code)/2))
btb0 trim0_b_s 0 v={vdd}*(1 - floor(v(code)/1) + 2*floor(v(code)/2))
bt1 trim1_s 0 v={vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
btb1 trim1_b_s 0 v={vdd}*(1 - floor(v(code)/2) + 2*floor(v(code)/4))
bt2 trim2_s 0 v={vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
btb2 trim2_b_s 0 v={vdd}*(1 - floor(v(code)/4) + 2*floor(v(code)/8))
bt3 trim3_s 0 v={vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
btb3 trim3_b_s 0 v={vdd}*(1 - floor(v(code)/8) + 2*floor(v(code)/16))
bt4 trim4_s 0 v={vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
btb4 trim4_b_s 0 v={vdd}*(1 - floor(v(code)/16) + 2*floor(v(code)/32))
bt5 trim5_s 0 v={vdd}*(floor(v(code)/32) - 2*floor(v(code)/64))
btb5 trim5_b_s 0 v={vdd}*(1 - floor(v(code)/32) + 2*floor(v(code)/64))
bt6 trim6_s 0 v={vdd}*(floor(v(code)/64) - 2*floor(v(code)/128))
btb6 trim6_b_s 0 v={vdd}*(1 - floor(v(code)/64) + 2*floor(v(code)/128))
rt0 trim0_s trim0 1k
rt1 trim1_s trim1 1k
rt2 trim2_s trim2 1k
rt3 trim3_s trim3 1k
rt4 trim4_s trim4 1k
rt5 trim5_s trim5 1k
rt6 trim6_s trim6 1k
rtb0 trim0_b_s trim0_b 1k
rtb1 trim1_b_s trim1_b 1k
rtb2 trim2_b_s trim2_b 1k
rtb3 trim3_b_s trim3_b 1k
rtb4 trim4_b_s trim4_b 1k
rtb5 trim5_b_s trim5_b 1k
rtb6 trim6_b_s trim6_b 1k

* An idle event-driven instance lets the dc sweep step from code to code; without one every point
* restarts with gmin stepping.
adac_idle [dac_idle] [dac_idle_d] dac_idle_bridge
rdac_idle dac_idle 0 1k
.model dac_idle_bridge adc_bridge in_low=0.5 in_high=1.0

xdut vdd vskim 0 int vb vref blind trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim0_b trim1_b trim2_b trim3_b trim4_b
+ trim5_b trim6_b skim

.control
dc vcode 0.5 127.5 1
let iskim = i(vint)
let range_down_na = (iskim[64] - iskim[0]) * 1e9
let range_up_na = (iskim[127] - iskim[64]) * 1e9
let lsb_na = (iskim[127] - iskim[0]) / 127 * 1e9
let step = (iskim[1,127] - iskim[0,126]) * 1e9
let dnl_worst_lsb = vecmax(abs(step / lsb_na - 1))
* Steps within 12 codes of mid code, where the trim search ends on a die of typical mismatch
let mid_steps = step[52,75]
let step_mid_worst_lsb = vecmax(abs(mid_steps / lsb_na - 1))
let skim_mid_ua = iskim[64] * 1e6
echo "range_down_na = $&range_down_na"
echo "range_up_na = $&range_up_na"
echo "lsb_na = $&lsb_na"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "step_mid_worst_lsb = $&step_mid_worst_lsb"
echo "skim_mid_ua = $&skim_mid_ua"
.endc
.end
