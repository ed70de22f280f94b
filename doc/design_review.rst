Design review
=============

The column plan was reviewed before design by readers who had only the specification and the plan, and
who worked concrete cases through it. A second reading of the plan added two more cases (R2-1, R2-2).
This table keeps each case that held, its fix and what covers it now. "Later" marks a test that comes
with a part not built yet; those parts are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 30 32

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR1
     - At fast_hot Rbolo is 38 kOhm, so MN1's gate noise reaches int seven times stronger than at 27 C;
       a 200 um2 MN1 alone gives 1.2 to 2.1 mV.
     - breaks readout_noise
     - MN1 is 6000 um2 (W=600, L=10), the replica copies it sixteen times, Rs is 200 kOhm, VREF is 1.5 V.
     - The noise bench at every corner prints each group's share and mn1_share_ratio_body, MN1's share
       at 1 kHz over S_vg/(Rbolo (1 + gmb/gm) + 1/gm)^2 by hand (project row mn1_noise_check, 0.8 to
       1.2). The plan's formula without the body term reads about 0.6 and is printed as well.
   * - DR2
     - With B floating, the sample switch opens onto 40 to 150 fF: 0.17 to 0.35 mV of kT/C, a -10 mV
       pedestal and up to 2.4% of signal-dependent gain.
     - breaks readout_noise and gain
     - A 1 pF MIM hold capacitor from A to ground in cds_cap.
     - The noise bench prints both kT/C terms and the capacitances used. cds_hold moves A by 1 V, opens
       the sample switch and prints hold_error_pct (project row cds_hold_error, at most 0.1%).
   * - DR3
     - The dark target sits far below the CDS zero, so the chain's gain error shifts every sample by 8 to
       19 mV, and stopping on the lower bracketing code adds up to one LSB.
     - breaks dark_spread
     - The DC target current comes from the chain's gain and pedestal measured once on transistors
       (trim/constants.toml, written by scripts/trim_constants.py). The search ends on the nearer code.
     - tests/test_trim_search.py: synthetic DAC with a 2% gain error and a 10 mV pedestal, codes rising
       and falling, final error within half a step. The trim bench prints the DC-predicted and
       integrated dark levels of the nominal sample.
   * - DR4
     - A replica without select switches makes the skim exceed the pixel current by I*Ron/Rbolo, 130 nA
       at tt and 300 nA at fast_hot, beyond the DAC.
     - breaks step_corners
     - Sixteen always-on copies of the select switch in the replica path; select Ron about 174 Ohm.
     - benches/skim_dc.sp: injection, skim at code 64 and bias at DC, prints the net current into int
       and its offset from the placement current, at every corner.
   * - DR5
     - A code trimmed at 27 C does not hold at 85 C or -20 C, and the quarter-range placement at -20 C
       would need more than the DAC spans.
     - product claim
     - The placement current comes from the bias block; the DAC only takes out mismatch; the tester
       trims again at each die temperature, with VB.
     - Later: a recorded run that trims each sample at 27 C and reads it at -20 C and 85 C, with the
       same code and after a new trim.
   * - DR6
     - In reset with the sample switch open the CTIA output sees about 0.1 pF and crosses near 40 MHz,
       where a folding pole leaves far under 60 degrees.
     - breaks the stability rows
     - A fixed 3 pF load at the CTIA output; the loop is measured in both states.
     - ctia_loop prints pm_reset_deg (sample switch open) and pm_integrate_deg (A, hold and Ccds in
       series with B) at every corner.
   * - DR7
     - At 85 C, 10 uA puts col at 0.38 V and VB near 1.25 V. A search on the pixel branch with every
       select off finds no crossing.
     - breaks whole-column benches at fast_hot
     - VB spans 1.0 to 2.6 V in the search. The search runs on the blind branch, which is always
       connected, and exits 1 when it finds no crossing or ends on its bracket edge.
     - benches/vb_search.inc in every bench that needs VB; tests/test_vb_search.py runs it on a known
       answer and with the target outside the bracket, which must fail.
   * - DR8
     - gm*Rbolo cannot exceed about 9.5 at 85 C, so only about 87% of a current added beside the
       bolometer reaches int; dividing by V(col)/Rpar reads -13%.
     - breaks step_corners
     - The step bench measures the current change at the pixel pin and scales the output step to 15 nA
       of it.
     - The step bench prints ipix_step_na and step_scale.
   * - DR9
     - An input pair with its well at vdd puts 38 to 40 fF on B, and the CDS division then costs 1.1 to
       1.4%.
     - breaks step_typical
     - The CDS amplifier's pair sits in its own well tied to its tail (about 14 fF on B in all).
     - The step bench prints cds_division (project row, at least 0.995); cds_hold prints gain_ba.
   * - DR10
     - MN1 puts 5 to 9 pF on col beside the 2 pF line; at -20 C with 300 kOhm, col must settle between
       the select and the clamp.
     - risk to margin
     - The row timing gives 4.5 us; ctia_loop and the step bench carry MN1's real capacitance.
     - The step bench prints col_error_mv (col at the clamp against its value at the end of the row).
   * - R2-1
     - At 4.5 V, 27 C, ss and high resistors, a 100 kOhm bolometer puts col at 1.0 V, Rs drops 2.23 V
       and a diode-connected replica PMOS leaves 0.02 V across the replica injection devices. No row
       simulated that point.
     - breaks the column at one supply and temperature
     - The replica PMOS diode closes through an NMOS source follower, so the replica drain sits one Vgs
       above the PMOS gate.
     - Project row step_replica_headroom: the whole column's step at slow_cold with temp = 27 C.
   * - R2-2
     - A settle time taken against the last value of the same transient passes a reference that never
       started, since a dead output is flat at once.
     - ships a reference that can stay off
     - settle_us is taken against the live current of a separate DC solution at the same corner, which
       must lie in a stated absolute band; a ramp that never enters the 1% window fails.
     - benches/startup.sp with scripts/settle.py; tests/test_settle.py covers a dead ramp, a ramp that
       leaves the window again and the worst of two ramps in both orders.

Review of the first landing (R3)
--------------------------------

The first whole column was read cell by cell, run at the crossings of the specification's ranges
and its logic run against the plan's timing. R3-11 to R3-15 concern the logic and come with its own
bench and flow.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 30 32

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R3-1
     - The trim DAC, its reference, its bit currents and the replica follower's sink draw about 27 uA
       from vskim, outside the power row; counted, the column is near 0.70 mW.
     - breaks column_power
     - The DAC is sign and magnitude on vdd, idle at code 64, with its reference a 1/62.5 copy of a
       replica unit; only the replica units and the skim output stay on vskim. The follower's current
       source went from ten units to six.
     - Project row vskim_other (skim_dc.vskim_other_na, at most 1 nA; 7e-8 nA at tt) and the locked
       column_power, 0.449 mW at tt counting the DAC (signoff sim signoff/column.toml power --corner
       tt, CTIA and CDS capacitor extracted). column_power_corners prints it at every corner.
   * - R3-2
     - At ff, 5.5 V, -20 C with low resistors the replica's injection copies have 3.84 V across them
       against MN1's 0.5 V, and the 15 nA step reads -99%.
     - column dead inside the range
     - A small amplifier drives the replica PMOS gates so that the copies' common drain is held at
       vref, as the CTIA holds MN1's drain.
     - Project rows step_fast_cold (ff, 5.5 V, -20 C: -0.87% with signoff sim ... step --corner
       fast_hot, schematic) and skim_offset_fast_cold, skim_offset_fast_low, skim_offset_slow_hot,
       skim_offset_slow_warm; the crossings in doc/crossings.md.
   * - R3-3
     - At fast_hot the CTIA's PMOS cascode has 0.17 V against a Vdsat of 0.27 V and the output floor
       rises to 0.69 V.
     - gain and swing at fast_hot
     - The NMOS cascode gates come from a small amplifier that holds a replica sink's drain at 2/15 of
       vref, the PMOS cascode gate from a triode stack of mirror units at the mirror's density.
     - Project rows ctia_open_loop_gain (ctia_loop.a0_db, at least 80 dB), ctia_supply_current,
       ctia_reset_take and linear_swing_hot. The four ctia_headroom rows (Vds - Vdsat at least 0.1 V
       over every OTA device, in reset and at three output levels, at the corners and at 4.5 V, -20 C
       and 85 C) run on the extracted CTIA: scripts/ctia_headroom.py rebuilds the deck's device lists
       from each run's netlist (tests/test_ctia_headroom.py).
   * - R3-4
     - The bias reference is 3.17, 5.00 and 8.59 uA at slow_cold, tt and fast_hot, and cds_hold,
       cds_loop and startup biased from ideal sources or small diodes.
     - margins and power at the corners
     - The blocks are sized for the spread, which stays. cds_hold, cds_loop, cds_reject, startup and
       placement_loop take their bias from the bias cell, and startup and placement_loop load it with
       the real CTIA, CDS amplifier and follower (benches/bias_loads.inc).
     - column_power_corners prints the power at every corner; every block row runs at the three corners.
   * - R3-5
     - The placement amplifier and the replica loop have no stability bench, and the replica loop no
       start-up bench.
     - stability not shown
     - benches/placement_loop.sp takes the 2-port Y between the amplifier output and the pass
       device's source, T = -y12 y21/(y11 y22). benches/replica_loop.sp takes the return ratio from the replica
       loop's closed-loop follower transfer, T = H/(1 - H), benches/replica_startup.sp ramps the supplies in 1 us and 1 ms against the
       loop's live DC state.
     - Project rows placement_phase_margin and replica_loop_margin (at least 60 degrees; the replica
       loop 85.5 to 86.4 degrees at the three corners, schematic), replica_startup (at most 100 us;
       20 to 54 us), and bias_startup_mismatch and replica_startup_mismatch over 30 samples at tt.
   * - R3-6
     - A clamp that opens before the CTIA reset, or a B that does not float, would pass every row.
     - the technique not shown
     - benches/cds_reject.sp moves the CTIA's + input by -30 and +30 mV at the reset's opening while
       the clamp holds vref, and prints the held output's change over the move.
     - Project rows cds_reject (at most 5%), cds_reject_mismatch (10 samples) and cds_clamp_pedestal.
   * - R3-7
     - noise.py added the switches' negative noise back as a shortfall, 7.8 times 4kT/Ron, and netted
       unlisted noise against it.
     - noise overstated, method wrong
     - Each fully-on switch counts 4kT gds from its operating point through the transimpedance of a
       test current across it; every noise column must belong to a device, and a total that the
       devices do not account for stops the run.
     - tests/test_noise.py: one switch with a known answer, the same answer whatever the kit's
       shortfall, and missing or garbled conductances and transfers, which fail.
   * - R3-8
     - Six mutations passed the measurement tests.
     - tests too loose
     - Known answers for each.
     - tests/test_noise.py (body term, OTA filter, unlisted noise), tests/test_swing.py (window's own
       full scale, widest span before most points), tests/test_trim_bench.py (dark error's sign,
       untrimmed level integrated at mid code).
   * - R3-9
     - XCL is one 38.6 um MIM, beyond the generator's 30 um.
     - layout
     - XCL is five 1 pF units of 22.2 um, drawn in layout/ctia.tcl.
     - core.toml's DRC and LVS of the drawn CTIA.
   * - R3-10
     - At slow_cold the replica diode has 61 mV of margin and the output and replica drains differ by
       0.15 to 0.24 V.
     - dark level over corners
     - With R3-2: the output PMOS is an exact replica unit whose drain, int, sits at vref like the
       replica's.
     - Project rows skim_vsd_match (within 50 mV; -9 to -3 mV at the three corners) and
       replica_diode_margin (at least 0.15 V; 1.30 V or more), schematic.

Review of the drawn core (R4)
-----------------------------

The drawn CTIA and CDS capacitor were read as layout and extracted, one MIM unit was extracted alone, the
noise deck was run in parts, CI's runs were timed from their logs, and the CTIA was run at a crossing at
27 C. Five cases (R4-2, R4-7, R4-8, R4-9, R4-11) are open: the reset take at 27 C, the start-up copy's
share of the replica, the CTIA's layout repairs and the follower's row at ss, 4.5 V, 85 C come in the
step after the logic, model and datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 30 32

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R4-1
     - Magic counts metal4 over metal3 (84.03 aF/um2) across each MIM top plate, which the kit model
       already holds: 39.3 fF on one 20.98 um unit. Cint's units had been shrunk to absorb it, so the
       real Cint was about 3.59 pF and the step at tt about 241 mV.
     - breaks step_typical on silicon
     - scripts/mim_coupling.py removes 84.03 aF/um2 times each MIM's w l from its plate-to-plate
       coupling, and `make layout` writes the corrected netlists to build/corrected. Cint is four
       21.44 um units from the kit model, 3.751 pF with 21.7 fF of strap and edge coupling at tt. The
       CTIA is signed off on the corrected netlist through the `extracted` key; the step bench's Cint
       copy takes its strap term from the run's netlist. cds_cap stays on Magic's netlist, because
       signoff takes no netlist under half of Magic's capacitance (pending, as a tool item).
     - step_typical and step_corners on the corrected extraction; tests/test_mim_coupling.py (one unit
       drawn alone: 39.32 fF less 36.99 fF leaves 2.34 fF); tests/test_drawn_capacitors.py (corrected
       plate coupling under 1% of every drawn MIM); tests/test_column_bench.py (the Cint copy).
   * - R4-2
     - ff, 5.5 V, 27 C, high resistors: the CTIA takes 15.6 uA in reset against its 20 uA row, and the
       take sweep printed 40 uA when int never moved.
     - row missed
     - Open for the take itself. The sweep (benches/reset_take.inc) now stops the bench when int never
       rises 0.5 V.
     - tests/test_reset_take.py for the sweep; the take is open.
   * - R4-3
     - The noise deck ran at code 64, where the DAC is idle, and res_4ktr_ratio held no row.
     - noise row blind to a block
     - benches/noise_front.sp runs at codes 0, 64 and 127 and declares the switches each code turns
       fully on; scripts/noise.py prints share_dac_mv per code and readout_mv at the worst code (code 0
       at every corner).
     - readout_noise at the worst code; project row rs_noise_check (res_4ktr_ratio, 0.9 to 1.1);
       tests/test_noise.py (worst code in every order, a declared switch without its probe fails).
   * - R4-4
     - The 1 TOhm anchors lost to gmin: B at 0.50 V, b_i at 0.75 V, the integrator copy's output at
       1.37 V.
     - noise at the wrong bias
     - Each anchor is a source behind 1e15 H, which holds at DC and is open at the analysis
       frequencies; the CTIA copy is closed at DC the same way.
     - Project row noise_anchor_error (at most 5 mV): the CTIA copy's output sits off vref by the
       OTA's offset, 0.35 to 2.05 mV, every other anchored node within microvolts.
   * - R4-5
     - One noise run took 6 to 26 minutes and 6 to 7 GB, 18 cold solves of one operating point.
     - CI lost a run; CI over its time
     - scripts/noise_bench.py runs the noise decks as separate single-analysis ngspice sessions (VB
       search, front end at each code, MN1, integrator, output chain, capacitances) and prints each
       session's time and peak memory.
     - tests/test_noise_bench.py; the noise bench's own figures, about 70 s and 1.0 GB a corner
       against 14 min 49 s and 7.26 GB for the old deck at tt.
   * - R4-6
     - CI took 46 to 76 minutes and 17,300 core-seconds; the whole-column decks took 28.5 time points
       a clock.
     - CI over its time
     - The bench's clock is a d_osc digital source wired straight to the logic, with an analog time
       point on each rising edge: 9.2 time points a clock against 28.5, the step at tt 230.896 to
       230.894 mV. The VB search sweeps 1.1 to 2.3 V. The noise deck runs as single-analysis sessions
       (R4-5); the CTIA benches solve fewer cold operating points; cds_hold steps at 20 ns; trimdac's
       sweep steps from code to code. The trim's DC readings from one code sweep were slower than the
       nine ops and are not used.
     - Open: the clean-clone CI of c41880a took 35 min 33 s and 16,139 core-seconds (ci_time on
       signoff/pending, attempt 2 of 3). tests/test_column_rig.py, tests/test_vb_search.py,
       tests/test_reset_take.py; doc/design_notes.md records each change's figures before and after.
   * - R4-7
     - The start-up copy takes 78 nA from the replica's column, so the skim is 4.9 nA short at 10 uA.
     - dark level drifts
     - Open.
     - Open.
   * - R4-8
     - The CTIA's tail is drawn in unequal fingers, the sinks and mirror ABAB, the cascode-bias
       amplifier's pairs without dummies.
     - layout
     - Open.
     - Open.
   * - R4-9
     - ctia_out's metal5 strap runs over the cascode bias capacitors; tap rings strapped on one side;
       reset pins inside the cell; no fill blockage.
     - layout
     - Open.
     - Open.
   * - R4-10
     - doc/crossings.md labelled rows run with the CTIA extracted "on the schematic"; the README called
       20.03 uA the least reset take; cell comments gave 12.5 uA branches and "about 1.1 times".
     - figures mislabelled
     - scripts/crossings.py drops signoff sim's "on the schematic" from each row and writes the run's
       own note of its schematic cells in each section; the README and the comments follow the
       devices (11.875 uA branches, 1.03 times).
     - tests/test_crossings.py (a row is labelled from its run's note; a run without the note fails).
   * - R4-11
     - ss, 4.5 V, 85 C: the follower's gain with the pin at 4.2 V is 0.99015 with no row there.
     - thin margin, no row
     - Open.
     - Open.
   * - R4-12
     - Neither the pixel-to-replica resistance range that keeps the dark level in the swing nor the
       dark level's move with vref was stated.
     - datasheet inputs
     - skim_dc prints pixel_low_pct and pixel_high_pct, the resistance differences that take B from
       its dark level to 2.9 V and 0.4 V, and dark_per_vref_mv.
     - doc/design_notes.md, Datasheet inputs: -1.17% to +0.47% at every corner and temperature point,
       and 27 to 37 mV per 0.1 V of vref (signoff sim skim_dc at the three corners, schematic).
   * - R4-13
     - Integrated search stopped on out-of-order clipped levels (codes 95, 127).
     - trim procedure
     - Levels outside 200 to 2400 mV count as clipped; reads wait 4 ms after trim_load, 6 ms after
       power-up.
     - tests/test_trim_search.py, make trim-integrated, make trim-settle.
   * - R4-14
     - The README stated neither how VB is set nor the noise estimate's lower band edge.
     - datasheet inputs
     - The README states both.
     - README, first section and results table.

Crossings
---------

`make crossings` runs each block's shortest bench at eight crossings of process, supply, temperature
and passives; doc/crossings.md holds every figure with its command. Two cases missed there:

* The follower's gain with the pin at 4.2 V was 0.986 on ff at 4.5 V and 85 C and 0.985 on ss with
  low resistors at 85 C. The current source's units were widened from 40 to 80 um (0.9906 and 0.9902
  after, signoff sim cds_loop at both crossings, schematic), and the project row sf_gain_top_hot holds
  the first crossing in CI.
* At ff, 5.5 V, 85 C with high resistors the CTIA took 19.3 uA in reset before int ran away,
  against the 20 uA that ctia_reset_take asks at tt, while the skim current at 85 C is still 10 uA.
  The take is the tail current; the tail went from 16 to 17 units (21.25 uA, still under the 22.5 uA
  sinks). After it: 20.03 uA there (signoff sim crossings/crossings.toml ctia_loop --corner
  fast_res_high --samples 0, CTIA extracted) and 21.30 uA at tt (signoff sim ctia_loop --corner tt,
  extracted). No row of signoff/column.toml reaches ff with high resistors; the project row
  ctia_reset_take_hot holds the take at slow_cold at 85 C, the hot corner with high resistors that
  the configuration reaches.

The step, the skim offset, the linear swing, the loops and the start-up met their rows at every
crossing. After the tail change the CTIA's loop and headroom benches were run again at every crossing
(their sections of doc/crossings.md name that run); the other benches' sections are from the run
before it, with the 16-unit tail. At the cold crossings the take is 12 to 13 uA with high resistors,
against a skim current of about 3.3 uA at -20 C. Rows that the configuration holds only at tt (step_typical, chain_current,
ctia_supply_current, ctia_reset_take) print against limits that do not apply at a crossing.
