column readout noise, MN1 alone: gate noise, gm and gmb at the front end's operating point
.include ../cells/injection.spice
.options sparse

* vb_found and col_v come from the bench's VB search and the front end at code 64.
.param vb_found=1.5
.param col_v=0.5

* MN1 ALONE
* col held at the front end's level and int near vref. Referred to the gate the noise is S_vg.
xinj int col vb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 col col col col col col col col col col col col col col col col 0 injection
vcol col 0 {col_v}
vin vb 0 dc {vb_found} ac 1
rl int hold 1k noisy=0
vhold hold 0 1.51

.control
noise v(int) vin dec 20 1 100meg 1
setplot previous
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata noise_gate.txt inoise_spectrum onoise_spectrum

* SMALL-SIGNAL PARAMETERS
* From MN1's operating point in the noise run
let mn1_gm_us = @m.xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let mn1_gmb_us = @m.xinj.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]*1e6
print line mn1_gm_us mn1_gmb_us > op.txt
.endc
.end
