# Design notes

Each failure met while designing, with its cause and the fix. Figures are from the schematic.

## Logic and co-simulation

- **d_cosim hung with the 52-bit output vector.** The first co-simulation shell drove both polarities of every control (52 outputs). ngspice with Icarus hung at the first time step whenever output bits above about bit 26 were high; a 26-bit vector with the same logic runs. We now drive only the true polarity, and each level shifter makes its complement with its own input inverter.
- **d_cosim serves one analysis a session.** After a dc sweep or an op, a later transient reports "mismatched XSPICE/co-simulator input counts: 18/0" and runs with dead logic. The whole-column benches therefore run the VB search and the transient as two ngspice sessions on the same header and netlist (scripts/column_bench.py), and the search reads the blind current and voltage from its sweep instead of running an op.
- **A wrong co-simulation path ran silently.** With $ROOT left unexpanded in an included file, Icarus found no image, the logic had no ports and the transient still finished, with every output flat. The runner now reads the project's includes in itself and fails on the "mismatched XSPICE" warning.

- **The clock set the time step of the whole-column decks.** The bench clock was an analog pulse through the logic's input bridge, whose four edge breakpoints a period held the step deck to 28.5 time points a 250 ns clock. The rig now drives clk from a d_osc source straight into d_cosim, with rising edges 1.05 ns into each period as before, and only the logic's outputs reach the analog side through their bridges and level shifters.
- **Time reversal in the Icarus shim with the digital clock.** d_cosim runs Icarus only once a step has been accepted, but when an edge that changes the logic's outputs falls inside a long step, the step is cut back to that edge. If the shorter step then fails, the next accepted point lies before the edge that Icarus has already run, and the shim prints "Error: time reversal". Two of three first runs stopped on it (at the CTIA reset edges, 6.75 and 134.75 us). A ramp source that restarts on every rising edge (vclk_edge in benches/column_rig.inc) now puts an analog time point on each edge, so no step crosses one, and no run since has printed the error.

The whole-column decks before and after, at tt, schematic with the CTIA and cds_cap extracted. Before is commit 5066509 run as `signoff sim signoff/column.toml step --corner tt --at temp=27` and `... power --corner tt`; after is `signoff sim signoff/column.toml step --corner tt` (which also runs the rows at -20 and 85 C) and `... power --corner tt`, each with -j 1 on an 8-core machine shared with other runs.

| Figure | Analog clock | Digital clock |
|---|---|---|
| step_mv | 230.896 | 230.894 |
| gain_error_pct | -0.5075 | -0.5079 |
| out_dark_v | 2.27328 | 2.27329 |
| cds_division | 0.996813 | 0.996813 |
| b_clamp_error_mv | -1.200 | -1.202 |
| step deck time points | 22,584 | 7,309 |
| step deck transient | 9.4 min | 3.1 min |
| step bench, one corner, wall | 10.1 min | 3.5 min |
| column_mw | 0.449664 | 0.449695 |
| power deck time points | 15,226 | 5,009 |
| power bench, wall | 6.6 min | 2.6 min |

With the digital clock, `signoff sim signoff/column.toml step step_headroom --corner slow_cold,fast_hot` ran eight decks (both corners at -20, 27 and 85 C) with 7,306 to 7,326 time points each and no time reversal. Their figures agree with the clean-clone CI run of fcae5e1, for example -0.719% against -0.72% at ff, 5.5 V, -20 C and -0.528% against -0.53% at ss, 4.5 V, 85 C.

## CTIA

- **Loop probe read 15 to 19 degrees optimistic** when injecting at vref, because the input pair's capacitance feeds vref straight to int. The bench now takes the return ratio from the two-port admittances seen at int and ctia_out, checked against a double injection at the pair's gate within 0.03 degrees.
- **Impact ionisation in the PMOS cascode at ss, -20 C** (1.2 uA at 2.3 V across it) cut A0 to 40 dB. The cascode's well now sits on its own source, so that current stays in the branch.
- **Mirror ratios 5% low** from devices of different finger width landing in different model bins. Mirrors now use equal fingers with nf.
- **A0 of 75 dB** with 0.28 V across the sinks. The cascode bias was raised (about 0.35 V across the sinks) and the cascodes lengthened to 2 um, at the cost of the bottom of the swing.
- **OTA noise after CDS set by the sinks' thermal noise** over the loop bandwidth, not by the pair's 1/f. The tail went to 20 uA and a 3 pF output load narrows the noise bandwidth.
- **A DC null taken in reset left about 100 pA**, which railed the output while integrating in the loop bench. The null is now iterated in the integrating state.

- **Cascodes out of saturation at fast_hot (R3-3).** Gates from passive stacks left the PMOS cascode 0.17 V across it against a Vdsat of 0.27 V. A passive replica of the NMOS sinks spread 1.7 times over the corners, so the NMOS cascode gates now come from a small amplifier that holds a replica sink's drain at 2/15 of vref, and the PMOS cascode gate from a triode stack of mirror units at the mirror's density. The replica amplifier's own offset moves the sinks' Vds one for one, so its pair is 128 um2 in weak inversion.
- **Reset loop at 59 degrees** with the 3 pF load once the cascodes were replica-biased. The load went to 5 pF, in five 1 pF MIM units (R3-9, none wider than 30 um).
- **Reset take.** The CTIA in reset must take the skim current at a row change; the row asks for twice the 10 uA at 27 C. ctia_loop sweeps a current into int in reset and reads where int has moved 0.5 V: 20.5 uA at tt, a thin margin. At ff, 5.5 V, 85 C with high resistors the reference current is 7% under typical and the take fell to 19.3 uA (make crossings), while the skim current at 85 C is still its 10 uA. In a folded cascode the take is the tail current: with int high the whole tail steers into one sink, and the output branch can sink the tail and no more. The tail went from 16 to 17 units (21.25 uA), 1.25 uA under the 22.5 uA sinks, so the cascodes stay on at full steering and the supply current does not change (the sinks set it): 21.3 uA at tt and 20.03 uA at that crossing (signoff sim crossings/crossings.toml ctia_loop --corner fast_res_high --samples 0, CTIA extracted), still thin.
- **A PMOS margin read with the wrong sign.** ngspice gives a PMOS's vds and vdsat as negative numbers, so the first headroom figure was meaningless for the PMOS devices; the deck takes their magnitudes.
- **Device probes void on the extracted CTIA.** Extraction renumbers the transistors and splits them into fingers, so the headroom deck's @m probes by schematic name found nothing. scripts/ctia_headroom.py now rebuilds the deck's device lists from each run's netlist, leaving out the reset switches, the triode stack and the layout's dummies, and fails if it cannot find them. An extracted finger may have drain and source swapped, so both margins take magnitudes.
- **Layout.** The first runs of layout/ctia.tcl had shorts and DRC errors, each mended in the script until Magic and KLayout reported no DRC error and netgen matched the schematic. Magic extracts about 41 fF more on each MIM unit than the schematic's value.
- **Cint 4% small on silicon (R4-1).** Magic's SKY130 rules put the MIM after metal5 in the plane order, so the top plate shields nothing and every cap_mim_m3_1 also extracts metal4 over metal3 (84.03 aF/um2) between its plates. On silicon the top plate lies between the two at metal4's potential, and that coupling is already part of the kit model's area capacitance. Cint's units had been shrunk to 20.98 um to absorb it, which left 3.59 pF in the kit model. scripts/mim_coupling.py now removes 84.03 aF/um2 times w l of every MIM from the coupling line between its plates, `make layout` writes the corrected netlists to build/corrected, and the configurations sign the CTIA off on that netlist through the `extracted` key. The units went back up to 21.44 um, four 932 fF units in the kit model with 21.7 fF of corrected coupling between int and ctia_out. At tt the step bench reads Cint at 3.751 pF and the step at 230.3 mV (gain error -0.70%), and ctia_loop reads 3.751 pF between int and ctia_out (signoff sim signoff/column.toml step --corner tt --at temp=27 and ctia_loop --corner tt, CTIA on its corrected extraction).

  One 20.98 um unit, drawn alone by the kit's generator (tests/cases/mim_unit.tcl) and extracted with `signoff extract`, as tests/test_mim_coupling.py does it:

  | Figure | Value |
  |---|---|
  | top-plate area, w l | 440.16 um2 |
  | top-to-bottom coupling, Magic | 39.32 fF |
  | removed, 84.03 aF/um2 times w l | 36.99 fF |
  | top-to-bottom coupling, corrected | 2.34 fF |

  The 2.34 fF left is edge coupling that Magic adds around the plate. Five sizes from 10 to 30 um in both aspect ratios, extracted the same way, fit exactly 84.03 aF/um2 on w l plus 19.9 aF/um times w and 94.3 aF/um times l. The l term is mostly the top plate's metal4 beside the bottom plate's metal4 strip. The edge term is kept. On Cint it is 9.4 fF (0.25%) of the 21.7 fF, and the straps are the other 12.3 fF.
- **The CTIA benches spent most of their time on cold operating points (R4-6).** In ngspice each op, ac, dc and tran solves its operating point afresh, and on the extracted CTIA every one falls back to gmin stepping, 5 to 10 s each. ctia_headroom solved 18 of them, four an output level to null the output there, and ctia_loop about 20. The headroom deck now carries the output through every level in one dc sweep of inull, saves each checked device's vds and vdsat along it and reads each margin between the two points around the level. ctia_loop takes its nulls from two operating points in reset and three while integrating, its idle transient starts from the last null step, and its take sweep reads int0 from its own first point. Both decks run on KLU, which solves an operating point in about 60% of Sparse's time. A dc sweep here still costs about three cold solves (its first point and the next two fall back to gmin stepping) and then about 0.1 s a point, so a sweep pays only where it replaces more than three operating points. The ac grid stays at 40 points a decade, because its 321 points add well under a second to the operating point of each ac run.
- **The headroom's top level was read short of vdd - 0.6 V.** The deck nulled the output with steps of 10 GOhm, but other paths at int make the output move only 14 to 20 mV for each 2.5 pA, so after three steps the output sat at 4.373 V for 4.4 V at tt, 4.371 V at tt and 85 C and 4.795 V for 4.9 V at fast_hot. The sweep reads each level exactly, and margin_reach_v, which holds no row, now falls to the output devices at 85 C and at fast_hot.
- **The reset take printed 40 uA, a pass, when int never moved (R4-2).** The take sweep is now benches/reset_take.inc. It stops the bench with exit code 1 when int never rises 0.5 V over 40 uA, and tests/test_reset_take.py holds it to known answers on a resistor load (20 uA on 25 kOhm, 10 uA on 50 kOhm from a null of 3 uA), a held int and an int that falls.

## CDS and follower

- **35 degrees of phase margin on the first cut**, from the right-half-plane zero of the Miller capacitor. A res_high_po in series with it (46 kOhm) moves the zero into the left half plane.
- **200 uV of chain noise** from bias noise multiplied by the follower's 1:10 mirror and the wideband noise of an output node with 0.15 pF. Long, low-gm bias devices, a filtered gate line in the amplifier, 1 pF on cds_out and 3 pF of compensation fixed it.
- **A 1 MOhm filter on the follower's current-source gates made a signal-dependent error.** The output kicked those gates through Cgd and the current recovered over 6 us. The resistor was removed; the 40/8 diode's own gate capacitance filters enough.
- **Follower gain 0.987 to 0.989** with L = 2 um. L = 4 um and a wider follower (160/4) lowered Vsg and raised the gain.
- **Offset of about 2.2 mV sigma** from a 4/4 NMOS mirror. A 4/16 mirror and a 40/8 pair fixed it, which raised B to 11 fF and needed 3 pF of compensation and 46 kOhm of Rz to keep the margin at fast_hot.
- **No model for an L = 32 um device.** The g5v0d10v5 bins stop near 20 um, so no device is longer.

- **A reference move present from the start passed a broken CDS.** With the clamp opened before the CTIA reset, a static move of the CTIA's + input still read 0.027%, because the clamp sampled it anyway. cds_reject now steps the move on the edge where the reset opens, so a clamp that opens first reads about 101%.
- **cds_reject read 2.99% at slow_cold.** The CTIA, at 0.63 of its bias current, is still settling into A, the hold capacitor and Ccds through the minimum sample switch 500 ns after the reset opens. A 1 um NMOS sample switch gave 1.8% but took the hold error at fast_hot to 0.108%, so the minimum switch is kept and the row allows 5%.
- **Reject figures were quantised to 0.03%.** Carrying a reading between ngspice runs as a string kept six digits. The bench reads the earlier run's vector through its plot name.
- **The follower's DC sweep took minutes** because each point restarted gmin stepping. An idle adc_bridge in cds_loop lets the sweep step from point to point.
- **B had 3.1 fF to the substrate** from a metal5 plate over the four top plates. The columns are joined on metal4 and only a short metal5 strap crosses between them (0.64 fF extracted).
- **Dummies on vss would have put about 5 fF on B** through the fringe of the outer top plates. The dummies are shorted onto A, and one metal3 sheet ties every bottom plate, so B faces only A.
- **Chain current was 34 uA.** The follower source went from ten units to six at the same density: 26.5 uA for the CDS amplifier and follower at tt, follower gain 0.995, chain noise 0.115 mV, phase margin at least 79 degrees.
- **A planted layout fault that LVS did not see.** Leaving out the metal4 join between the two Ccds units of one column still matched LVS; we have not traced which path keeps those top plates on B. The layout fault now stops the strap to the hold capacitor short of its top plate, which leaves the hold capacitor off A.
- **Follower gain 0.985 near the top at 4.5 V and 85 C.** The crossings found sf_gain_top at 0.9864 on ff at 4.5 V and 85 C and 0.9848 on ss with low resistors at 85 C, where the bias runs high and out = 4.2 V leaves the current source 0.3 V. Its units went from 40 to 80 um at L = 8 um: 0.9906 and 0.9902 (signoff sim cds_loop at those two crossings, schematic). The margin stays thin, and sf_gain_top_hot keeps the first crossing as a row.
- **signoff refuses the corrected cds_cap netlist.** The MIM correction (see CTIA) takes 165.8 fF from the 194.4 fF that Magic puts between A and B, and 41.5 fF from the 44.9 fF between A and vss. That leaves 110.9 fF of the 318.1 fF that Magic extracts for the cell, and signoff takes no `extracted` netlist under half of Magic's capacitance ("not an extraction of this cell"). cds_cap is therefore signed off on Magic's netlist, where Ccds reads 4.19 pF against 4.03 pF corrected (4.00 pF in the kit model) and the hold capacitor 1.045 pF against 1.003 pF. Magic's extra coupling flatters the division slightly:

  | Figure at tt | Magic's cds_cap | Corrected cds_cap |
  |---|---|---|
  | cds_hold.gain_ba | 0.99697 | 0.99684 |
  | cds_hold.hold_error_pct | 0.0491 | 0.0509 |
  | cds_hold.step_error_pct | 0.329 | 0.342 |

  The first column is `signoff sim signoff/column.toml cds_hold --corner tt --at temp=27 -j 1`. The second is the same run folder rerun by hand with ngspice after the cds_cap subcircuit in its cells.spice was replaced by build/corrected/cds_cap.spice. The CTIA is on its corrected extraction in both.
- **cds_hold took 190 s at tt for three 13 us transients.** `tran 1n 13u` limits every step to 1 ns, so each run took about 13,100 time points, three quarters of the time in device loads on stretches where nothing moves. The switch edges are breakpoints and the deck's own tolerances (reltol 1e-5, chgtol 1e-17) place the points around them, so the step limit went to 20 ns: about 280 accepted points a run. Against the 1 ns runs no reading of B moved by more than 1 uV, the last digit that a measure keeps, and the chain current by 0.3 nA, at tt and slow_cold (`signoff sim signoff/column.toml cds_hold --corner tt --samples 0 -j 1`, and `--corner slow_cold`; CTIA and cds_cap extracted). hold_error_pct at slow_cold reads 0.0432% against 0.0433%.
- **cds_reject follows its step limit.** The rejection forms in the 500 ns after the clamp opens, about 100 uV on B, well inside the default LTE tolerance on a 1.5 V node, so only the step limit resolves it. At tt the figure read 0.187% with 100 ns steps, 0.397% with 20 ns and 0.403% with 10 ns; with 250 ns steps and reltol 1e-5 it read 0.393%, but b_clamp_error_mv moved by 10 uV and the run saved only a third. A 250 ns limit with a bench source whose corners hold breakpoints every 20 ns from 4.9 to 6.5 us took 18 s against 64 s, and read 0.407% and -1.033 mV against 0.397% and -1.029 mV. No cheaper grid reproduced the figures to their last digit, so the deck keeps its 20 ns steps.

## Bias

- **The first start-up never fired.** The latch's "running" node followed vdd through junction and gate coupling, so it powered up dead on the 1 us ramp. A 200 fF MIM from running to vss, 100 fF from start to vdd and a smaller MS5 fixed it.
- **Trapezoidal ringing** left iplace 2.5% off its DC value for milliseconds at fast_hot, while every node voltage matched. The start-up bench integrates with gear.
- **Placement noise 0.10 mV at tt** on the first cut, from the 1/f of short devices. Longer series stacks and 1.5 uA per core branch brought it to 0.051 mV.
- **Too little headroom at fast_hot** from large resistor drops cut a cascode's Vds, so ib_ctia moved 2.1 %/V. Shorter branch resistors gave 0.41 %/V.
- **The step at fast_hot read +15.1%.** The constant-gm reference made the placement current 56 nA at fast_hot (32 nA at tt), so with the skim's 16.5 nA offset there the plain row's B sat at 0.29 V on the CTIA's floor and the step against it was stretched. The placement now comes from vref across a 2.73 MOhm res_high_po held by a small amplifier, with 8% of core current injected into the resistor to offset the poly's corner spread: 28.0 nA at tt, 26.3 at slow_cold, 29.8 at fast_hot. The step at fast_hot is now -0.98%.
- **A pure vref/R placement read +11.7% at fast_hot**, since the poly's -15% at res low outweighs its temperature rise. An 18% injection centred the corners but drifted -10% over temperature at tt; 8% is the compromise.

## Skim source and trim DAC

- **Bit weights off by up to 80%.** Bits drawn as single devices of W = 1 to 64 um put the 1 um bit in a narrow-width bin, so the low bits were light (DNL 0.65 LSB). Every unit is now its own stack of 1 um fingers. The kit's corner shift of Vt follows an instance's total width too, so units built with nf moved apart at slow and fast; each unit is now its own instances.
- **Trim DAC on vskim, 27 uA outside the power row (R3-1).** The DAC was built at 64 times its output and carried its full current at every code. It is now sign and magnitude on vdd: bits 0 to 5 feed a source mirror at and above code 64 and a sink mirror below it, with one extra unit so that code 64 - x gives x units, and the DAC is idle at mid code. Its reference is a 1/62.5 copy of a replica unit on vdd. The vskim current less the replica and output currents is now 70 fA at tt (skim_dc.vskim_other_na), and the skim draws 0.9 uA from vdd.
- **The skim returned 76 nA too much at ff, 5.5 V, -20 C (R3-2).** The replica's injection copies had 3.84 V across them where MN1 has 0.5 V. A small amplifier now drives the replica PMOS gates so that the copies' common drain sits at vref, as MN1's drain int does under the CTIA, and the output PMOS, an exact replica unit, then has the replica's Vsd (R3-10): within 9 mV at every corner. The step at ff, 5.5 V, -20 C reads -0.87%.
- **The replica loop settled at either of two operating points.** With pg left near vskim or pulled to ground by a fast supply ramp, the amplifier's 1 uA tail took hundreds of us to move it back, and one cut stayed at zero current. A start-up current from a small copy of the injection transistor biases the amplifier whatever pg does, and a boost pulls pg down or up while a finger of the trim reference carries less than 4/6 or more than 8/6 of that current; both fade before the replica reaches its current. Start-up is 20 to 54 us over the corners.
- **The start-up settle times follow the step control.** In both start-up decks the fast ramp's steps sit at their 500 ns limit through the start-up, so the limit sets the trajectory and a larger one moves the figure: 1 us steps read the bias start-up at 19.47 us against 20.13 us at tt. In replica_startup the VB search's idle adc_bridge also sets trtol to 1 for the whole session; with trtol back at 7 the skim current's trajectory moved by about 0.25 us and the settle time read 22.93 us against 22.46 us. Both moves exceed the 0.17 us that the 500 ns limit itself was allowed, so neither deck changed.

## Trim bench and loop bench

- **dc sweeps of the VB search took minutes** in decks without an event-driven instance: every point fell back to gmin stepping (1.4 s a point). With any XSPICE instance in the deck, ngspice steps the sweep from point to point and the search takes seconds, so benches/vb_search.inc carries an idle adc_bridge.
- **The clamp and sample switches open at DC left A and B floating** in the decks that drive column_core from the bench, which slowed every operating point. Those decks now start in the logic's reset state, with both switches closed until the first row.
- **Readings lost after a transient.** A save list lasts for the whole ngspice session, so DC readings taken after an integration lost the ammeter. One save list at the session's start now names everything the trim bench reads.
- **A failed operating point left the previous plot current**, and echo printed six digits. The trim bench destroys old plots before each analysis, prints with print, and counts a transient-op fallback as a failure.
- **B floated at half of vref in the loop bench.** With the clamp open, B's 1 TOhm anchor lost to gmin and B sat at 0.75 V. The anchors are 1 GOhm, whose pole is under 200 Hz.
- **Whole-column runs took 12 to 18 minutes** once the CTIA was extracted and the skim held its DAC units, against the plan's 5 minutes on one thread. Three causes, each measured on 20 us of the step deck at tt and two rows of the swing deck: ngspice here takes Sparse 1.3 unless a deck asks for KLU (KLU cut the run by about 20%); the logic's XSPICE instances cut trtol from 7 to 1 for the whole circuit (set xtrtol=7 keeps the analog default, 11% fewer time points, and the step at tt moved from 230.897 to 230.896 mV); and the decks without the logic stepped at 50 ns at most where their switch edges are breakpoints anyway (a 250 ns step halves the time points and moves a row's level by 33 uV). The clock's edges then set the time step of the step and power decks, about 30 points a clock, until the clock moved into the event domain (see Logic and co-simulation).

- **A dc sweep of the trim code did not step.** We tried to take the nine DC readings from one dc sweep of a code source whose bits drive the trim inputs through behavioural sources at vdig and the same 1 kOhm. The readings matched the ops within 2e-5 nA, but codes 60 to 68 after the VB search took 75 s (about 8 s a point against 2.5 s for an op), with gmin stepping restarted at most points, and 300 Newton iterations a point did not help. Even a sweep that changes nothing takes 1.5 to 2 s a point from a fresh operating point of the trim deck, against 0.09 s a point in the VB search, which climbs from the bottom of its bracket. All 128 codes would cost more than the nine ops, so the trim bench still reads one op a code.
- **The trim session runs at trtol 1.** The VB search's idle event-driven instance sets trtol to 1 for the whole session, integrations included. With `set xtrtol=7` before the integrations the nominal sample at tt read 773.613 mV against 773.543 mV and its session took 90.6 s against about 99 s (`signoff sim signoff/column.toml trim --corner tt --samples 0 -j 1`). A 9% saving does not pay for measuring the trim constants again at another tolerance, so the trim keeps trtol 1.
- **The swing deck runs at trtol 1.** The VB search's idle adc_bridge sets trtol to 1 for the whole session, and the swing's transient keeps it. At tt, 85 C, `set xtrtol=7` before the transient cut the first two rows from 1,946 time points to 1,151, but moved row levels by up to 0.31 mV (swing_low_v -0.002778 V against -0.00284 V). At trtol 1, 1 us steps moved no row by more than 0.01 mV but took more points, since a quarter of them were rejected, and trtol 2 moved the rows by up to 0.05 mV for no saving. The deck keeps trtol 1 and its 250 ns limit. Its time goes to the VB search (33 s), the transient's operating point (8 s, gmin stepping) and the switch edges, which take 60 to 90 time points each against about one a clock between them.

## Noise bench

- **Blind bolometers gave no noise.** ngspice gives a resistor whose value follows temper no noise, so the bench's blind bolometers were silent. The noise bench adds a plain resistor of their value after the VB search for its 4kT/R and takes its conductance back out with a noiseless negative copy.
- **The VB search took 8 to 10 minutes** in the noise deck, since every sweep point was a fresh operating point of the whole deck. Everything outside the front end hangs on a supply held at 0 V during the search, and the sweep step is now 10 mV.
- **Fully-on switches give NaN noise** (the kit's negative channel noise). The script takes the shortfall of the total against the finite parts and counts it positive; at tt it matches 4kT/Ron of the select switch.
- **DR1's hand formula missed MN1's body effect.** MN1's body is at vss under the bolometer, so a gate noise reaches int as v/(Rbolo (1 + gmb/gm) + 1/gm). With the body term the check reads 1.00 at every corner, against 0.58 to 0.62 without it.

- **The switch correction counted the kit's shortfall, not the switches.** The old script added back the negative channel noise of the fully-on switches as the total's shortfall, about 7.8 times 4kT/Ron, and netted any unlisted device against it (0.048 mV at tt). Each such switch now counts 4kT gds from its operating point through the transimpedance of a test current across it (0.027 mV at tt), and a total the devices do not account for stops the run.
- **The noise deck was blind to the trim DAC.** It ran at code 64, where the sign-magnitude DAC carries no current, so share_dac_mv was zero by construction while a trimmed die runs up to about 160 nA through the DAC's mirrors into int. The front end now runs at codes 0, 64 and 127, the deck declares the switches each code turns fully on, and readout_mv takes the worst code. At tt the DAC's share is 0.254 mV at code 0 against 0.001 mV at code 64, and the readout rises from 0.507 to 0.567 mV.
- **The 1 TOhm anchors lost to gmin.** B sat at 0.50 V instead of 1.0 V, b_i at 0.75 V instead of 1.5 V, and the CTIA copy's output at 1.37 V. Each anchor is now a source behind 1e15 H, a short at DC and 6e15 Ohm at 1 Hz, and the CTIA copy closes its loop at DC through one. The CTIA copy's output now carries only the OTA's offset (0.69 mV at tt), and the figures moved by under 0.1%.
- **One noise run took 15 minutes and 7.3 GB at tt** on a shared machine. The single deck held every sub-circuit, and each of its 18 analyses solved the whole circuit's operating point afresh with gmin stepping. The bench now runs eight ngspice sessions, each with one analysis on a small circuit: the VB search, the front end at each code, MN1 alone, the integrator, the output chain and the capacitances. A noisy probe resistor across each switch gives its transimpedance from the front end's one noise run, in place of an .ac run a switch, and the levels and conductances come from the devices' own operating point, since ngspice keeps no node voltage of an .ac or .noise run. A corner takes 67 to 73 s of sessions (about 85 s with signoff's own setup) and 1.0 GB at most.
- **A probe named rprobe_int lost its noise generators.** ngspice writes no _thermal or _1overf column for a resistor whose name ends in "int", so the script took its column for a stray. The probe at int is rprobe_summing.

## Trim constants

- **dark_spread missed by 25 to 61 mV after the follower change.** The six-unit follower moved the chain's pedestal, and trim/constants.toml still held the pedestal of the ten-unit one. The constants were measured again with make trim-constants.
- **The full search on integrated dark levels stopped on the clipped output.** One LSB is about 39 mV at the output, so the end codes and every code more than about 25 codes from the trimmed one clip, and a clipped level moves by a few mV with the code and with where in the row it is read. The search demanded that every reading lie between its bracket's ends, so it stopped with MonotonicityError whenever code 95 read below code 127 in the clip (readings of a row read 5 us after the sample opens, tests/test_trim_search.py). The search now takes a dark level outside 200 to 2400 mV as clipped in its direction and orders only levels inside that range.
- **No wait was given between trim_load and a reading.** After a step of most of the range the trim reference recovers for milliseconds at -20 C, against tens of microseconds for a step of 8 codes, so a reading taken soon after a load is read off the previous code's level. The procedure now waits after power-up and after every load for the worst of the three corners; make trim-settle measures the times, which the README's Trim procedure section lists. A faster reference would shorten the trim, but no row depends on it.
- **The settle deck rang under trapezoidal integration.** After power-up the current through the hold alternated by 3 nA from step to step at 2 us steps, which read as unsettled to the end of the record. The deck integrates with gear, as the start-up decks do.

## Build

- **Configurations side by side timed out.** Running signoff/column.toml and signoff/core.toml at once put 16 simulations on 8 cores, and the core's noise runs passed signoff's 30-minute limit for one run (killed at 1809 s; the first form of that change, a pattern rule on phony targets, had signed nothing off and exited 0). The configurations run one after the other again.
- **The planted cds_cap fault stopped make layout.** `make layout` now extracts the drawn cells, and the extraction refuses a layout that does not match its schematic, so the fault's build could no longer finish. The fault rebuilds only build/layout/cds_cap.gds. In a copy of the tree with the patch applied, `signoff run signoff/core.toml --only lvs` still fails cds_cap ("port a lacks 1 cap_mim_m3_1 top plate").

## Datasheet inputs

These come from skim_dc on the schematic of the bias, injection and skim cells, at code 64 before trim (`signoff sim signoff/column.toml skim_dc --corner tt`, `--corner slow_cold` and `--corner fast_hot`, each with its temperature and supply points). They are not failures; they are limits of use that the datasheet must state.

- **Pixel-to-replica resistance range.** The dark level sits near 1.1 V on B, and 1% of resistance difference between a pixel bolometer and its share of the blind ones moves the net current into int by 88 to 95 nA at 10 uA (31 nA at -20 C, where the pixel carries 3.3 uA). The swing on B is 0.4 to 2.9 V, so a pixel from 1.17% below to 0.47% above its share keeps the dark level inside the swing at every corner and temperature point (pixel_low_pct and pixel_high_pct; the widest allowance, -3.9% to +1.5%, is at -20 C). The trim's 150 nA each way covers about 1.6% of difference at 10 uA, so the bolometer array must match its blind reference to about 1%.
- **Reference sensitivity.** The placement current comes from vref, so the dark level moves with it: 0.1 V less on vref raises the dark level on B by 29 to 32 mV at slow_cold and tt and by 35 to 37 mV at fast_hot (dark_per_vref_mv, 26.9 mV at the least, slow_cold at 85 C). The trim holds only at the vref it was made at.
