column readout noise, capacitances of the kT/C terms and Cint
.include ../cells/bias.spice
.include ../cells/ctia.spice
.include ../cells/cds.spice
.include ../cells/cds_cap.spice
.options sparse

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vref vref 0 1.5
vdark dark 0 1.0
vsel high 0 {vdd}
vspare spare_ib 0 1.0

* CLAMP CAPACITANCE
* B driven with A held by the CTIA
xbias_cl vdd 0 spare_ib ib_cl spare_ib spare_ib vref bias
xcds_cl vdd 0 vref a_cl b_cl cdsout_cl vref 0 high 0 high ib_cl cds
xcap_cl a_cl b_cl 0 cds_cap
va_cl a_cl vref dc 0
vb_cl b_cl vref dc 0 ac 1

* SAMPLE CAPACITANCE
* A driven with B floating at the dark level. lb_sa holds B there at DC only: 1e15 H is 6e15 Ohm at
* 1 Hz, far above B's own capacitance.
xbias_sa vdd 0 ib_ci ib_sa spare_ib spare_ib vref bias
xcds_sa vdd 0 dark a_sa b_sa cdsout_sa vref 0 high 0 high ib_sa cds
xcap_sa a_sa b_sa 0 cds_cap
va_sa a_sa dark dc 0 ac 1
lb_sa b_sa dark 1e15

* CINT
* Capacitance from the output to int, OTA running with both inputs at vref
xctia_ci vdd 0 int_ci out_ci vref 0 high ib_ci ctia
vint_ci int_ci vref dc 0
vout_ci out_ci vref dc 0 ac 1

.control
save i(vb_cl) i(va_sa) i(vint_ci)

* CAPACITANCES
ac dec 20 1 100meg
let w = 2*pi*frequency
let c_int = imag(i(vint_ci))/w
let c_clamp = -imag(i(vb_cl))/w
let c_sample = -imag(i(va_sa))/w
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata ac.txt c_int c_clamp c_sample

* OPERATING POINT
* ngspice keeps no node voltage of the .ac run's operating point, so B's level comes from the open
* clamp switch, whose gate is at ground and whose source is B.
let b_sample_v = -@m.xcds_sa.xmcn.msky130_fd_pr__nfet_g5v0d10v5[vgs]
let anchor_b_sample_mv = (b_sample_v - 1.0)*1e3
print line anchor_b_sample_mv b_sample_v > op.txt
.endc
.end
