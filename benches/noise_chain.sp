column readout noise, output chain: CDS amplifier and follower
.include ../cells/bias.spice
.include ../cells/cds.spice
.include ../cells/sf_buffer.spice
.options sparse

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vref vref 0 1.5
vdark dark 0 1.0
vsel high 0 {vdd}
vspare spare_ib 0 1.0

* OUTPUT CHAIN
* CDS amplifier and follower with B held at the dark level, 5 pF on the pin
xbias_o vdd 0 spare_ib ib_cds_o ib_sf_o spare_ib vref bias
xcds_o vdd 0 vref vref b_o cdsout_o vref 0 high 0 high ib_cds_o cds
vbo b_o dark dc 0 ac 0
xsf_o vdd 0 cdsout_o out_o ib_sf_o sf_buffer
cload_o out_o 0 5p

.control
noise v(out_o) vbo dec 20 1 100meg 1
setplot previous
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata noise_chain.txt all
.endc
.end
