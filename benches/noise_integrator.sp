column readout noise, integrator: the CTIA integrating with the front end as its load
.include ../cells/injection.spice
.include ../cells/skim.spice
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.include ../benches/bolometer.spice
.options sparse

* vb_found comes from the bench's VB search.
.param vb_found=1.5

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vref vref 0 1.5
vsel high 0 {vdd}
vspare spare_ib 0 1.0

* FRONT END
* A copy of the front end at code 64 gives int its real load and the bias cell's placement current.
* The code moves the DAC's capacitance at int by femtofarads, which the OTA's noise does not see.
vvb vb 0 dc {vb_found}
xinj int col vb high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 injection
xarr bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 pixel_array
xskim vdd vdd 0 int vb vref blind 0 0 0 0 0 0 high high high high high high high 0 skim
xblind blind 0 blind_bolometers
xbias vdd 0 spare_ib spare_ib spare_ib int vref bias

* CTIA AND CDS
* Integrating, reset open, sample switch closed and clamp open. The CTIA takes its reference current
* from its own bias cell, so that path counts with the OTA.
xbias_c vdd 0 ib_ctia ib_cds spare_ib spare_ib vref bias
xctia vdd 0 int out vref 0 high ib_ctia ctia
xcds vdd 0 out a b cdsout vref high 0 0 high ib_cds cds
xcap a b 0 cds_cap
inoise 0 int dc 0 ac 1

* ANCHORS
* 1e15 H is a short at DC and 6e15 Ohm at 1 Hz, so each anchor sets a level without loading the band
* or adding noise. lfb closes the CTIA's loop at DC only, so out sits at vref plus the OTA's offset and
* the net DC current at int flows through it; B floats on Ccds and is held at vref.
lfb out int 1e15
lb b vref 1e15

.control
save v(int) v(out) v(b) v(a)

* OPERATING POINT
op
let anchor_ctia_out_mv = (v(out) - 1.5)*1e3
let anchor_b_mv = (v(b) - 1.5)*1e3
let int_v = v(int)
let out_v = v(out)
let b_v = v(b)
let int_current_na = @lfb[i]*1e9
print line anchor_ctia_out_mv anchor_b_mv int_v out_v b_v int_current_na > op.txt

* NOISE
delete all
noise v(out) inoise dec 20 1 100meg 1
setplot previous
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata noise_ota.txt all
.endc
.end
