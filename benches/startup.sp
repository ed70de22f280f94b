bias start-up after a supply ramp, against the live DC state at full supply
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.include ../cells/sf_buffer.spice

.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* vskim ramps with vdd as on the column, though nothing of the bias block hangs on it.
vskim vskim 0 dc {vdd} pwl(0 0 {ramp} {vdd})

xbias vdd 0 ib_ctia ib_cds ib_sf iplace vref bias

* CONSUMERS
vctia ib_ctia ib_ctia_in 0
vcds ib_cds ib_cds_in 0
vsf ib_sf ib_sf_in 0
.include ../benches/bias_loads.inc

* INTEGRATION NODE HELD BY THE CTIA, AND THE TESTER'S VREF
* Both follow the supply up to 1.5 V, so that int never forward-biases the output drain
* into an unpowered well.
vint iplace 0 dc 1.5 pwl(0 0 {ramp*1.5/vdd} 1.5)
vref vref 0 dc 1.5 pwl(0 0 {ramp*1.5/vdd} 1.5)

* Trapezoidal integration leaves a slowly decaying ringing current of about 1% of iplace
* in the large gate capacitance of the stack, so the bench integrates with gear.
.options method=gear

.control
set wr_vecnames
set wr_singlescale

* LIVE REFERENCE
* The op takes the dc value of vdd, so the block sits at full supply. settle.py checks
* that these currents lie in the live band before it uses them.
op
let ib_ctia = i(vctia)
let ib_cds = i(vcds)
let ib_sf = i(vsf)
let iplace = i(vint)
echo "dc ib_ctia $&ib_ctia" > startup.txt
echo "dc ib_cds $&ib_cds" >> startup.txt
echo "dc ib_sf $&ib_sf" >> startup.txt
echo "dc iplace $&iplace" >> startup.txt
let ctia_ua = 1e6*ib_ctia
let cds_ua = 1e6*ib_cds
let sf_ua = 1e6*ib_sf
let place_na = 1e9*iplace
echo "ib_ctia_ua = $&ctia_ua"
echo "ib_cds_ua = $&cds_ua"
echo "ib_sf_ua = $&sf_ua"
echo "iplace_na = $&place_na"

* FAST RAMP
* Steps of up to 1/200 of the run: LTE control places the points where the currents move, and the
* settle time moved by 0.17 us against 50 ns steps at tt.
tran 20n 301u 0 500n
let ib_ctia = i(vctia)
let ib_cds = i(vcds)
let ib_sf = i(vsf)
let iplace = i(vint)
wrdata startup_fast.txt ib_ctia ib_cds ib_sf iplace
echo "ramp fast 1e-6 startup_fast.txt" >> startup.txt

* SLOW RAMP
alterparam ramp=1m
reset
tran 200n 1.3m 0 5u
let ib_ctia = i(vctia)
let ib_cds = i(vcds)
let ib_sf = i(vsf)
let iplace = i(vint)
wrdata startup_slow.txt ib_ctia ib_cds ib_sf iplace
echo "ramp slow 1e-3 startup_slow.txt" >> startup.txt

* SUPPLY CURRENT
* Averaged over the settled tail of the slow run, with the blocks that the outputs feed.
let supply = -i(vdd)
meas tran supply_a avg supply from=1.2m to=1.3m
let idd_ua = 1e6*supply_a
echo "idd_ua = $&idd_ua"
.endc
.end
