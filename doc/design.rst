Driver stage design
===================

The driver is a single-ended class AB cascode stage for 28 GHz. Six unit cells
(hbt_cell_l, a cascode of two npn13G2 with Nx = 10) sit in three segments of
two. Each segment has its own shunt inductor at its input and at its output,
which resonates the segment's capacitance. An L-C-L pi match at each side
brings the core to 50 ohm, and the core-side shunt inductor of each pi is
merged into the resonators. The output resonators carry the collector current
from vcc. The input resonators return to the base-bias line vb, which the
bias cell of section 8 drives from a replica of the Q1 devices, and the same
cell regulates the cascode node vcas. An 18 ohm rppd in series with each segment's input
gives up gain for stability, as the input network of the Ka-band reference
design does in the thesis section 3.1.1.

The circuit is drawn in ``xschem/driver.sch``. Its netlist,
``build/netlists/driver.spice``, is written by ``make driver``, and the layout
is drawn from it and held to it by lvs. Every figure below is from the
schematic with the kit's models and the project's inductor2 model, and each
names the run that made it. Runs of ``python3 -m murpacells.study`` write
their tables to ``build/study/`` and were made on this machine on the date
that each section gives.

1 Ports
-------

The ports of the driver are listed below. The testbenches feed vcc and iref
through the bond-wire model of ``xschem/bondwire.sch``, iref from a 100 uA
source with a 0 V source beside it that reads its current.

=======  =========  =====================  ===================================================
Port     Direction  Nominal                Function
=======  =========  =====================  ===================================================
rf_in    input      50 ohm, AC coupled     RF input
rf_out   output     50 ohm, AC coupled     RF output
vcc      supply     3.5 V +-5 %            collector supply and supply of the bias cell
iref     input      100 uA into the pin    bias reference current, about 0.48 V at the pin
gnd      ground     0 V                    ground and substrate
=======  =========  =====================  ===================================================

2 Elements
----------

The elements of the driver are listed below. Inductances and Q are the model's
at 28 GHz, current sheet and internal inductance together, computed by
``murpacells.passives`` with the slab model of doc/passives.rst (2026-12-21).
The capacitances (AC at 1 GHz) and the resistances (.op) of single elements on
the kit's typical models come from scratch ngspice decks that were not kept.

============================  ==============================================  =====================
Element                       Device                                          Value
============================  ==============================================  =====================
x1 to x6                      hbt_cell_l                                      six unit cells
Rsa, Rsb, Rsc                 rppd w = 11.1 um, l = 0.5 um                    18.0 ohm each
Lin1 to Lin3                  inductor2 w = 5 um, d = 60.1 um                 156.8 pH, Q 20.0
Lout1 to Lout3                inductor2 w = 10 um, d = 124.3 um               318.6 pH, Q 35.1
Li                            inductor2 w = 5 um, d = 69.3 um                 185.3 pH, Q 21.3
Ci                            cap_cmim 10.9 x 10.9 um                         180 fF
Co                            cap_cmim 8.8 x 8.8 um                           118 fF
Lo                            inductor2 w = 10 um, d = 86.5 um                207.8 pH, Q 30.5
xbb, xbv, xbc                 damped_bypass m, l, s                           on vb, vcc and vcas
xbias                         bias cell, xschem/bias.sch                      section 8
Rbb + Cbb, Rbv + Cbv          rppd 10 x (20 x 0.5 um), cap_cmim 4 x 4 units   1.0 ohm, 15.1 pF
============================  ==============================================  =====================

Every inductor2 has s = 2.1 um and one turn. The cold ends of the resonators
need a low impedance at 28 GHz. A damped_bypass shows its damping resistor
there (11 to 42 ohm, the damped_bypass bench of doc/bypass.rst), which kept
the core's input from resonating in a first scratch deck, so vb and vcc each carry a second bypass of 15.1 pF in series with
1.0 ohm beside the damped one.

3 Load-pull of the core
-----------------------

The core (six unit cells and the three segment resistors) was driven in steps
at 28 GHz from a source matched to its input, with each side resonated by an
ideal inductor and a resistive load at the collectors. The bias was the
testbench stand-in with ideal supplies. The output power at 1 dB compression
is listed below (run: ``murpacells.study loadpull`` of 2026-12-21, the same
figures as on 2026-12-20). The load-pull deck feeds vcc and the cascode node
from ideal sources at the cells and resonates the core with ideal inductors,
so neither the bench changes of section 6 nor the inductor model touch it. The core's output is
168 ohm in parallel with 160 fF at tt and 184 ohm with 169 fF at slow.

==========  =====================  =====================
Load        OP1dB at tt            OP1dB at slow
==========  =====================  =====================
30 ohm      19.2 dBm               16.4 dBm
40 ohm      19.2 dBm               17.0 dBm
48 ohm      18.9 dBm               17.0 dBm
55 ohm      18.6 dBm               no figure
65 ohm      17.9 dBm               16.4 dBm
==========  =====================  =====================

The best OP1dB at slow lies between 40 and 48 ohm, and the output pi presents
48 ohm to the collectors. At 55 ohm and slow the run stopped at its top level
(2 dBm) because the self-heating temperature of one Q1 in the kit's VBIC model
went to NaN, so that load gives no figure.

The driver reaches 1.4 dB (tt) and 1.9 dB (slow) less OP1dB than the core
into 48 ohm (section 7 against the table above). With the earlier inductor
model, which put 5.5 times R_dc into R at 28 GHz, the output network lost
1.1 dB into 50 ohm (an AC run of the output network alone, in a scratch deck
that was not kept), and the gap was 2.0 and 2.4 dB. The loss of the output
network with the slab model has not been run. The harmonic loads are the
first suspect for the rest, because the load-pull terminates every harmonic
in the resistor while the pi does not.

4 Unit-cell count
-----------------

Four unit cells were planned, and six were to be used if the margin of OP1dB
over the 13 dBm row was under 1 dB at slow. Exploratory decks (scratch decks
that were not kept, with the four cells matched to 40 and 48 ohm) gave 11.5 dBm
at slow with 9 mA for each cell and 13.9 dBm with 12 mA, so four cells miss
the 1 dB margin. With six cells at 8 mA each (stand-in current) and the match
above, the driver gives the figures below (run: ``murpacells.study cells`` of
2026-12-21 with the slab model, the CI compression bench of section 6). The
smaller counts keep the six-cell match and only drop cells.

=======  =====================  =====================  =====================
Cells    OP1dB at tt            OP1dB at slow          Gain at slow
=======  =====================  =====================  =====================
6        17.4 dBm               15.2 dBm               17.2 dB
4        14.6 dBm               11.5 dBm               14.7 dB
3        12.0 dBm               8.9 dBm                12.6 dB
2        8.3 dBm                5.3 dBm                8.0 dB
=======  =====================  =====================  =====================

Six cells leave 2.2 dB of margin at slow. The planted fault array_shrunk
drops segment c (six cells to four), which takes OP1dB at slow to 11.5 dBm,
under the row. The figures of this section were taken with the earlier
testbench stand-in for the bias (8 mA into one npn13G2 of Nx = 10 and an ideal
1.9 V cascode node), under which the core drew 43.5 mA at tt. Section 7 gives
the figures and the array_shrunk verdict with the bias cell.

5 Resonance against the size of a shunt inductor
------------------------------------------------

Each shunt inductor design was resized by a factor on its inductance, with
the diameter found from the current-sheet expression. The two resonator
designs were resized in all three segments at once, and Li and Lo alone. The
resonance is taken as the frequency of the largest S21 in a linear sweep from
10 to 60 GHz in 0.1 GHz steps, added to the sparams bench (run:
``murpacells.study inductors`` of 2026-12-21 with the slab model, which also
holds fast and the factors that the table leaves out). The table lists S21 at
28 GHz and the resonance at tt and slow.

==========  ======  ==========  ==========  ============  ============  ==========
Inductor    Factor  S21 tt      S21 slow    Peak tt       Peak slow     S11 slow
==========  ======  ==========  ==========  ============  ============  ==========
design      1       21.2 dB     17.2 dB     26.3 GHz      25.3 GHz      -19.8 dB
Lout1 to 3  0.5     13.8 dB     11.4 dB     35.8 GHz      33.8 GHz      -15.0 dB
Lout1 to 3  0.7     18.7 dB     15.6 dB     30.7 GHz      29.2 GHz      -17.3 dB
Lout1 to 3  1.4     19.8 dB     16.0 dB     23.1 GHz      22.3 GHz      -17.3 dB
Lout1 to 3  2       17.8 dB     14.5 dB     20.4 GHz      19.6 GHz      -15.9 dB
Lin1 to 3   0.5     16.3 dB     12.9 dB     28.6 GHz      27.1 GHz      -5.5 dB
Lin1 to 3   2       21.0 dB     17.6 dB     26.1 GHz      25.0 GHz      -10.4 dB
Li          0.5     19.0 dB     15.5 dB     26.6 GHz      26.2 GHz      -5.9 dB
Li          2       20.8 dB     16.5 dB     26.5 GHz      25.4 GHz      -7.2 dB
Lo          2       21.1 dB     17.5 dB     29.1 GHz      28.3 GHz      -19.4 dB
==========  ======  ==========  ==========  ============  ============  ==========

The output resonators set the band. Halving Lout1 to Lout3 (d = 69.3 um)
moves the peak to 35.8 GHz at tt and 33.8 GHz at slow and takes S21 at slow
to 11.4 dB, the lowest of every case but still above the 10 dB row. Lout at
2 moves the peak as far down and leaves 14.5 dB, and halving Lin1 to Lin3
leaves 12.9 dB. No size of Li or Lo from 0.5 to 2 takes S21 at slow under
15.5 dB, and Lo cannot be halved, because its diameter would fall under the
PCell's least diameter. Halving Li takes S11 to -5.9 dB at slow, which the
s11 row would catch.

The slab model of doc/passives.rst adds 3 to 5 % of internal inductance to
every spiral at 28 GHz (section 2), and the spirals' Q there, 7.9 to 17.9 with
the earlier model, is now 20.0 to 35.1. The design then peaks 1.7 GHz (tt) and
2.7 GHz (slow) below 28 GHz, against 0.6 and 1.7 GHz with the earlier model.
Resizing each spiral to its earlier inductance at 28 GHz (Li 66.4, Lin 57.4,
Lout 121.3 and Lo 84.1 um) moved the peak only to 26.7 GHz at tt in a trial
run of the same sweep (not kept), so the resonators were left as they are.
Re-centring the band is an open point (section 8).

The planted fault inductor_size halves Lout1 to Lout3. With the earlier
model signoff reported it caught by the s21 row on the schematic (9.09 dB at
slow). With the slab model it gives 11.4 dB at slow, so ``signoff run
signoff/driver.toml -D spacing=ci`` of 2026-12-21 reports that it cannot
catch it while spec:s21 has no extracted netlist, and the fault stands in
signoff/pending.

6 Bench method and time
-----------------------

6.1 Supplies and DC power
~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench feeds vcc and iref through the bond-wire model
of ``xschem/bondwire.sch`` (1 nH and 0.1 ohm from a 100 pF board capacitor
with 0.3 nH and 0.05 ohm). The ideal source reaches the board capacitor
through a feed inductor damped by 10 ohm. The sparams and bypass benches keep
the 1 uH feed, which leaves the decoupling in the circuit down to 16 MHz. The
stepped-drive benches (compression, efficiency, devices, two-tone) pass
``feed=1n``, because the 1 uH feed settles in about 100 ns while a level lasts
11.5 ns, and the on-chip vcc then fell from 3.491 to 3.305 V over the sweep
(design review finding 22). The 1 nH feed with the 100 pF capacitor settles
with a time constant of 2 ns (2 x 10 ohm x 100 pF), within the 11 ns dwell.

The DC power of PAE is taken at each source's own terminal: v(vcc_feed) with
the vcc source's current, and v(iref_feed) with the current of the 0 V source
beside the iref source, each with its sign. Each bench
prints ``vcc_sag_mv``, the fall of the mean on-chip vcc from its first level
to its last. In the run of section 7 it is 2.2 to 5.1 mV over the compression
levels and 5.5 to 9.7 mV over the efficiency levels, which is the rise of the
supply current through the bond wire's 0.1 ohm.

6.2 Output samples
~~~~~~~~~~~~~~~~~~

The benches measure each tone by a DFT of the output over a window of whole
periods on a grid of 20 points per period of 28 GHz. ngspice places its time
points off that grid, and ``linearize`` interpolates linearly between them,
which reads a tone up to 1.2 % low in amplitude (0.1 dB). A behavioural
stand-in driver with a hand-computed output (tests/test_driver_benches.py)
read 0.107 dB low at every level that way. The benches therefore take the
output a second time by cubic interpolation of the raw points
(``interpolate`` with ``polydegree`` 3). The stand-in's output then agrees
with the hand computation within 0.0015 dB at all 15 levels of the
efficiency bench (a run of the efficiency deck on the stand-in of
2026-12-21). The supply means are taken from the linear vectors, because
interpolation does not move a mean.

6.3 Levels
~~~~~~~~~~

The compression bench holds a reference at -16.5 dBm for 3 ns and then 2.5 dB
steps from -5.5 to 2.0 dBm, each for the full dwell. With the bias cell the
input 1 dB point lies at -0.06 dBm at tt and -4.74 dBm at fast
(``murpacells.study drive`` of 2026-12-21, section 8.1) and near 0.1 dBm at
slow (the compression runs below), so every corner has a step below and above
it. The reference starts from the operating point, where the devices already
sit near their temperature at that drive, so it needs no thermal dwell of its
own. The bench held seven levels from -7.5 dBm in 2 dB steps with an 11 ns
reference until the CI time of section 6.4 ran out. The table below lists
OP1dB for each form of the bench, all at 1.19 ps (scratch runs of the
compression deck of 2026-12-21, from a script that was not kept; the last
column's runs have the spiral model of doc/passives.rst, the others the
earlier one, which moved OP1dB at tt by 0.003 dB).

============  =====================  ======================  =======================
Corner        6 steps of 2 dB,       5 steps of 2 dB,        4 steps of 2.5 dB,
              11 ns reference        3 ns reference          3 ns reference
============  =====================  ======================  =======================
tt            19.225 dBm             19.224 dBm              19.234 dBm
slow          15.307 dBm             15.306 dBm              15.245 dBm
fast          19.384 dBm             19.405 dBm              19.370 dBm
============  =====================  ======================  =======================

The 2.5 dB steps move OP1dB by -0.066 to +0.013 dB against the 2 dB steps
with the same model (15.312 and 19.221 dBm at slow and tt), mostly
downwards, and take 0.62 times the time points of the seven-level bench. At
fast the short reference reads the reference gain 0.028 dB higher than the
full dwell, and a 6 ns reference read OP1dB 0.033 dB higher than the 11 ns one
in the same set of runs, so the shorter one is kept.

The efficiency bench holds a 3 ns reference and 2 dB steps from -5.5 to
2.5 dBm, and continues in 1 dB steps to 10.5 dBm. It prints ``pae_peak_pct``
only when the highest PAE lies between its first and last level.

The devices bench holds 2 dB steps from -7.5 to 2.5 dBm and a last
level at 3.5 dBm, which ends 4.5 dB past the 1 dB point at slow. It held 1 dB
steps over the same span until the CI time of section 6.4 ran out, and the
peak Q1 VCE and cascode shift at fast read 1.256 V and 24.8 mV with the 2 dB
steps against 1.26 V and 25.0 mV with the 1 dB steps (scratch runs of the
devices deck of 2026-12-21).

The two-tone levels run from -11 to 0 dBm, in 0.5 dB steps at 100 MHz spacing
and in 2 dB steps (to 1 dBm) in the 1 GHz run of CI. The 2 dB steps read p2t
0.031 dB higher at tt and 0.105 dB lower at fast than 1 dB steps, in 0.45 to
0.6 times the run time (scratch runs of the two-tone deck of 2026-12-21, from
a script that was not kept). With the earlier
testbench stand-ins the drive at which IMD3 reaches -25 dBc lay at -5.7 dBm
at tt, -2.1 dBm at slow and -10.7 dBm at fast, 0.3 dB above the lowest level.
It has not been read out again with the bias cell. A drive below the range
makes the bench report an error rather than a figure.

6.4 Time step
~~~~~~~~~~~~~

ngspice steps at most two thirds of the output grid (1.19 ps). The table lists
the figures with the step at the full grid, at two thirds and at half, and the
wall time of one run on one ngspice thread (scratch runs of the signoff decks
with the bias cell of 2026-12-21, from a script that was not kept, each with
the corner's models, on this 8-core machine with six to eight other runs
beside them, so the times compare only within a row group).

==========================  ======  ========  =======  ===========================
Run                         Corner  Step      Time     Figure
==========================  ======  ========  =======  ===========================
compression, 2 dB steps     tt      1.79 ps   74 s     OP1dB 19.206 dBm
compression, 2 dB steps     tt      1.19 ps   109 s    OP1dB 19.225 dBm
compression, 2 dB steps     tt      0.89 ps   136 s    OP1dB 19.215 dBm
compression, 2 dB steps     slow    1.79 ps   85 s     OP1dB 15.276 dBm
compression, 2 dB steps     slow    1.19 ps   117 s    OP1dB 15.307 dBm
compression, 2 dB steps     slow    0.89 ps   165 s    OP1dB 15.310 dBm
compression, 2 dB steps     fast    1.79 ps   134 s    OP1dB 19.497 dBm
compression, 2 dB steps     fast    1.19 ps   161 s    OP1dB 19.384 dBm
compression, 2 dB steps     fast    0.89 ps   196 s    OP1dB 19.362 dBm
efficiency                  tt      1.19 ps   274 s    peak PAE 34.00 %
efficiency                  tt      0.89 ps   290 s    peak PAE 33.85 %
two-tone, 1 GHz             tt      1.19 ps   225 s    p2t 16.069 dBm
two-tone, 1 GHz             tt      0.89 ps   268 s    p2t 16.047 dBm
==========================  ======  ========  =======  ===========================

At the full grid OP1dB reads 0.135 dB above the half step at fast, which
exceeds the 0.05 dB that the design review allows the coarser step. At two
thirds of the grid OP1dB lies within 0.022 dB of the half step at every
corner, p2t within 0.022 dB and peak PAE within 0.16 points, so the four
stepped-drive benches use 1.19 ps. Before the bias cell the benches stepped at
0.89 ps, where the quarter step had moved OP1dB by 0.028 dB and p2t by
0.009 dB (``murpacells.study timing`` of 2026-12-21 with the slab model).

The bias cell roughly doubled the cost of a time point. A profile of one
compression run at tt (``perf``, 20 s of samples of a scratch run of 2026-12-21) put 60 % of the time in
ngspice itself, mostly the VBIC devices, 11 % in the power function of the C
library, 8 % in the rppd resistor model and 7 % in the PSP model of the four
MOS devices of the bias cell. The unit tests therefore check the benches'
arithmetic on the behavioural stand-in of tests/cases/benches, since signoff
runs every bench on the driver itself, and the driver runs there took 16
minutes (``pytest --durations`` on this tree, 2026-12-21) of the 19 that the
unit tests took in a clean clone at c7e6943.

A clean clone of commit 9a3d731, which adds the driver's layout to
signoff/driver.toml, ran ``.ci/run`` in 17 min 28 s pinned to two cores
(``taskset -c 0,1``) with the rest of the machine idle: the unit tests took
2 min 56 s, the primitives' signoff about 6 minutes (drc 198 s, lvs and pex
247 s, faults 90 s) and the driver's drc 62 s, lvs 40 s, lef 2 s and faults
104 s. With a layout, signoff
measures the driver's rows on its extracted netlist, which does not exist yet,
so no driver bench runs in CI and every row stands open in signoff/pending
with its figure on the schematic. The extraction brings the benches back, at
the cost that the extracted netlist adds. A clean clone of commit e8b22b9,
with the 37 off-grid primitive cells and the driver still on its schematic,
ran in 57 min 31 s pinned to two cores while other work shared the machine.

ngspice's ``.option klu`` was measured again on the driver with its bias cell:
one compression run at tt took 63 s with it and 58 s without, with OP1dB
equal within 0.0001 dB (``signoff sim`` with ``--samples 0`` on a scratch copy
of signoff/driver.toml, pinned to one core while other work shared the
machine, 2026-12-21).

A clean clone of commit e0652fe, with the bias cell and the benches above,
ran ``.ci/run`` in 53 min 10 s pinned to two cores (``taskset -c 0,1``) with
the rest of the machine idle. The build, the unit tests (2 min 27 s) and the
primitives' signoff took 8.5 minutes, the driver's spec check 39 min 53 s and
its faults 4 min 44 s. Both configurations ended in SIGNOFF OPEN. That run
read OP1dB at 15.245 dBm at slow with the 2.5 dB steps and 18.823 dBm least
over the 40 samples.

A clean clone of commit c14cf1b, before the bias cell and with the slab
model, ran ``.ci/run`` in 56 min 11 s pinned to two cores (``taskset -c
0,1``) with the rest of the machine idle. The unit tests took 9 min 16 s, the
driver's spec check 36 min 36 s and its faults 2 min 20 s. One lever was
tried and dropped: ngspice's ``.option klu`` made one compression run at tt
more than five times slower (stopped after 4.5 minutes, against 51 s without
it, in a pair of runs through ``murpacells.study.figures_of`` on 2026-12-21,
from a script that was not kept).

The two-tone levels span 11 dB, not the 6 dB first planned, because the drive
at which IMD3 reaches -25 dBc spreads over 8.6 dB between the corners
(section 6.3).

7 Figures at the corners
------------------------

The figures of ``signoff run signoff/driver.toml -D spacing=ci --out
build/signoff/head-run`` on the schematic with the bias cell (run of
2026-12-21 at 610b08c, with the compression bench in 2 dB steps) are listed
below. Every binding row is met on the schematic at every corner and over
mismatch. The layout is drawn and has no extraction of its own yet, and with
the extracted driver_core its wiring capacitance on core_out moves the output
resonance below the band, so op1db and p2t fail at tt and slow.

==========================  ==========  ==========  ==========  ==============
Row (limit)                 tt          slow        fast        Mismatch, tt
==========================  ==========  ==========  ==========  ==============
s21 (at least 10 dB)        20.23       16.23       24.89       19.83 least
s11 (at most -10 dB)        -30.79      -19.15      -21.93
mu (at least 1.001)         1.0168      1.0206      1.0125
op1db (at least 13 dBm)     19.22       15.31       19.40       18.80 least
p2t at 1 GHz (10 dBm)       16.11       14.12       15.11
iq (at most 60 mA)          46.57       41.33       51.61       40.81 to 53.22
q1_vce_peak (1.4 V)         1.058       0.903       1.256
vcas_shift (50 mV)          38.4        45.7        24.8
lv_stress_v (1.65 V)        0.545       0.543       0.565
ringdown (-20 dB)           -66.12      -63.05      -71.31      -65.92 worst
pae_peak (stretch, 30 %)    33.86       28.59       29.85
pae_2t (stretch, 15 %)      18.23       15.03       11.58
vce_peak (stretch, 3.8 V)   6.34        4.58        8.56
==========================  ==========  ==========  ==========  ==============

The mismatch figures are over 40 samples, and over two for ringdown.
lv_stress_v is the largest over the four combinations of supply and
temperature at each corner. vcas_shift at slow lies 4.3 mV inside its row.
The efficiency bench now finishes at every corner, where it stopped near its
top level before the spiral model of doc/passives.rst was mended. Q2 still
exceeds the 3.8 V of the stretch row vce_peak at every corner. The side
figures and the 100 MHz two-tone figures further below are those of the
earlier runs with the testbench stand-ins for the bias (ideal 1.9 V cascode
node), kept for comparison.

With the earlier stand-ins the least mu
falls at 0.1 GHz, the lower end of the sweep, at every corner. The sparams
deck with its sweep started at 1 MHz gives the figures below (run:
``murpacells.study stability`` of 2026-12-21), beside those of the earlier
inductor model, whose ladder carried up to ten times the slab's internal
inductance at low frequency (design review finding 24).

===========  ==============  ==============  ==============  ==============
Corner       0.1 to 100 GHz  1 MHz to 100    Earlier model,  Earlier model,
                             GHz             from 0.1 GHz    from 1 MHz
===========  ==============  ==============  ==============  ==============
tt           1.0168          1.0168          1.0197          1.0168
slow         1.0205          1.0205          1.0237          1.0205
fast         1.0125          1.0125          1.0151          1.0125
===========  ==============  ==============  ==============  ==============

With the slab model mu is flat from 1 MHz to 0.1 GHz, and its least over the
specification's sweep is the least from 1 MHz. The earlier model read mu - 1
17 to 21 % high at 0.1 GHz. The side figures of the signoff run are listed
below. The input 1 dB point is OP1dB less the gain at the reference, plus
1 dB.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
gain at the reference       21.22 dB    17.19 dB    25.78 dB
input 1 dB point            -2.80 dBm   -1.03 dBm   -6.75 dBm
PAE at the 1 dB point       26.21 %     19.80 %     25.98 %
peak PAE at its drive       3.5 dBm     7.5 dBm     0.5 dBm
psat (largest output)       21.05 dBm   20.13 dBm   21.28 dBm
Q1 VCE peak                 1.63 V      1.46 V      1.89 V
Q2 VCE peak                 5.96 V      4.31 V      7.85 V
cascode shift               0.04 mV     0.01 mV     0.13 mV
==========================  ==========  ==========  ==========

The devices bench drives 1 dB steps to 4.5 dBm, which is 7.3 dB past the 1 dB
point at tt and 5.5 dB past it at slow. vce_peak_v is the highest
instantaneous VCE of the twelve HBTs, and each HBT's own peak is printed
beside it. Q2 exceeds the 3.8 V of the stretch row at every corner, and Q1
exceeds the 1.4 V that the project row q1_vce_peak will allow. The cascode
node is held by an ideal source through the bond wire here, so the small shift
says nothing yet about the regulator.

The 100 MHz two-tone run (``make twotone-full``, 0.5 dB steps over 11 dB,
27 ns dwell and 20 ns window, runs of 2026-12-21 with the slab model, about
15 minutes each on one thread) gives the figures below, beside the 1 GHz ones
of the table above.

========  =====================  =====================  =====================
Corner    p2t at 100 MHz         p2t at 1 GHz           pae_2t at 100 MHz
========  =====================  =====================  =====================
tt        15.13 dBm              14.83 dBm              17.2 %
slow      13.97 dBm              13.92 dBm              15.7 %
fast      15.14 dBm              14.78 dBm              15.3 %
========  =====================  =====================  =====================

At 100 MHz p2t is 0.05 to 0.36 dB higher than at 1 GHz, not lower as the
thermal ripple of finding 11 of the design review would make it on its own,
and pae_2t meets its stretch row at every corner, where the 1 GHz run misses
it at fast. This run is on the schematic only.

8 Bias cell
-----------

The bias cell (``xschem/bias.sch``, instance xbias) sets the Q1 base voltage
from a replica of the Q1 devices and holds the cascode node with a shunt
regulator. Its elements are listed below.

=============  ==============================================  ==========================================
Element        Device                                          Function
=============  ==============================================  ==========================================
Mn1, Mn2       sg13_lv_nmos 10 / 1 um, ng = 2, m = 1 and 4     iref mirror, 100 uA to 400 uA
Qk             npn13G2 Nx = 1, base at vtap                    cascode that keeps Mn2's drain under 1 V
Mp1, Mp2       sg13_hv_pmos 40 / 1 um, ng = 4, m = 2 and 13    turnaround, 400 uA to 2.6 mA into x
Qr1 to Qr4     npn13G2 Nx = 1, each with rppd 1 x 20 um        replica of the Q1 devices, 4 of 60 emitters
Qrc            npn13G2 Nx = 4, base at vcas                    replica cascode, so the replica runs at Q1's VCE
Qf1, Rf1       npn13G2 Nx = 1, rppd 1 x 34 um                  follower that closes the replica loop (vloc)
Qf2, Rf2       npn13G2 Nx = 4, rppd 1 x 11 um                  follower that drives the bias line vb
Rx, Cx         rppd 10 x 0.5 um, cap_cmim 20 x 20 um           compensation of the loop node x
Rfeed          rppd 1 x 12 um                                  standing current of the regulator
Qs1, Qs2       npn13G2 Nx = 10 each                            shunt of the regulator
R1a, R1b, R2   rppd 1 x 11 um, 1 x 10.1 um, rhigh 1 x 4 um     divider of the VBE multiplier, tap vtap
=============  ==============================================  ==========================================

The replica loop forces the collector current of Qr1 to Qr4 to equal the
current of Mp2, so the core runs at 60 / 4 times that current at the same
base voltage. Qrc puts the replica's collector at vcas less one VBE, as Q2 does
for Q1, and each replica base has its own resistor, scaled to carry the drop
of the unit cell's Rs at a tenth of its current. The four replica devices cut
the area mismatch of one npn13G2 (10 %) by two, and they sit beside the array
in the layout.

The regulator is a VBE multiplier of two Nx = 10 devices, fed from vcc
through Rfeed. It sinks the reversed base current of the six Q2 devices and
holds vcas near 1.5 V. R2 is rhigh, whose resistance falls with heat where
rppd's barely moves, so the multiplier's ratio rises with temperature. vcas
then moves less than 30 mV from -40 C to 85 C at either process (the slow and
fast rows and crossings of section 8.1), where an all-rppd divider would drift
with 1.7 times a VBE, about -3 mV/K. vcas is kept that low because the Q1 collectors rise almost to vcas
when the Q2 devices cut off under drive: with an ideal cascode source the
devices bench read a Q1 peak of 1.22, 1.39, 1.56 and 1.89 V at fast for vcas
at 1.5, 1.6, 1.7 and 1.9 V (scratch ``signoff sim`` runs of the devices deck
with the earlier testbench stand-ins, 2026-12-21), against the 1.4 V of the
q1_vce_peak row. A first divider (R1a of 7 um) put vcas at 1.41 V at tt and
left Q1 at 0.56 V of VCE at rest, and Q1 then saturated hard near the top
drive levels: 2 of 40 compression samples at tt ran past 13 and 25 minutes
where the others took 3, and the efficiency run at fast stopped on 'timestep
too small' at a Q1 device. R1a of 11 um raises vcas by 0.12 V. The slow
sample then took 169 s, and the devices deck at fast read a Q1 peak of 1.26 V
(1.20 V with R1a of 9 um); these are scratch reruns of the signoff decks of
2026-12-21. The efficiency run at fast still stopped near its top level.

No sg13_lv device sits between vcc and a node that can fall. Mn1 carries iref
at about 0.48 V, and Mn2's drain stays below vtap less one VBE with or without
current, because Qk's base is the regulator's tap, which is set by vcc alone.
The turnaround, which carries the voltage down from vcc, is sg13_hv.

8.1 Operating point and self-heating
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiescent figures at the corners and at the crossings that the ranges
allow are listed below (run: ``murpacells.study bias`` of 2026-12-21, the
quiescent deck with the device currents and temperatures added). ib2 is the
sum of the six Q2 base currents, negative where it leaves the base. The
temperatures are each device's rise over ambient from the kit's self-heating
model.

===============  =======  =======  =======  =======  =======  =======  =======
Case             iq       vcas     ib2      ic(Q1)   dT Q1    dT Q2    dT Qr1
===============  =======  =======  =======  =======  =======  =======  =======
tt               46.6 mA  1.527 V  -1.86    6.78     6.8 K    27.9 K   4.8 K
slow             41.3 mA  1.463 V  -1.53    5.98     5.8 K    23.2 K   4.5 K
fast             51.6 mA  1.636 V  -1.92    7.57     8.3 K    32.3 K   5.4 K
slow, -40 C      42.7 mA  1.449 V  -1.04    6.32     5.0 K    25.4 K   3.6 K
fast, 85 C       49.3 mA  1.615 V  -1.36    7.29     8.8 K    26.3 K   6.1 K
ss HBT, bcs RC   44.5 mA  1.666 V  -1.21    6.51     7.7 K    25.4 K   5.7 K
ff HBT, wcs RC   49.0 mA  1.434 V  -2.44    7.09     6.3 K    30.2 K   4.2 K
===============  =======  =======  =======  =======  =======  =======  =======

Currents other than iq are in mA. The crossings are slow transistors and
passives at -40 C and 3.325 V, fast ones at 85 C and 3.325 V, and each kind of
transistor against the other kind of passives at 27 C and 3.5 V. The Q2 base
current leaves the base at every case, by 1.0 to 2.4 mA, so the regulator
sinks it. With Qs1 and Qs2 taken out at fast, the same run puts vcas at
2.69 V, the Q2 base current at -0.04 mA and iq at 74.4 mA, with Q1 30 K above
ambient: a passive feed cannot hold the node. The replica runs 1.3 to 2.9 K
cooler than Q1, because an Nx = 1 device has 0.8 times the thermal resistance
per emitter of an Nx = 10 one, so the core runs a few percent above the
replica ratio, and most at fast.

Under drive the Q2 base current still leaves the bases at every level. The
table below lists it with the current of the regulator's shunt (the collector
currents of Qs1 and Qs2) and vcas at the reference level, at the input 1 dB
point and 5 dB past it (run: ``murpacells.study drive`` of 2026-12-21, the
devices deck with the window means of these currents added). The two points
are interpolated between the levels.

==========  ======================  ========  ========  ==========  ========
Corner      Point                   Input     ib2       Shunt       vcas
==========  ======================  ========  ========  ==========  ========
tt          reference               -16.5     -1.91     2.40        1.527 V
tt          1 dB point              -0.06     -1.72     2.31        1.489 V
fast        reference               -16.5     -2.53     3.09        1.642 V
fast        1 dB point              -4.74     -6.53     6.99        1.651 V
fast        5 dB past it            0.26      -3.09     3.89        1.571 V
==========  ======================  ========  ========  ==========  ========

Inputs are in dBm and currents in mA. At tt the point 5 dB past the 1 dB point
lies beyond the bench's last level (3.5 dBm), so the study reports it as an
error. At fast the regulator sinks 3.1 mA of reversed Q2 base current 5 dB
past the 1 dB point, and 7.0 mA at the 1 dB point, with vcas between 1.54 and
1.67 V over the whole sweep. With Qs1 and Qs2 taken out at fast, vcas sits at
2.733 V at the reference level and rises to 2.840 V at -5.5 dBm, where the
gain has already fallen 8.3 dB, and the run stops on 'timestep too small' at
a Q2 device at -3.5 dBm. The study records only that error, so these figures
come from a rerun of its deck in its own folder.

8.2 Simulator options
~~~~~~~~~~~~~~~~~~~~~

The replica loop's node x has a gain of thousands and no conductance of its
own. With ngspice's defaults one mismatch sample (seed 14 at tt) found no
operating point, 5 of 40 compression samples at tt stopped on 'timestep too
small' at a Q1 device near the top levels, and the pulse bench stopped within
its first slot. ``signoff/driver.toml`` therefore sets ``rshunt=1e9`` (1 Gohm
from every node to ground) and ``vntol=1e-5`` (10 uV) for every bench. The
compression deck at tt gave 18.587 dBm with both and 18.580 dBm with rshunt
alone, in the same 3 minutes (scratch runs of the signoff deck, 2026-12-21).
The bias cell makes every transient slower. One compression run at tt on one
thread took 120 s with both options, 135 s without them, and 70 s with the
earlier testbench stand-ins (scratch reruns of the signoff deck of
2026-12-21 at c7e6943 and at 40a7221, with a CI run on two other cores).

8.3 Damping resistors
~~~~~~~~~~~~~~~~~~~~~

mu with each damping resistor replaced in turn by a metal short (1 mohm),
and with 20 pH in series with each Cb, is listed below (run:
``murpacells.study damping`` of 2026-12-21, the sparams deck with the bond-wire
supply model). A resistor of the unit cell is shorted in all six cells.

=========================  ==========  ==========  ==========
Case                       tt          slow        fast
=========================  ==========  ==========  ==========
design                     1.0168      1.0205      1.0125
Rsa to Rsc shorted         0.3050      0.5724      -0.0972
Rd shorted                 1.0168      1.0205      1.0125
Rb2 shorted                1.0168      1.0205      1.0125
Rs shorted                 1.0168      1.0205      no figure
Rbb or Rbv shorted         1.0168      1.0205      1.0125
xbb, xbv or xbc R shorted  1.0168      1.0205      1.0125
Rx shorted                 1.0168      1.0205      1.0125
20 pH per Cb               1.0168      1.0205      1.0125
=========================  ==========  ==========  ==========

Every intact case has its least mu at 0.1 GHz, the lower end of the sweep.
Only the segment resistors carry the stability of the two-port: without them
the least mu falls to 27.5 GHz (tt and fast) and 40.7 GHz (slow), under 1 at
every corner. The planted fault damping_short therefore shorts Rsa to Rsc.
The Rs case at fast stopped with an ngspice error. The 20 pH case does not
move mu here, where the review's four-cell stand-in fell from 1.01 to 0.83,
and Rd shorted leaves it as it is. On this two-port, Rd's work shows only
through the pulse bench, which gives no figure yet (section 8.4).

8.4 Odd-mode pulse bench
~~~~~~~~~~~~~~~~~~~~~~~~

The pulse bench (``xschem/tb/pulse_line.sch`` run by ``murpacells.pulse``)
builds the line-aware form of the netlist that signoff gives it
(``murpacells.extract.line_aware``) and drives one antiphase current pulse
(1 mA, 10 ps) per pair in its own 3 ns slot: between the Q1 bases and between
the collectors of the two unit cells of each segment, and between the inputs
and the outputs of adjacent segments. ``murpacells.rf.ringdown`` takes the
worst ratio of the late to the first peak of each difference voltage. The
inserted elements are listed below, each derived from the drawn geometry in
``murpacells/extract.py``.

=========================  ======================================  ==================
Path                       Element                                 Value
=========================  ======================================  ==================
segment node to a UC       topmetal2_line 23 um x 2.4 um, in, out  12.4 pH
core node to a segment     topmetal2_line 76 um x 2.4 um, in, out  58.6 pH
Q1 emitter to ground       L with R                                1.17 pH, 87 mohm
Cb to the Q2 base          L with R                                0.91 pH, 237 mohm
=========================  ======================================  ==================

The figures at each corner and in the two mismatch samples at tt are listed
below (run: ``signoff sim signoff/driver.toml pulse_line --out
build/signoff/pl-all`` of 2026-12-21). Each is 20 log10 of the late peak over
the first peak of the pair's difference voltage, and every first peak lies
between 6.7 and 7.1 mV, above the 1 mV floor.

=================  ========  ========  ========  ==================
Pair               tt        slow      fast      Mismatch, tt
=================  ========  ========  ========  ==================
bases, segment a   -66.1     -63.1     -71.3     -66.1 to -67.2
bases, b and c     -66.1     -63.1     -71.3     -65.9 to -67.1
collectors         -87.1     -91.9     -83.1     -86.9 to -88.0
segment outputs    -126.6    -132.8    -120.2    -125.3 to -131.6
segment inputs     -169.0    -177.1    -153.1    -167.0 to -171.3
ringdown_db        -66.12    -63.05    -71.31    -66.04 and -65.92
=================  ========  ========  ========  ==================

Figures are in dB against the -20 dB of the rows. The bases of a segment ring
down slowest, and the late peak of every pair is a small remainder of the
pulse rather than a growing mode.

The transient of this bench first stopped on 'timestep too small' within its
first slot whenever the bias cell was in place. The cause was the spiral model
of ``murpacells.passives``, which held the absent TopMetal1 path of a one-turn
spiral at 1 nOhm (doc/passives.rst, section 1). The driver's eight spirals
are all one-turn, and Newton could not settle the currents of their 1e-21 H
ladder inductors. The circuit failed without any pulse, so neither the pulses
nor the bias loop were at fault. With the path at 1 mOhm the bench runs with
ngspice's default tolerances, and the compression deck at tt moved by
0.003 dB (scratch runs of 2026-12-21 with and without the change). The
failure without pulses was found in scratch runs of the pulse deck of the same
day.

The bench steps at most 0.5 ps with the trapezoidal rule. tests/test_pulse.py
runs the bench on a lone parallel RLC tank with a 1 ns decay at 28 and
60 GHz, and each reads within 1 dB of the tank's exact response to the
bench's pulse. At 1 ps the 60 GHz tank read 1.35 dB short of its decay (a
run of that test case with the 1 ps step, 2026-12-21), an
error that hides decay rather than growth. Any damping of the rule (xmu under
0.5) shows as a tank that decays far faster than by hand, which a further
case of the test holds. One run of the bench took 1 to 3 minutes on one
thread in the runs of this section.

The planted odd-mode case (tests/faults/q2_damping_removed.patch) replaces
Rb2 and Rd of every unit cell by metal, so that each Q2 base sits on Cb
alone. It does not make the unit cells oscillate. The table below lists the
worst ring-down at tt for it and for the stronger cases that were tried in
search of one that would (scratch runs of the pulse deck of 2026-12-21 on the
netlist of the tt run above, each with the named change in every unit cell).

==============================================  ============
Case                                            ringdown_db
==============================================  ============
design                                          -66.12
Rb2 and Rd shorted (the planted case)           -65.97
Rd shorted                                      -66.10
Rb2 and Rd shorted, Lcb 45 pH                   -65.97
Rb2 and Rd shorted, Lcb 200 pH                  -65.96
Cb taken out                                    -65.67
50 pH at each Q1 emitter                        -66.46
Rs shorted                                      -125.63
==============================================  ============

The slowest remainder is the RC tail of Rs and Cs at the Q1 bases, which
taking Rs out removes. The odd modes are damped by the unit cells' loads and
bases, so the ringdown row cannot fail on the planted case, and the case is
listed as murpacells:miss:odd-mode-fault.

8.5 Power-up stress
~~~~~~~~~~~~~~~~~~~

The powerup bench (``xschem/tb/powerup.sch``) probes both sg13_lv devices of
the bias cell, Mn1 and Mn2, on all six terminal pairs. It takes the operating
point with iref at 100 uA, sweeps iref down to 0, and then runs two
transients: vcc ramped over 1 us and held 1 us before iref is ramped over
1 us, and the reverse order, each held 1.5 us at the end. The transients use
Gear integration with a 2 ns step, because the stress is quasi-static over
microsecond ramps. A lone operating point at iref = 0 found no solution at
fast, 85 C and 3.675 V, where the loop nodes of the bias cell are held only by
leakage, so the bench sweeps iref instead. The figures at every corner and
combination of supply and temperature are listed below (run: ``signoff sim
signoff/driver.toml powerup --out build/signoff/pu-main`` of 2026-12-21).

========  ================  ============  ==========  ==========
Corner    Condition         lv_stress_v   vcc first   iref first
========  ================  ============  ==========  ==========
tt        -40 C, 3.325 V    0.5385        0.5385      0.4812
tt        -40 C, 3.675 V    0.5448        0.5448      0.4812
tt        85 C, 3.325 V     0.5132        0.5131      0.4803
tt        85 C, 3.675 V     0.5270        0.5269      0.4803
slow      -40 C, 3.325 V    0.5371        0.5371      0.5268
slow      -40 C, 3.675 V    0.5431        0.5431      0.5268
slow      85 C, 3.325 V     0.5271        0.5270      0.5271
slow      85 C, 3.675 V     0.5307        0.5306      0.5271
fast      -40 C, 3.325 V    0.5583        0.5583      0.4374
fast      -40 C, 3.675 V    0.5653        0.5653      0.4374
fast      85 C, 3.325 V     0.5359        0.5358      0.4358
fast      85 C, 3.675 V     0.5508        0.5507      0.4358
========  ================  ============  ==========  ==========

Voltages are in V against the 1.65 V of the row. The largest stress is Mn2's
drain, which the vcc-first order lifts a few mV above its operating point when
iref comes on (9 mV at fast, -40 C, in scratch runs of the deck of 2026-12-21
with a lone operating point at iref = 0 in place of the sweep). With iref first Mn1 carries the largest
pair, at the mirror's gate voltage. At the end of both transients vcas lies
within 39 uV of its operating point at every condition in the same scratch
runs. A check at fast,
-40 C and 3.675 V (scratch runs of the deck of 2026-12-21, from a script that
was not kept) gave the same figure within 3 uV with a 1 ns step and with
tolerances ten times tighter, and 4.2 mV more with 0.5 us ramps and 3.2 mV
less with 2 us ramps, which is the drain rise itself.

9 Open points
-------------

- The clean clone's ``.ci/run`` took 53 min 10 s on two cores of this machine
  with the driver on its schematic (section 6.4), 45 minutes of it in the
  driver's signoff. With the layout the benches wait for the extracted
  netlist, which will bring that time back with the extraction's slowdown, so
  CI time stays the limit on further benches.
- vcas_shift at slow lies 4.3 mV inside its 50 mV row.
- The planted odd-mode case does not make the unit cells oscillate, so the
  ringdown row has no fault that it catches (section 8.4).
- pae_2t misses its stretch row at fast in the 1 GHz run (11.6 % at
  IMD3 = -25 dBc against 15 %, section 7). The 100 MHz run has not been
  repeated with the bias cell.
- The band peaks 1.7 GHz (tt) and 2.7 GHz (slow) below 28 GHz with the slab
  model, and the resonators have not been re-centred for it.
- The 100 MHz two-tone run has been made on the schematic only.
- The layout is drawn and has no extraction of its own yet, and with the
  extracted driver_core its wiring capacitance on core_out moves the output
  resonance below the band, so op1db and p2t fail at tt and slow.
- The driver loses 1.4 to 1.9 dB of OP1dB against the core's load-pull. The
  output network's share with the slab model has not been run.
