ctia loop gain in reset and in integration
.include ../cells/injection.spice
.include ../cells/skim.spice
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.include ../cells/sf_buffer.spice
.include ../benches/bolometer.spice

.include ../benches/ctia_rig.inc

* KLU solves each operating point in about 60% of Sparse's time; the deck runs no .noise.
.options klu
.control
save v(vdd) v(int) v(ctia_out) i(vmn) i(vsk) i(vpl) i(vfi) i(vfo) v(xdut.xn) v(xdut.xr) i(vddc) i(vibc)

* RESET
* Each analysis solves its operating point afresh and falls back to gmin stepping, so the null is
* taken from two operating points. The second null moves int by nanovolts.
op
let vsup = v(vdd)
set vsup = $&vsup
let null = i(vmn) - i(vsk) - i(vpl)
alter inull dc = $&null
op
let null = i(vmn) - i(vsk) - i(vpl)
set nullv = "$&null"
alter inull dc = $nullv
let vi = v(int)
let vo = v(ctia_out)
echo "dc_out_reset_v = $&vo"
alter vfi dc = $&vi
alter vfo dc = $&vo
alter rfi = 1m
alter rfo = 1m
alter vfi acmag = 1
alter vfo acmag = 0
ac dec 40 10 1g
set pint = $curplot
let y11 = -i(vfi)
let y21 = -i(vfo)
alter vfi acmag = 0
alter vfo acmag = 1
ac dec 40 10 1g
let y12 = -i(vfi)
let y22 = -i(vfo)
let t = -({$pint}.y21 - y12)*y12/({$pint}.y11*y22 - y12*y12)
alter rfi = 1e15
alter rfo = 1e15
alter vfo acmag = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
let ph = 0
meas ac ugf when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm = 180 + ph
let ugf_mhz = ugf/1e6
if ugf = 0
  let pm = 0
end
echo "pm_reset_deg = $&pm"
echo "ugf_reset_mhz = $&ugf_mhz"

.endc

.include ../benches/reset_take.inc

.control
* INTEGRATION
alter vrst dc = 0
alter vrstb dc = $vsup
alter vsamp dc = $vsup
alter vsampb dc = 0

* The output follows inull through the 10 GOhm path with int held at the OTA's input. Other paths at
* int make each step fall short, so the null takes two steps from the reset's null.
op
let null = $nullv + (v(ctia_out) - v(int))/10e9
set nullv = "$&null"
alter inull dc = $nullv
op
let null = $nullv + (v(ctia_out) - v(int))/10e9
set nullv = "$&null"
alter inull dc = $nullv
op
let vi = v(int)
let vo = v(ctia_out)
echo "dc_out_integrate_v = $&vo"
let null = $nullv + (vo - vi)/10e9
set idle_null = "$&null"
alter vfi dc = $&vi
alter vfo dc = $&vo
alter rfi = 1m
alter rfo = 1m
alter vfi acmag = 1
alter vfo acmag = 0
ac dec 40 10 1g
set pint = $curplot
let y11 = -i(vfi)
let y21 = -i(vfo)
alter vfi acmag = 0
alter vfo acmag = 1
ac dec 40 10 1g
let y12 = -i(vfi)
let y22 = -i(vfo)
let t = -({$pint}.y21 - y12)*y12/({$pint}.y11*y22 - y12*y12)
alter rfi = 1e15
alter rfo = 1e15
alter vfo acmag = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
let ugf = 0
let ph = 0
meas ac ugf when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
let pm = 180 + ph
let ugf_mhz = ugf/1e6
if ugf = 0
  let pm = 0
end
echo "pm_integrate_deg = $&pm"
echo "ugf_integrate_mhz = $&ugf_mhz"
let cfb = -imag(y12)/(2*pi*frequency)*1e12
let cfb_pf = 0
meas ac cfb_pf find cfb at=10k
echo "cfb_integrate_pf = $&cfb_pf"

* OPEN-LOOP GAIN
* At 10 Hz the feedback admittance is far below the OTA's, so (y21 - y12) is its transconductance and
* the real part of (y22 + y12) its output conductance with the CDS load's 1 GOhm anchor.
let gmx = mag({$pint}.y21 - y12)
let gox = real(y22 + y12)
let a0 = 0
if gox[0] > 0
  let a0 = db(gmx[0]/gox[0])
end
echo "a0_db = $&a0"

* CASCODE BIAS LOOP
* The replica amplifier makes xn follow xr, 2/15 of the cell's vref, with no network between, so a
* signal on the cell's vref pin alone gives H = xn/xr and the return ratio T = H/(1 - H). The OTA's
* pair also sees that signal; what its source nodes couple into vbnc is left in the figure.
alter vrefd acmag = 1
ac dec 40 10 1g
let h = v(xdut.xn)/v(xdut.xr)
let tb = h/(1 - h)
let tbdb = db(tb)
let tbph = 180/pi*cph(tb)
let ugfb = 0
let phb = 0
meas ac ugfb when tbdb=0 fall=1
meas ac phb find tbph when tbdb=0 fall=1
let pmb = 180 + phb
if ugfb = 0
  let pmb = 0
end
let ugfb_khz = ugfb/1e3
let tb0_db = tbdb[0]
echo "pm_bias_deg = $&pmb"
echo "ugf_bias_khz = $&ugfb_khz"
echo "t0_bias_db = $&tb0_db"
alter vrefd acmag = 0

* IDLE CURRENT
* The CTIA's vdd pin and its reference current from the bias cell, averaged over a transient while
* integrating with the output on int, from the last null step.
alter inull dc = $idle_null
tran 20n 3u
meas tran iddp avg i(vddc) from=1u to=3u
meas tran ibp avg i(vibc) from=1u to=3u
let idd = (iddp + ibp)*1e6
echo "idd_ua = $&idd"
.endc
.end
