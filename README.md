# Bolometer column readout macro, SKY130

This is the readout of one column of an uncooled microbolometer imager, on SKY130 thick-oxide devices (g5v0d10v5) at 5 V. Sixteen pixel bolometers are read one row at a time through a row-shared NMOS injection transistor. A PMOS skimming source, mirrored 1:16 from a replica of sixteen blind bolometers, returns the dark current, and a 7-bit trim DAC takes out the column's mismatch. A CTIA integrates the rest on Cint = 3.75 pF for Tint = 58 us, so 15 nA gives 232 mV. A single-capacitor CDS removes the CTIA's reset level and offset, and a PMOS source follower drives the output pin into 5 pF. Logic on the 1.8 V supply re-times the tester's row and phase signals, decodes the row with break-before-make, keeps the phase order safe and holds the trim word. A production trim procedure sets the trim code for each die. Every figure assumes vref at 1.5 V and VB set at the die's temperature for 160 uA in the sixteen blind bolometers (10 uA a pixel), but never more than 1.0 V across them. Over the corners this puts VB between 1.23 V (ff, 85 C) and 2.18 V (ss, -20 C). The tester sets VB again, and trims again, at each die temperature.

```
 bolo[15:0]   blind (16 in parallel)                       vskim
     |             |                                          |
  sel[15:0]    replica: 16 selects, 16 x MN1, PMOS diode ---> skim + trim DAC
     |                                                        |
    col ---- MN1 (gate vb) ------------------------------ int ---+--- Cint, reset ---+
                                      bias: placement ---->  |                       |
                                                             +-(-) CTIA OTA ------ ctia_out
                                                         vref-(+)                    |
                                                                                   sample
                                                                                     |
                                    out <-- PMOS SF <-- CDS amp <-- B --- Ccds --- A --- Chold (1 pF)
                                                                    |
                                                                  clamp -- vref
 clk, rst_n, row[3:0], row_en, ph_reset, ph_clamp, ph_sample, trim[6:0], trim_load
     --> column_ctrl (1.8 V, rtl/) --> level shifters (5 V) --> switches and trim DAC
```

## Results

Every figure below comes from the clean-clone CI run of commit c41880a (.ci/run, `signoff run signoff/column.toml`, SIGNOFF OPEN with every failure on signoff/pending), at the corners tt (27 C, 5.0 V), slow_cold (ss, -20 C, 4.5 V, res and cap high) and fast_hot (ff, 85 C, 5.5 V, res and cap low). The CTIA is simulated from its drawn layout on an extraction corrected for the metal4 over metal3 that Magic counts across MIM top plates, the CDS capacitor from Magic's own extraction of its layout (both capacitance only), and every other cell from its schematic with estimated wire loads. The trim rows are 30 fixed-seed mismatch samples at tt.

| row | limit | result | worst at | source |
|---|---|---|---|---|
| readout noise (estimate from .noise, 1/f integrated from 1 Hz, worst of trim codes 0, 64, 127) | at most 1.0 mV rms | 0.386 to 0.849 mV | fast_hot, code 0 | schematic, CTIA and cds_cap extracted |
| readout noise, stretch (estimate from .noise, 1/f integrated from 1 Hz, worst of trim codes 0, 64, 127) | at most 0.7 mV rms | 0.849 mV, missed | fast_hot | schematic, CTIA and cds_cap extracted |
| 15 nA step at typical | 225.04 to 238.96 mV | 230.32 mV | tt | schematic, CTIA and cds_cap extracted |
| 15 nA step against 15 nA x 58 us / Cint of the corner | within 6% | -0.73% to -0.69% | slow_cold | schematic, CTIA and cds_cap extracted |
| linear swing, 4.5 V and -20 C | at least 2.2 V | 2.965 to 3.061 V | slow_cold | schematic, CTIA and cds_cap extracted |
| trimmed dark level, 30 samples | within 30 mV | -17.3 to +21.3 mV | tt | schematic, CTIA and cds_cap extracted |
| trimmed dark level, stretch | within 20 mV | one sample outside, missed | tt | schematic, CTIA and cds_cap extracted |
| trim range below and above mid code at 10 uA | at least 150 nA each | 159.5 and 157.1 nA | fast_hot | schematic |
| CTIA phase margin, integrating and in reset | at least 60 degrees | 77.0 and 65.1 degrees | fast_hot | extracted |
| CDS amplifier phase margin | at least 60 degrees | 78.9 degrees | fast_hot | schematic, cds_cap extracted |
| bias start-up, settled to 1% of the live DC state | at most 100 us | 23.3 us | slow_cold | schematic, CTIA loads extracted |
| column power at typical, vdd and vdig | at most 0.6 mW | 0.450 mW | tt | schematic, CTIA and cds_cap extracted |

The column power is 0.25, 0.45 and 0.85 mW at slow_cold, tt and fast_hot. The untrimmed dark level, from an integration at code 64 in each sample, spans -142 to +108 mV.

The project's own rows, all met in that run, include: the CTIA's open-loop gain (85.8 dB at worst), its least Vds - Vdsat over every OTA device (0.120 V at fast_hot and 4.5 V, 0.131 V at 85 C on slow devices), its cascode bias loop (94.7 degrees), its supply current (53.8 uA) and the current it takes in reset (21.3 uA at tt and 22.0 uA at 85 C on slow devices with high resistors, against 20; at ff, 5.5 V, 27 C with high resistors it is 15.6 uA, a case still open); the noise bench's Rs check (res_4ktr_ratio 1.000) and its anchored nodes (2.05 mV at worst); the skim's offset at code 64 (-6.3 to -1.5 nA), its output Vsd against the replica's (-8.8 to -2.7 mV), the replica loop (85.5 degrees at worst) and its start-up (53.9 us at slow_cold, 23.8 us at worst over 30 samples); the step at ff, 5.5 V, -20 C (-0.94%), at ss, 4.5 V, 85 C (-0.70%) and at ss, 4.5 V, 27 C (-0.60%); the linear swing at 4.5 V and 85 C (2.71 V); the CDS against a 30 mV move of the CTIA's reference at the reset's opening (0.07 to 2.74%), the clamp pedestal (-1.16 mV at worst), the CDS division (0.9963 at worst) and the hold error (0.055%); the placement amplifier (79.5 degrees), the bias start-up over 30 samples (20.4 us at worst), the follower gain with the pin at 4.2 V on ff at 4.5 V and 85 C (0.9906) and the CDS chain's current (26.6 uA).

The drawn core (`signoff run signoff/core.toml` in the same CI run) passes DRC in KLayout and Magic, matches LVS, and meets its rows extracted: CTIA phase margins 77.0 and 65.1 degrees at worst, readout noise 0.386 to 0.849 mV. Cint is four 21.44 um MIM units sized from the kit model; scripts/mim_coupling.py (run by `make layout`) removes 84.03 aF/um2 times each MIM's area from Magic's plate-to-plate coupling, and the corrected netlist gives 3.751 pF between int and ctia_out at tt. cds_cap is signed off on Magic's own netlist, because signoff takes no corrected netlist under half of Magic's capacitance (pending as a tool item). The layouts are in doc/ctia_layout.png and doc/cds_cap_layout.png. doc/crossings.md holds each block's shortest bench at the crossings (`make crossings`, outside CI), from runs before this change of Cint.

The noise bench runs as separate single-analysis ngspice sessions (scripts/noise_bench.py): about 70 s and 1.0 GB of peak memory a corner at tt, against 14 min 49 s and 7.26 GB for the single deck it replaced. The whole-column decks take the logic's clock in the event domain, 9.2 time points a clock against 28.5, so a step run takes 3.5 min at tt against 10 min (doc/design_notes.md).

The latest clean-clone CI run, of 1f36426 (`bash .ci/run` with an empty HOME on an idle 8-core machine), took 33 min 21 s of wall time and 14,771 core-seconds of user and sys time, and gave SIGNOFF OPEN for the column (51 of 59, every failure pending) and SIGNOFF PASS for the core. A run of 618d322, whose benches cost the same, took 29 min 18 s and 13,022 core-seconds, so the run-to-run spread on this machine is about 12%. Both are over the aim of 12,000 core-seconds, and the later one over 30 minutes, so ci_time stays on signoff/pending with the attempts. The trim samples, the swing and the whole-column decks now carry most of it. signoff/pending also lists what is not built yet (the Python model, the logic's bench, reset test and flow, their faults and the trim drift run).

## Trim procedure

The tester trims each die at the temperature it will run at, once VB is set for that temperature. The procedure is trim_die in scripts/trim_search.py. After power-up it waits 6 ms, then runs a binary search over the 7-bit code on DC readings of the net current into int, with the target current taken from the dark target through the chain's gain and pedestal in trim/constants.toml. Each code is loaded with trim_load and read 4 ms later. The search ends on the nearer of the two codes that bracket the target, and one integration at that code confirms the dark level.

A reading is valid once the net current into int stays within half an LSB of its DC value at the loaded code. The waits cover the times below, from `make trim-settle` (signoff sim trim/measure.toml trim_settle at the three corners, CTIA and cds_cap extracted, the other cells schematic). Loads across mid code by 8 codes settle in 25 to 60 us, but a step of most of the range waits for the trim reference to recover, which is slowest at -20 C.

| corner | LSB | after a load, 8 codes | after a load, worst (code) | after power-up, 1 us ramp |
|---|---|---|---|---|
| tt | 2.51 nA | 29.4 us | 204 us (0 to 127) | 0.90 ms |
| slow_cold | 0.90 nA | 59.7 us | 2.53 ms (0 to 127) | 4.49 ms |
| fast_hot | 2.49 nA | 40.4 us | 176 us (127 to 63) | 0.26 ms |

The full search on integrated dark levels (search_die_dark_level) runs on transistors in `make trim-constants`, which measures the gain and pedestal, and in `make trim-integrated`, which compares it with the DC search. It reads out against vref, and the output clips near -250 mV and 3.24 V, where the level moves by a few mV with the code. The search therefore takes a dark level outside 200 to 2400 mV as clipped in its direction and compares only levels inside that range. In `make trim-integrated` (tt, CTIA and cds_cap extracted) it ended on the DC search's code on the nominal sample (64) and on mismatch samples 1 and 2 (65).

## Use

The whole column at typical, with a PNG of its three rows (doc/column_rows.png):

    make plot

The tests:

    make test

`make layout` builds the drawn cells' GDS into build/layout. `make signoff` runs `signoff run` on every configuration in signoff/, `make crossings` runs each block's shortest bench at the crossings and writes doc/crossings.md, `make trim-constants` measures the trim procedure's gain and pedestal once on transistors and rewrites trim/constants.toml, `make trim-integrated` runs the full search on integrated dark levels against the DC search, and `make trim-settle` measures the waits after a trim load and after power-up. None of the last four runs in CI.

The project needs these tools: `signoff`, the sign-off tool, which judges the rows of signoff/column.toml against the locked limits; ngspice 45 with d_cosim and Icarus Verilog's libvvp; Icarus Verilog; Magic, netgen and KLayout for the drawn cells; Python 3 with numpy, pytest and matplotlib; the SKY130 kit under $PDK_ROOT. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block; column.spice is the parent (column_core, and column with the logic) |
| rtl/ | column_ctrl.sv and its d_cosim shell |
| benches/ | ngspice decks, the bench bolometers and the shared VB search |
| scripts/ | the measurements, the trim procedure and the whole-column runner |
| trim/ | the measured trim constants and the configuration that measures them |
| signoff/ | the sign-off configurations (column.toml, core.toml for the drawn core), their locked limits and the pending list |
| layout/ | Magic Tcl scripts of the drawn cells |
| crossings/ | the extra corners that `make crossings` uses |
| tests/faults/ | the planted faults, each a patch that a [[fault]] applies to a copy |
| doc/ | design review table, design notes, plots |
