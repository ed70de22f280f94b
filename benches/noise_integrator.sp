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
.csparam vdd={vdd}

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

* NOISE
noise v(out) inoise dec 20 1 100meg 1
setplot previous
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata noise_ota.txt all

* OPERATING POINT
* ngspice keeps no node voltage of the noise run's operating point, so the levels come from the CDS
* cell's switches: the sample switch from out to A carries no current, and the open clamp switch has
* its gate at ground and its source on B.
let a_v = vdd - @m.xcds.xmsn.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let out_v = a_v + @m.xcds.xmsn.msky130_fd_pr__nfet_g5v0d10v5[vds]
let b_v = -@m.xcds.xmcn.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let anchor_ctia_out_mv = (out_v - 1.5)*1e3
let anchor_b_mv = (b_v - 1.5)*1e3
print line anchor_ctia_out_mv anchor_b_mv out_v b_v > op.txt
.endc
.end
