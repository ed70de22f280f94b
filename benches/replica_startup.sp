skim replica start-up after a supply ramp, against the live DC state at full supply
.include ../cells/skim.spice
.include ../benches/bolometer.spice

.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vskim vskim 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* VREF AND INT
* The tester's vref follows the supply up to 1.5 V, and int, held at vref by the CTIA on the column,
* does the same, so that int never forward-biases the output drains into an unpowered well.
vvref vref_s 0 dc 1.5 pwl(0 0 {ramp*1.5/vdd} 1.5)
rvref vref_s vref 1k
vint int_s 0 dc 1.5 pwl(0 0 {ramp*1.5/vdd} 1.5)
vskimmeter int_s int 0

* SKIM AT CODE 64
* The trim levels follow the supply, as the level shifters' outputs would.
etrim_on trim_on 0 vdd 0 1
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
xskim vdd vskim 0 int vb vref blind trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim0_b trim1_b trim2_b trim3_b
+ trim4_b trim5_b trim6_b skim

* BLIND BRANCH AND VB
* VB is set by the search at full supply and held through the ramps, as the tester would.
vvb vb_s 0 dc 1.5
rvb vb_s vb 1k
vblind blind blindr 0
xblind blindr 0 blind_bolometers
.include ../benches/vb_search.inc

.options method=gear

.control
set wr_vecnames
set wr_singlescale
save i(vskimmeter) v(xskim.pg) v(xskim.rinj)

* LIVE REFERENCE
* settle.py checks that this current lies in the live band before it measures against it.
op
let iskim = -i(vskimmeter)
echo "dc iskim $&iskim" > replica_startup.txt
let skim_dc_ua = 1e6*iskim
echo "skim_dc_ua = $&skim_dc_ua"

* FAST RAMP
* Steps of up to 1/200 of the run: LTE control places the points where the currents move, and the
* settle time moved by 0.17 us against 50 ns steps at tt.
tran 20n 301u 0 500n
let iskim = -i(vskimmeter)
wrdata replica_startup_fast.txt iskim
echo "ramp fast 1e-6 replica_startup_fast.txt" >> replica_startup.txt

* SLOW RAMP
* reset restores the netlist's VB, so the search's value is set again.
alterparam ramp=1m
reset
alter vvb dc = $vb_found
tran 200n 1.3m 0 5u
let iskim = -i(vskimmeter)
wrdata replica_startup_slow.txt iskim
echo "ramp slow 1e-3 replica_startup_slow.txt" >> replica_startup.txt
.endc
.end
