Design review
=============

The murpacells driver is a 28 GHz class AB cascode stage. The plan had four
unit cells (UCs) in two segments, and the compression study of doc/design.rst
raised that to six UCs in three segments. A replica mirror biases it, and a
shunt regulator holds its cascode node. The plan for the driver, the
architecture of murpacells, was examined three times before any layout was
drawn, and the driver's figures were recomputed once outside the project.
Each finding changed the plan or added a rule to the project, and it stays
open until its test or run shows that the fix works. Section numbers in the
tables refer to the architecture of murpacells.

The primitives, the driver's schematic with its bias cell, and its sparams,
compression, efficiency, devices, two-tone, quiescent, powerup and pulse
benches exist. The driver's layout is drawn and has no extraction of its own
yet, so every figure below is from the schematic.

1 Findings of the design review
-------------------------------

The design review of the plan worked each case with small ngspice decks on the
kit's models. The decks held four UCs of npn13G2 Nx = 10 with an Nx = 1
replica, ideal 50 ohm loads and no parasitics. The seven findings are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 10 22 20 10

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Status
   * - 1
     - Q2 base current reversal
     - At rest the four Q2 bases drive 0.66 mA (tt), 0.47 mA (slow) and 0.80 mA (fast) out of the cascode node, which settles at 2.15 V (tt) and 2.31 V (fast) instead of 1.9 V. Under drive at fast the node climbs to 2.8 to 3.4 V and Q1 sees a VCE of 1.9 to 3.1 V against a BVCEO of 1.4 to 1.6 V. The output then drops 3 dB and does not recover. An rppd divider would need about 50 ohm of source resistance or about 19 mA, which breaks the iq row.
     - blocks sign-off and device ratings
     - VBE multiplier shunt regulator on the cascode node, sinking at least 3 mA, with Rb2 at most 50 ohm and its current in the budget. Project rows q1_vce_peak and vcas_shift (1.2, 1.5, 1.7).
     - quiescent bench at three corners (sign of the Q2 base current, vcas_v). devices bench at fast driven 5 dB past the 1 dB point, printing vcas_shift_mv and q1_vce_peak_v.
     - covered on the schematic. The bias cell's VBE multiplier (two npn13G2 of Nx = 10) holds vcas at 1.43 to 1.67 V over the corners and crossings and sinks the six Q2 base currents, which leave the base by 1.0 to 2.4 mA at rest; without it vcas reaches 2.69 V at fast (``murpacells.study bias`` of 2026-12-21, doc/design.rst section 8.1). Under drive at fast the Q2 bases push 6.5 mA out at the 1 dB point and 3.1 mA 5 dB past it, which the shunt sinks with vcas between 1.54 and 1.67 V over the sweep; without the shunt vcas rises to 2.84 V and the run stops (``murpacells.study drive`` of 2026-12-21). The signoff run of doc/design.rst section 7 reads q1_vce_peak at 1.058, 0.903 and 1.256 V and vcas_shift at 38.4, 45.7 and 24.8 mV at tt, slow and fast, all within the rows. Rb2 is held at or below 50 ohm at every resistor corner by the test of the unit cell's element values. The rows are held on the extracted netlist once the driver's own extraction exists.
   * - 2
     - CI time budget
     - The bare core took 0.18 to 0.30 ms per time step. A 300 ns ramp at 0.9 ps is 330,000 steps, or 83 to 98 s per run before extraction. The 43 compression runs cost 60 to 70 CPU minutes, and the 1.2 us two-tone ramps push CI past 70 minutes on 2 cores.
     - blocks CI
     - Stepped drive over the top 10 dB only, with an 11 ns dwell and a 1.8 ps step where the recomputation agrees with 0.9 ps within 0.05 dB. One compression run on the extracted driver is timed before the budget is fixed (3.3, 3.6, 10).
     - timed ``signoff sim`` of compression on the extracted driver. A CI log with the count and time of every run.
     - partly covered. The compression bench was timed on the schematic (``murpacells.study timing`` of 2026-12-21, doc/design.rst section 6): one CI run, 2 dB steps with ngspice held to 0.89 ps, takes 25 s on one thread, and 0.45 ps moves OP1dB by 0.021 dB, where 1.79 ps would move it by 0.054 dB. The efficiency bench takes 72 s and runs at the corners only. A clean clone ran ``.ci/run`` in 24 min 9 s on two cores. The extracted driver cannot be timed until its extraction is written.
   * - 3
     - Thermal lag of a ramped drive
     - Q2 moves 1.7 K per dB near compression, so a 0.1 dB/ns ramp lags 1 to 2 K rather than the planned 0.2 K. The 20 ns full two-tone window spans 2 dB of drive, and an FFT of that ramp leaks -31 dBc into the IM3 bins. A true -25 dBc then reads between -21.5 and -30.8 dBc, and p2t moves 1.8 to 2.9 dB.
     - blocks the p2t row in the full run
     - Each level is held constant for a dwell (2 tau in CI, 5 tau in the full run) and then for one window (3.3).
     - spectrum tests on synthetic stepped and ramped two-tone files with a known IM3. Stepped against ramped OP1dB at fast.
     - partly covered. The compression and two-tone benches hold each level for an 11 ns dwell (27 ns at 100 MHz) before the window. tests/test_spectrum.py holds the recomputation to synthetic stepped and ramped two-tone files with a known IM3, and tests/test_driver_benches.py holds the bench figures on a behavioural stand-in driver to it within 0.2 dB and 1 percentage point, since signoff runs the benches on the driver itself. Stepped against ramped OP1dB at fast has not been run.
   * - 4
     - Quiescent current and self-heating
     - iq came out at 48.6, 46.0 and 53.1 mA (tt, slow, fast) against 44 mA planned. Q1 heats by 21 to 25 K and the Nx = 1 replica by 10.6 K, so the core runs 11 to 22 % above its mirror ratio. The kit gives every npn13G2 a 10 % area spread, so a single replica puts an 11 % sigma on iq, about 72 mA at 3 sigma at fast.
     - degrades the iq margin, and a real part can exceed 60 mA
     - Replica of several devices, cascoded to the VCE of Q1 and placed beside the array, with the budget taken from .op. New locked row iq_mc over 40 samples (1.5, 1.7).
     - quiescent bench at the corners and crossings. iq_mc in signoff.
     - covered on the schematic. The replica is four npn13G2 of Nx = 1 cascoded to Q1's VCE. iq is 41.3 to 51.6 mA over the corners and 42.7 to 49.3 mA over the crossings (``murpacells.study bias`` of 2026-12-21), and iq_mc reads 40.81 to 53.22 mA over its 40 samples at tt (``signoff run signoff/driver.toml -D spacing=ci --out build/signoff/head-run`` of 2026-12-21, doc/design.rst section 7). The replica runs 1.3 to 2.9 K cooler than Q1.
   * - 5
     - Damping fault hidden by R-C extraction
     - In a four-cell stand-in, shorting one Rd raised mu_min from 1.0105 to 1.0202, because the extraction carries no inductance for Rd to damp. Adding only 20 pH in series with each Cb dropped the intact mu_min to 0.826. An ideal supply also shorts out the bias bypass and its damping.
     - blocks the damping fault and hides instability
     - Every bench feeds vcc and iref through a bond-wire model. A line-aware netlist adds the inductance of the feeds and of the short paths in each UC, and signoff runs it as command bench sparams_line with the binding row mu_line. The fault shorts the resistor that the study shows matters and must fail spec:mu, else spec:mu_line (1.6, 5.2).
     - sparams and sparams_line with and without the damping patch, recorded
     - partly covered. Every bench feeds vcc and iref through the bond-wire model. ``murpacells.study damping`` of 2026-12-21 shorted each damping resistor in turn on the schematic: only the segment resistors Rsa to Rsc move mu (to 0.305, 0.572 and -0.097 at tt, slow and fast), and 20 pH per Cb leaves it at 1.0168, 1.0205 and 1.0125 (doc/design.rst section 8.3). The fault damping_short shorts Rsa to Rsc, and the signoff run of doc/design.rst section 7 finds spec:mu failing on it. ``murpacells.extract.line_aware`` inserts the feed and short-path inductance, but sparams_line and mu_line are not built.
   * - 6
     - Planted faults too weak
     - At a loaded Q near 1, doubling a shunt inductor costs only 1.4 dB of S21 against about 5 dB of margin. Into a voltage-limited 50 ohm load two UCs still give 15.5 dBm (tt) and 13.8 dBm (slow) after the match, so shrinking the array from 4 UCs to 2 passes the op1db row.
     - fails named acceptance items
     - The factor of each fault comes from a sweep in the study and is stated in its patch. The load line is set by load-pull and never chosen to make a fault fail (1.7, 7.3).
     - s21 sweep against the inductor factor, op1db sweep against the UC count, then ``signoff run`` with each fault
     - covered on the schematic. The s21 sweep against the inductor factor and the op1db sweep against the UC count are in doc/design.rst sections 4 and 5. array_shrunk (six UCs to four, 11.5 dBm at slow in ``murpacells.study cells`` of 2026-12-21 with the slab model of the inductor) is caught by spec:op1db in signoff. inductor_size halves the output resonator Lout1 to Lout3 in every segment, which moves the S21 peak to 33.8 GHz and S21 to 11.4 dB at slow (``murpacells.study inductors`` of 2026-12-21 with the slab model; 9.09 dB with the earlier model, which signoff reported caught). signoff cannot judge it until spec:s21 is held on an extracted netlist, so it stands in signoff/pending with that figure.
   * - 7
     - Inner-net probes void binding figures
     - kpex names a net only from a layout label, and signoff renames nothing inside the project's own extraction. Printing a missing node is an ngspice error that voids the whole run, so op1db would be lost together with the per-HBT vce_peak figures.
     - blocks a binding row
     - Binding figures come from port nodes only, and inner-net figures sit in the devices bench. Inner nets are labelled in the top cell and named from the LVS cross-reference (3.2).
     - a test that every node named by a bench exists in the extracted netlist. ``signoff sim`` of each bench on the extracted driver.
     - partly covered. compression, efficiency and twotone print figures of port nodes only. The per-HBT VCE, vce_peak_v and the cascode shift are in the devices bench, which probes v(xdut.xK.c1) literally and which the stretch row vce_peak now reads. The node test against the extracted netlist waits for the layout.

Two further remarks needed no design change. The 0.5 dB output-match loss
holds for an inductor Q of 12 at a loaded Q near 1, and the sg13_lv gate
rating is 1.65 V in the process specification.

2 Cases of the second review
----------------------------

The second review of the plan found four cases by reading the plan,
without simulation. Each case concerns a part that is not built yet, so the
rule is adopted now and applied when that part is written. The cases and
rules are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 3 10 30 32 25

   * - No.
     - Part (plan sections)
     - Case
     - Rule adopted
     - Status
   * - 1
     - pulse bench (1.6, 3.2)
     - Every pulse terminal (rf_in, rf_out, vcc, iref, cascode node) drives both UCs of a segment equally and is a null of their antiphase mode, so an unstable odd mode is barely excited, does not show in ringdown_db, and the row passes.
     - The pulse bench injects antiphase current pulses between the bases and between the collectors of the UCs of a segment, and between segments. Ring-down is computed from the difference voltages, and at least one run has device mismatch enabled.
     - built. ``murpacells.pulse`` drives the ten pairs on the line-aware netlist and ``murpacells.rf.ringdown`` reads their ring-down, with its own tests, among them a lone tank of known decay at 28 and 60 GHz. The worst pair reads -63.05 dB at slow and -65.92 dB in the worse of the two mismatch samples at tt (``signoff sim signoff/driver.toml pulse_line --out build/signoff/pl-all`` of 2026-12-21, doc/design.rst section 8.4), so murpacells:miss:review2-1 is dropped. The planted odd-mode case does not make the cells oscillate and is listed as murpacells:miss:odd-mode-fault.
   * - 2
     - line-aware netlist (1.6, 3.2, 5.2)
     - The pulse bench runs on the R-C extraction, which lacks the feed, Q2 base to Cb and Q1 emitter inductance that closes an odd-mode loop between UCs (20 pH per Cb took mu from 1.01 to 0.83), and mu_line cannot see odd modes.
     - The pulse bench runs on the line-aware netlist at all three corners, and that ring-down figure is the binding one.
     - built. ``murpacells.extract.line_aware`` inserts the feed, emitter and Cb-path inductance from the drawn geometry, and the pulse bench runs on it at every corner and gives a figure at each (row 1), so murpacells:miss:review2-2 is dropped.
   * - 3
     - bias cell (1.5, 2, 3.2)
     - With vcc at 3.675 V and iref still at 0, the mirror gate sits at 0 V while the PMOS diode pulls its drain towards vcc, about 3.3 V gate to drain against a 1.65 V rating, and the quiescent bench only prints these voltages at 100 uA.
     - A binding project row limits the largest gate-to-terminal voltage of every sg13_lv device to 1.65 V at every corner, with iref at 0 and at 100 uA, and during vcc ramps with either pin applied first.
     - built. The turnaround mirror is sg13_hv, and the sg13_lv mirror's output is cascoded by an npn13G2 whose base is set by vcc alone. The powerup bench probes every sg13_lv device of the LVS schematic (all six terminal pairs) with iref at 100 uA, with iref swept down to 0, and over 1 us ramps of vcc and iref in either order, and prints each order's own figure. The row lv_stress_v holds it at every corner and every combination of 3.325 and 3.675 V with -40 and 85 C. All 12 runs give 0.513 to 0.565 V, the largest at fast, -40 C and 3.675 V in the vcc-first order (``signoff sim signoff/driver.toml powerup --out build/signoff/pu-main`` of 2026-12-21), so murpacells:miss:review2-3 is dropped from signoff/pending.
   * - 4
     - two-tone bench (3.3, 3.4)
     - Only the 1 GHz deck is gated. With a 5.4 ns thermal time constant (corner near 29 MHz) the ripple at 100 MHz is about ten times larger, so a driver with 10.4 dBm at 1 GHz and 9.5 dBm at 100 MHz at slow still gets SIGNOFF PASS.
     - Before each release the 100 MHz two-tone bench runs on the extracted netlist at all three corners and is held to the p2t limit of 10 dBm. A miss stands in signoff/pending, which blocks the release.
     - partly built. ``signoff/driver.toml`` names the two-tone deck by its spacing (full at 100 MHz by default, ci at 1 GHz with ``-D spacing=ci``), each deck prints its spacing, and a goal holds it to the spacing of the run. The 100 MHz run on the extracted netlist needs the driver's extraction, so the case stays listed as murpacells:miss:review2-4 in signoff/pending.

3 Review of the layout, extraction and fidelity changes
-------------------------------------------------------

A third review read the plan's changes for the layout, the extraction and
the bench fidelity before the layout was started. Its five findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 30 25

   * - No.
     - Finding
     - Fix in the plan
     - Covered by
     - Status
   * - 17
     - Faults that change the schematic break a layout of fixed segments
     - The floorplan takes the segment count and each spiral's outline from the schematic, and the four-UC driver and the driver at the inductor_size factor are held by drc and lvs (6.1).
     - signoff's faults check with array_shrunk and inductor_size, and drc and lvs of the two off-grid drivers
     - partly covered. ``make off-drivers`` draws driver_shrunk (four cells, all three Lin and Lout kept) and driver_resized (pitch 154.32 um) with the driver's generator, and both pass drc and lvs in signoff/driver.toml (doc/layout.rst section 6). Both faults now build a clean layout, but signoff can't judge them while the rows they target have no extracted netlist, so they stand in signoff/pending.
   * - 18
     - The CI budget does not close on the plan's own figures
     - A short compression sweep for the corners and the 40 op1db_mc samples, a separate efficiency bench at the corners only, the slowdown measured on the first extraction, and KLU and coupling-capacitance reduction as measured levers (3.2, 3.3, 10).
     - timed signoff runs on 2 cores, and the CI table rebuilt in doc/design.rst
     - partly built. The compression bench keeps seven levels and prints pae_1db_pct, and peak PAE comes from the efficiency bench at the corners only. Both are timed on one thread in doc/design.rst section 6. The extracted driver and the CI table wait for the driver's extraction.
   * - 19
     - emitter_open may be unable to fail lvs
     - The label-loss risk is settled on the driver's first lvs, with a 'tool:' row and the kit's run_lvs.py as the stand-in if it stands (6.3, 7.3).
     - the driver's lvs, and the second emitter_open entry while the 'tool:' row stands
     - covered. The driver's lvs matched 95 devices and its 5 ports, rf_in, rf_out and vcc among them, so the label-loss risk did not stand and no 'tool:' row or second entry is needed. emitter_open is caught by lvs (doc/layout.rst section 6).
   * - 20
     - The peak-PAE error voids binding figures
     - Peak PAE sits in its own bench at the corners, and its error withholds only pae_peak_pct (3.2).
     - a case with the maximum at the last level, in which op1db is still printed
     - covered. tests/test_driver_benches.py runs the efficiency and compression benches on a behavioural stand-in whose PAE still rises at the last level. The efficiency bench withholds pae_peak_pct and prints psat_dbm, and the compression bench prints op1db_dbm. ``signoff sim`` of the efficiency deck cut to its compression levels read the row pae_peak as not measured and kept psat_dbm and vcc_sag_mv (run of 2026-12-21).
   * - 21
     - The skin ladder cannot follow the complex slab impedance, and the one-face assumption is unchecked
     - The stated term is the complex one-face slab impedance, checked by a numpy filament solve at 0.1, 1 and 28 GHz (5.1).
     - the model's test against the closed form at six frequencies and against the filament solve
     - covered. ``python3 -m murpacells.filament --table`` (run of 2026-12-21, doc/passives.rst section 2) put the one-face R at 28 GHz 1.9 to 2.4 times over the filament solve for w = 5 and 10 um, isolated and over the shield. The model now takes the slab's depth from the solve, 1.36 times w t / (2 (w + t)) for spirals and 1.39 times for lines, and tests/test_filament.py holds both to the solve within 2 %. tests/test_passives.py holds the ngspice model to the closed form at 0.01, 0.1, 1, 10, 28 and 100 GHz and at -40, 27 and 85 C (worst 0.62 % in R and 0.02 % in L), with a figure 2.01 % off that must fail. The solve itself is held to R_dc and Grover's bar at 1 MHz.

4 Second computations of the driver on its schematic
----------------------------------------------------

The driver's reported figures were recomputed outside the project at tt on
the schematic. S21, S11, mu, OP1dB and the two-tone figures agreed, and the
first three faults below were found.

.. list-table::
   :header-rows: 1
   :widths: 3 12 30 30 25

   * - No.
     - Finding
     - Fix in the plan
     - Covered by
     - Status
   * - 22
     - PAE is booked at an on-chip node that sags during the sweep
     - The DC power of every source is taken at its own terminal, the feed settles within a level, and each bench prints the vcc sag (3.2).
     - a bookkeeping test whose node and terminal voltages differ
     - covered. The compression, efficiency and two-tone benches count v(vcc_feed), v(vcas_feed) and v(bias) with their sources' currents, and feed the chip through a 1 nH supply feed that settles in about 2 ns. tests/test_driver_benches.py checks each deck's bookkeeping against its netlist, with five bad decks that must fail, and runs a stand-in whose PAE and sag are computed by hand. tests/test_spectrum.py holds the recomputation to the terminal on a file whose chip node sags by 0.2 V.
   * - 23
     - The peak PAE is a clamp
     - The efficiency bench drives past the PAE maximum (3.2, 3.3).
     - a case with the maximum at the last level
     - covered. The efficiency bench continues the compression levels in 1 dB steps to 10.5 dBm and withholds pae_peak_pct when the highest PAE is at either end. In ``signoff run signoff/driver.toml -D spacing=ci`` of 2026-12-21 the peak lies inside the sweep at every corner (doc/design.rst section 7).
   * - 24
     - The inductor model's low-frequency inductance is ten times too large
     - The ladder is fitted to the complex internal impedance, and mu is recorded from 1 MHz (5.1).
     - the model's test at 0.01 to 100 GHz
     - covered. The ladder is fitted to R and X of the slab together, with its DC inductance held to the slab's (worst 0.63 % over 0.01 to 100 GHz at -40 to 85 C, ``python3 -m murpacells.passives --fit`` of 2026-12-21). Li (w 5 um, d 69.3 um) now reads 190.0 pH at 0.01 and 0.1 GHz, 176.2 pH of current sheet and 13.8 pH inside the trace (``murpacells.passives.inductor2`` of 2026-12-21). ``murpacells.study stability`` of 2026-12-21 gives the least mu as 1.0168, 1.0205 and 1.0125 at tt, slow and fast, the same from 1 MHz as from 0.1 GHz, where the earlier model gave 1.0197, 1.0237 and 1.0151 from 0.1 GHz (doc/design.rst section 7).
   * - 25
     - The core's wiring capacitance detunes the output resonance
     - none yet
     - spec rows on the extraction
     - open. With the extracted driver_core, op1db and p2t fail at tt and slow, and s11 at the fast -40 C, 3.325 V crossing.

5 Upkeep
--------

This document is kept current as benches and runs are added. The status of a
finding or case changes only when its test or run exists, and the new status
names that run.
