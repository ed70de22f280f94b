power: whole column over one row, from vdd and vdig
.include ../cells/column.spice
.include ../benches/bolometer.spice

.include ../benches/column_rig.inc

* PIXELS
XARRAY bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0
+ pixel_array

.include ../benches/vb_search.inc

.control
* XSPICE would cut trtol to 1 for the whole circuit because of the logic; the analog default is kept
set xtrtol=7
save i(vvdd) i(vvdig) v(vdd) v(vdig) v(out)
tran 5n 134u 0 50n

* ROW 1
* The skim, replica and pixel currents come from vskim, which is left out.
let tclk = 250n
let row1 = 4.5 * tclk + 256 * tclk
let row1_end = row1 + 256 * tclk
meas tran idd avg i(vvdd) from=$&row1 to=$&row1_end
meas tran idig avg i(vvdig) from=$&row1 to=$&row1_end
let vdd_level = v(vdd)
let vdig_level = v(vdig)
let column_mw = -(idd * vdd_level[0] + idig * vdig_level[0]) * 1000
let vdd_ua = -idd * 1e6
let vdig_ua = -idig * 1e6
echo "column_mw = $&column_mw"
echo "vdd_ua = $&vdd_ua"
echo "vdig_ua = $&vdig_ua"
.endc
.end
