skim replica loop gain at code 64
.include ../cells/skim.spice
.include ../benches/bolometer.spice

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vskim vskim 0 {vdd}
vint int 0 1.5
vvref vref_s 0 dc 1.5 ac 0
rvref vref_s vref 1k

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
xskim vdd vskim 0 int vb vref blind trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim0_b trim1_b trim2_b trim3_b
+ trim4_b trim5_b trim6_b skim

* BLIND BRANCH AND VB
vvb vb 0 dc 1.5
vblind blind blindr 0
xblind blindr 0 blind_bolometers
.include ../benches/vb_search.inc

.control
* RETURN RATIO
* The amplifier compares rinj with vref and drives pg, and rinj returns to its other input with no
* network between, so the loop is a unity-gain follower from vref to rinj. With H = rinj/vref the
* return ratio of the amplifier's transconductance is T = H/(1 - H), with no break in the loop.
op
let rinj_v = v(xskim.rinj)
let pg_v = v(xskim.pg)
echo "rinj_v = $&rinj_v"
echo "pg_v = $&pg_v"
alter vvref acmag = 1
ac dec 40 1 100meg
let h = v(xskim.rinj)/v(vref)
let t = h/(1 - h)
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
let ph = 0
meas ac ugf when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm = 180 + ph
if ugf = 0
  let pm = 0
end
let ugf_khz = ugf/1e3
let t0_db = tdb[0]
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
echo "t0_db = $&t0_db"
.endc
.end
