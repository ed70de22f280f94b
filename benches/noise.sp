column readout noise: front-end current at int, CTIA through the CDS, output chain and kT/C
.include ../cells/injection.spice
.include ../cells/skim.spice
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.include ../cells/sf_buffer.spice
.include ../benches/bolometer.spice
.options sparse

* Separate node sets share this deck and one frequency grid. The post script weights and adds them.

* SUPPLIES AND LEVELS
* Each point of the VB search is a fresh operating point of the whole deck, so everything outside the
* front end runs from aux, which stays at 0 V through the search and is raised to vdd afterwards.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vaux aux 0 dc 0
ehigh high_a 0 aux 0 1
eref vref_a 0 aux 0 {1.5/vdd}
edark dark_a 0 aux 0 {1.0/vdd}
espare spare_ib 0 aux 0 {1.0/vdd}

* VB AND THE BLIND BRANCH
vvb vb 0 dc 1.5
vref_f vref_f 0 1.5
vblind blind blindr 0
xblind blindr 0 blind_bolometers

* BLIND BOLOMETER NOISE
* The bench's bolometers take their resistance from an expression in temper, and ngspice gives such a
* resistor no noise. rblind_noise, set to their resistance after the search, carries their 4kT/R, and
* rblind_cancel, noiseless and negative, takes its conductance back out.
rblind_noise blindr 0 1e12
rblind_cancel blindr 0 1e12 noisy=0

* FRONT END
* Pixel 0 selected, skim at code 64. inull takes the net DC current, then int is held by a noiseless
* 1 GOhm. iac is the 1 A test current for the transimpedance and the noise input. The placement current
* reaches int through rplace, 1 TOhm through the search and 1 mOhm after it.
xinj int col vb high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bolo0 bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 injection
vpix bolo0 pix0 0
xpix pix0 0 pixel_bolometer
xarr spare_bolo bolo1 bolo2 bolo3 bolo4 bolo5 bolo6 bolo7 bolo8 bolo9 bolo10 bolo11 bolo12 bolo13 bolo14 bolo15 0 pixel_array
xskim vdd vdd 0 int vb vref_f blind 0 0 0 0 0 0 high high high high high high high 0 skim
xbias aux 0 spare_ib spare_ib spare_ib place vref_a bias
rplace place int 1e12 noisy=0
inull int 0 dc 0
iac 0 int dc 0 ac 1
rhold int hold 1 noisy=0
vhold hold 0 1.5

* INTEGRATOR
* A copy of the front end gives int its real load, with its own blind branch and VB outside the search.
* The CTIA takes its reference current from a second bias cell, so that path counts with the OTA. A
* noiseless resistor across Cint sets the DC level: 1 kOhm through the search, then 1 TOhm once inull_i
* nulls the current through it. The sample switch is closed and B floats on 1 TOhm.
vvb_i vb_i 0 dc 0
xinj_i int_i col_i vb_i high_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bolo_i0 bolo_i1 bolo_i2 bolo_i3 bolo_i4 bolo_i5 bolo_i6 bolo_i7 bolo_i8 bolo_i9 bolo_i10 bolo_i11 bolo_i12 bolo_i13 bolo_i14 bolo_i15 0 injection
xarr_i bolo_i0 bolo_i1 bolo_i2 bolo_i3 bolo_i4 bolo_i5 bolo_i6 bolo_i7 bolo_i8 bolo_i9 bolo_i10 bolo_i11 bolo_i12 bolo_i13 bolo_i14 bolo_i15 0 pixel_array
xskim_i aux aux 0 int_i vb_i vref_a blind_i 0 0 0 0 0 0 high_a high_a high_a high_a high_a high_a high_a 0 skim
xblind_i blind_i 0 blind_bolometers
xbias_i aux 0 spare_ib spare_ib spare_ib place_i vref_a bias
rplace_i place_i int_i 1e12 noisy=0
xbias_c aux 0 ib_ctia_c ib_cds_c spare_ib spare_ib vref_a bias
xctia aux 0 int_i out_i vref_a 0 high_a ib_ctia_c ctia
rfb_i out_i int_i 1k noisy=0
inull_i int_i 0 dc 0 ac 1
xcds_i aux 0 out_i a_i b_i cdsout_i vref_a high_a 0 0 high_a ib_cds_c cds
xcap_i a_i b_i 0 cds_cap
rb_i b_i vref_a 1e12 noisy=0

* OUTPUT CHAIN
* CDS amplifier and follower with B held at the dark level, 5 pF on the pin
xbias_o aux 0 spare_ib ib_cds_o ib_sf_o spare_ib vref_a bias
xcds_o aux 0 vref_a vref_a b_o cdsout_o vref_a 0 high_a 0 high_a ib_cds_o cds
vbo b_o dark_a dc 0 ac 0
xsf_o aux 0 cdsout_o out_o ib_sf_o sf_buffer
cload_o out_o 0 5p

* CDS CAPACITANCES
* Clamp: B driven with A held by the CTIA. Sample: A driven with B floating at the dark level.
gbl_cl aux ib_cl aux 0 {2u/vdd}
xcds_cl aux 0 vref_a a_cl b_cl cdsout_cl vref_a 0 high_a 0 high_a ib_cl cds
xcap_cl a_cl b_cl 0 cds_cap
va_cl a_cl vref_a dc 0
vb_cl b_cl vref_a dc 0 ac 1
gbl_sa aux ib_sa aux 0 {2u/vdd}
xcds_sa aux 0 dark_a a_sa b_sa cdsout_sa vref_a 0 high_a 0 high_a ib_sa cds
xcap_sa a_sa b_sa 0 cds_cap
va_sa a_sa dark_a dc 0 ac 1
rb_sa b_sa dark_a 1e12 noisy=0

* CINT
* Capacitance from the output to int, OTA running with both inputs at VREF
gbl_ci aux ib_ci aux 0 {5u/vdd}
xctia_ci aux 0 int_ci out_ci vref_a 0 high_a ib_ci ctia
vint_ci int_ci vref_a dc 0
vout_ci out_ci vref_a dc 0 ac 1

* MN1 ALONE
* col held at the front end's level. Referred to the gate the noise is S_vg, and the gain over 1 kOhm
* gives gm. The second copy, driven at col, gives gm + gmb.
xinj_g int_g col_g vb_g 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g 0 injection
vcol_g col_g 0 0.5
evb_g vbx_g 0 vb 0 1
vin_g vb_g vbx_g dc 0 ac 1
rl_g int_g hold_g 1k noisy=0
vhold_g hold_g 0 1.51
xinj_b int_b col_b vb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b 0 injection
vcol_b col_b 0 dc 0.5 ac 1
rl_b int_b hold_b 1k noisy=0
vhold_b hold_b 0 1.51

* FULLY-ON SWITCHES
* The kit gives a fully-on nfet_g5v0d10v5 negative channel noise. The post script counts each such
* switch as 4kT gds from its operating point instead, through the transimpedance to int of a test
* current across it. Switches of one group lie between the same two nodes.
isw_pixel bolo0 col dc 0 ac 0
isw_replica blind xskim.rcol dc 0 ac 0
* The trim DAC is idle at code 64; its fully-on switches each lie between their own two nodes.
isw_dac_source xskim.srcsum xskim.dsum dc 0 ac 0
isw_dac_hold xskim.nsd 0 dc 0 ac 0
isw_dac_sink0 xskim.snksum xskim.bit0 dc 0 ac 0
isw_dac_sink1 xskim.snksum xskim.bit1 dc 0 ac 0
isw_dac_sink2 xskim.snksum xskim.bit2 dc 0 ac 0
isw_dac_sink3 xskim.snksum xskim.bit3 dc 0 ac 0
isw_dac_sink4 xskim.snksum xskim.bit4 dc 0 ac 0
isw_dac_sink5 xskim.snksum xskim.bit5 dc 0 ac 0
isw_dac_sinkx xskim.snksum xskim.bx dc 0 ac 0

* POLY RESISTOR
* 4kT/R check with 1 uA through it
ir_chk 0 r_chk dc 1u ac 1
xr_chk r_chk 0 0 sky130_fd_pr__res_high_po w=0.35 l=195

.include ../benches/vb_search.inc

.control
save all

* POWER UP
* vb_found is left by the VB search.
let supply = v(vdd)
alter vaux dc = $&supply
alter vvb_i dc = $vb_found
alter rplace resistance = 1e-3
alter rplace_i resistance = 1e-3

* NULL THE DC CURRENT INTO INT
op
let rblind = v(blindr)/i(vblind)
let rblind_neg = -rblind
set rblind = "$&rblind"
alter rblind_noise resistance = $&rblind
alter rblind_cancel resistance = $&rblind_neg
let inet = (v(int) - 1.5)/1
let inet_i = (v(int_i) - v(out_i))/1k
set inet = "$&inet"
set inet_i = "$&inet_i"
alter inull dc = $inet
alter inull_i dc = $inet_i
alter rhold resistance = 1e9
alter rfb_i resistance = 1e12
repeat 4
  op
  let inet = $inet + (v(int) - 1.5)/1e9
  let inet_i = $inet_i + (v(int_i) - v(out_i))/1e12
  let vcol = v(col)
  set inet = "$&inet"
  set inet_i = "$&inet_i"
  alter inull dc = $inet
  alter inull_i dc = $inet_i
  alter vcol_g dc = $&vcol
  alter vcol_b dc = $&vcol
end
op

let ipix = i(vpix)
let int_offset_mv = (v(int) - 1.5)*1e3
let ctia_out_v = v(out_i)
let int_i_offset_mv = (v(int_i) - 1.5)*1e3
let col_v = v(col)
let pixel_current_ua = ipix*1e6
let rbolo_kohm = v(pix0)/ipix/1e3
let rsource_kohm = v(col)/ipix/1e3
let null_current_ua = $inet*1e6
let r_chk_kohm = v(r_chk)/1u/1e3
let rblind_kohm = $rblind/1e3
echo "int_offset_mv = $&int_offset_mv"
echo "int_i_offset_mv = $&int_i_offset_mv"
echo "ctia_out_v = $&ctia_out_v"
echo "col_v = $&col_v"
echo "pixel_current_ua = $&pixel_current_ua"
echo "null_current_ua = $&null_current_ua"
print line int_offset_mv int_i_offset_mv ctia_out_v col_v pixel_current_ua rbolo_kohm rsource_kohm null_current_ua r_chk_kohm rblind_kohm > op.txt

* SWITCH CONDUCTANCES
echo "xinj.xms0.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xinj.xms0.msky130_fd_pr__nfet_g5v0d10v5[gds]" > switch_gds.txt
echo "xskim.xmrs0.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs0.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs1.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs1.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs2.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs2.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs3.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs3.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs4.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs4.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs5.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs5.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs6.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs6.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs7.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs7.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs8.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs8.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs9.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs9.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs10.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs10.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs11.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs11.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs12.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs12.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs13.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs13.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs14.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs14.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmrs15.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmrs15.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmsp.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmsp.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmcn.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmcn.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmk0.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk0.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmk1.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk1.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmk2.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk2.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmk3.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk3.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmk4.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk4.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmk5.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmk5.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt
echo "xskim.xmkx.msky130_fd_pr__nfet_g5v0d10v5 $&@m.xskim.xmkx.msky130_fd_pr__nfet_g5v0d10v5[gds]" >> switch_gds.txt

* TRANSFER AND CAPACITANCES
ac dec 20 1 100meg
let z_int = mag(v(int))
let w = 2*pi*frequency
let c_int = imag(i(vint_ci))/w
let c_clamp = -imag(i(vb_cl))/w
let c_sample = -imag(i(va_sa))/w
let gm_g = mag(v(int_g))/1k
let gmb_g = mag(v(int_b))/1k - gm_g
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata ac.txt z_int c_int c_clamp c_sample gm_g gmb_g

* SWITCH TRANSIMPEDANCES
alter @iac[acmag] = 0
alter @isw_pixel[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_pixel.txt z_switch
alter @isw_pixel[acmag] = 0
alter @isw_replica[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_replica.txt z_switch
alter @isw_replica[acmag] = 0
alter @isw_dac_source[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_source.txt z_switch
alter @isw_dac_source[acmag] = 0
alter @isw_dac_hold[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_hold.txt z_switch
alter @isw_dac_hold[acmag] = 0
alter @isw_dac_sink0[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_sink0.txt z_switch
alter @isw_dac_sink0[acmag] = 0
alter @isw_dac_sink1[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_sink1.txt z_switch
alter @isw_dac_sink1[acmag] = 0
alter @isw_dac_sink2[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_sink2.txt z_switch
alter @isw_dac_sink2[acmag] = 0
alter @isw_dac_sink3[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_sink3.txt z_switch
alter @isw_dac_sink3[acmag] = 0
alter @isw_dac_sink4[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_sink4.txt z_switch
alter @isw_dac_sink4[acmag] = 0
alter @isw_dac_sink5[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_sink5.txt z_switch
alter @isw_dac_sink5[acmag] = 0
alter @isw_dac_sinkx[acmag] = 1
ac dec 20 1 100meg
let z_switch = mag(v(int))
wrdata switch_dac_sinkx.txt z_switch
alter @isw_dac_sinkx[acmag] = 0
alter @iac[acmag] = 1

* NOISE
noise v(int) iac dec 20 1 100meg 1
setplot previous
echo "front-end noise plot $curplot"
wrdata noise_front.txt all
noise v(out_i) inull_i dec 20 1 100meg 1
setplot previous
echo "integrator noise plot $curplot"
wrdata noise_ota.txt all
noise v(out_o) vbo dec 20 1 100meg 1
setplot previous
echo "output chain noise plot $curplot"
wrdata noise_chain.txt all
noise v(int_g) vin_g dec 20 1 100meg 1
setplot previous
echo "MN1 gate noise plot $curplot"
wrdata noise_gate.txt inoise_spectrum onoise_spectrum
noise v(r_chk) ir_chk dec 20 1 100meg 1
setplot previous
echo "resistor noise plot $curplot"
wrdata noise_res.txt inoise_spectrum onoise_spectrum
.endc
.end
