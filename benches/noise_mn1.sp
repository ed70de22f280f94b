column readout noise, MN1 alone: gate noise, gm and gmb at the front end's operating point
.include ../cells/injection.spice
.options sparse

* vb_found and col_v come from the bench's VB search and the front end at code 64.
.param vb_found=1.5
.param col_v=0.5

* MN1 ALONE
* col held at the front end's level. Referred to the gate the noise is S_vg, and the gain over 1 kOhm
* gives gm. The second copy, driven at col, gives gm + gmb.
xinj_g int_g col_g vb_g 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g col_g 0 injection
vcol_g col_g 0 {col_v}
vin_g vb_g 0 dc {vb_found} ac 1
rl_g int_g hold_g 1k noisy=0
vhold_g hold_g 0 1.51
xinj_b int_b col_b vb_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b col_b 0 injection
vvb_b vb_b 0 {vb_found}
vcol_b col_b 0 dc {col_v} ac 1
rl_b int_b hold_b 1k noisy=0
vhold_b hold_b 0 1.51

.control
save v(int_g) v(int_b)

* GAINS
ac dec 20 1 100meg
let gm_g = mag(v(int_g))/1k
let gmb_g = mag(v(int_b))/1k - gm_g
set wr_singlescale
set wr_vecnames
set numdgt = 7
wrdata ac.txt gm_g gmb_g

* GATE NOISE
delete all
noise v(int_g) vin_g dec 20 1 100meg 1
setplot previous
wrdata noise_gate.txt inoise_spectrum onoise_spectrum
.endc
.end
