ctia loop gain in reset and in integration
.include ../cells/injection.spice
.include ../cells/skim.spice
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.include ../cells/sf_buffer.spice
.include ../benches/bolometer.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vskim vskim 0 {vdd}
vhigh high 0 {vdd}
vref vref 0 1.5

* SWITCH CONTROLS
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
vrstb rst_b_s 0 0
rrstb rst_b_s rst_b 1k
vsamp samp_s 0 0
rsamp samp_s samp 1k
vsampb samp_b_s 0 {vdd}
rsampb samp_b_s samp_b 1k
vclamp clamp_s 0 0
rclamp clamp_s clamp 1k
vclampb clamp_b_s 0 {vdd}
rclampb clamp_b_s clamp_b 1k
rsel0 high sel0 1k

* BIAS
xbias vdd 0 ib_ctia ib_cds ib_sf place vref bias
vpl place int 0

vddc vdd vdd_ctia 0
vibc ib_ctia ib_dut 0
xdut vdd_ctia 0 int ctia_out vref rst rst_b ib_dut ctia

* LOOP PROBE
* Cint and the reset switch close the loop inside the cell, so no pin can be broken. After the
* operating point, int and ctia_out are forced in turn at their DC values to get the 2-port Y of the
* cell with its loads. The branch between the pins (-1/y12) is the feedback path, and the OTA's
* return ratio is T = -(y21 - y12)*y12/(y11*y22 - y12^2), exact while the OTA has no reverse
* transmission.
vfi fi 0 dc 1.5 ac 0
rfi fi int 1e15
vfo fo 0 dc 1.5 ac 0
rfo fo ctia_out 1e15

* PIXEL COLUMN
* Pixel 0 is selected. The column line and MN1 are inside the cell.
vmn int int_mn 0
xinj int_mn col vb sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 injection
xarray bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0
+ pixel_array

* SKIM AT CODE 64
xskim vdd vskim 0 int_sk vb vref blind 0 0 0 0 0 0 high high high high high high high 0 skim
vsk int_sk int 0

* DC POINT
* inull takes the net current of skim, placement and pixel, so the output rests near vref while
* integrating. The 10 GOhm path only pins the DC point, and its pole sits far below the loop's band.
inull 0 int 0
rhold ctia_out int 10G

* CDS LOAD
* The clamp stays open in both states, so B, and A in reset, have no DC path of their own. 1 GOhm
* anchors them at vref. At 1 TOhm gmin would hold B near 0.75 V.
xcds vdd 0 ctia_out a b cds_out vref samp samp_b clamp clamp_b ib_cds cds
xcap a b 0 cds_cap
ra a vref 1G
rb b vref 1G
xsf vdd 0 cds_out out ib_sf sf_buffer
cload out 0 5p

* BLIND BRANCH AND VB
vvb vb 0 dc 1.5
vblind blind blindr 0
xblind blindr 0 blind_bolometers
.include ../benches/vb_search.inc

.options sparse
.control
save all

* RESET
op
let vsup = v(vdd)
set vsup = $&vsup
let null = i(vmn) - i(vsk) - i(vpl)
alter inull dc = $&null
op
let null = i(vmn) - i(vsk) - i(vpl)
set nullv = "$&null"
alter inull dc = $nullv
op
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

* HEADROOM
* Vds - Vdsat of every OTA device in reset and with the integrating output at 0.4, 1.5 and 2.9 V.
* The triode stack that biases the PMOS cascodes and the two switches are left out.
set nmos = ( xm3 xm4 xm5 xm6 xmb1 xmb4 xmb6 xmrs xmrc xmal1 xmal2 )
set pmos = ( xm0 xm1 xm2 xm7 xm8 xm9 xm10 xmb5 xmbc xmat xma1 xma2 )
op
let state_margin = 10
foreach d $nmos
  let m = @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  if m < state_margin
    let state_margin = m
    set state_device = $d
  end
end
foreach d $pmos
  let m = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if m < state_margin
    let state_margin = m
    set state_device = $d
  end
end
echo "margin_reset_v = $&state_margin"
echo "least margin in reset: $state_device"
set margin_reset = "$&state_margin"

* TAKING CURRENT IN RESET
* Current pushed into int on top of the null, as the skim current is at a row change. The OTA takes it
* with an input error of I/gm, and int runs away once the tail current is spent. The current at 0.5 V
* of movement is the most it takes. A sweep that never gets there prints its end, 40 uA.
let int0 = v(int)
set int0 = "$&int0"
let istop = $nullv + 40e-6
dc inull $nullv $&istop 0.25e-6
let move = v(int) - $int0
let take = 40
if vecmax(move) > 0.5
  meas dc itake when move=0.5 rise=1
  let take = (itake - $nullv)*1e6
end
echo "reset_take_ua = $&take"
alter inull dc = $nullv

* INTEGRATION
alter vrst dc = 0
alter vrstb dc = $vsup
alter vsamp dc = $vsup
alter vsampb dc = 0
op
let null = $nullv + (v(ctia_out) - v(int))/10e9
set nullv = "$&null"
alter inull dc = $nullv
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

* HEADROOM WHILE INTEGRATING
* inull moves the output through the 10 GOhm path, and int stays at the OTA's input.
let vreach = $vsup - 0.6
foreach target 1.5 0.4 2.9 $&vreach
  repeat 3
    op
    let null = $nullv + (v(ctia_out) - $target)/10e9
    set nullv = "$&null"
    alter inull dc = $nullv
  end
  op
  let state_margin = 10
  foreach d $nmos
    let m = @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    if m < state_margin
      let state_margin = m
      set state_device = $d
    end
  end
  foreach d $pmos
    let m = abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    if m < state_margin
      let state_margin = m
      set state_device = $d
    end
  end
  let vo = v(ctia_out)
  echo "least margin with the output at $&vo V: $state_device"
  if $target = 1.5
    set margin_mid = "$&state_margin"
  end
  if $target = 0.4
    set margin_low = "$&state_margin"
  end
  if $target = 2.9
    set margin_high = "$&state_margin"
  end
  set margin_reach = "$&state_margin"
end
let margin = $margin_reset
foreach value $margin_mid $margin_low $margin_high
  if $value < margin
    let margin = $value
  end
end
echo "margin_mid_v = $margin_mid"
echo "margin_low_v = $margin_low"
echo "margin_high_v = $margin_high"
echo "margin_v = $&margin"
echo "margin_reach_v = $margin_reach"

* IDLE CURRENT
* The CTIA's vdd pin and its reference current from the bias cell, averaged over a transient while
* integrating with the output near vref.
repeat 3
  op
  let null = $nullv + (v(ctia_out) - v(int))/10e9
  set nullv = "$&null"
  alter inull dc = $nullv
end
tran 20n 3u
meas tran iddp avg i(vddc) from=1u to=3u
meas tran ibp avg i(vibc) from=1u to=3u
let idd = (iddp + ibp)*1e6
echo "idd_ua = $&idd"
.endc
.end
