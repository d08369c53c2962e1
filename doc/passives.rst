Passive models: inductor2 and TopMetal2 lines
=============================================

The kit has no SPICE model for its inductor2 spiral, so the driver's
resonators and matches are simulated with the project's own lumped model.
``murpacells/passives.py`` computes it from the drawn geometry and the kit's
layer stack, and writes ``build/models/passives.lib``, which signoff loads
through ``spice.include``. The library holds two subcircuits, listed below.

=================================================  ==========================================
Subcircuit                                         Use
=================================================  ==========================================
``inductor2 LA LB SUB w= s= d= nr_r=``             the kit's spiral, as LVS and signoff name it
``topmetal2_line A B SUB l= w=``                   a straight TopMetal2 segment
=================================================  ==========================================

Every element value is a ``.param`` expression of the geometry, so any size
simulates without regenerating the library. A test evaluates the Python
functions and the SPICE expressions at three spirals and two lines and holds
them to each other within 1 %.

1 Model
-------

Each model is a pi network. The series branch is an inductor and a resistor
ladder, and each end has half the oxide capacitance of the trace to the
substrate, in series with a substrate resistance.

- L of a spiral follows the current-sheet expression for an octagon (S. S.
  Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee, Simple Accurate
  Expressions for Planar Spiral Inductances, 1999), with d_in = d and
  d_out = d + 2 nr w + 2 (nr - 1) s. The drawn PCell's TopMetal2 extent
  agrees with d_out.
- L of a line is the partial self-inductance of a rectangular bar (F. W.
  Grover, Inductance Calculations).
- R is the sheet resistance times the squares of the trace centre line, plus
  the TopVia2 arrays of a spiral of more than one turn. The sheet resistance
  and thickness are read from the kit's ITF stack (TopMetal2 11 mOhm per
  square and 3 um, TopMetal1 18 mOhm and 2 um). A one-turn spiral has no
  TopMetal1 path or TopVia2 array, and both are held at 1 mOhm in the model
  and in its subcircuit, which adds 2 mOhm at DC. At 1 nOhm the subcircuit's
  TopMetal1 ladder carried inductors of about 1e-21 H, whose currents ngspice's
  Newton iteration could not settle, and the pulse bench of the driver stopped
  on 'timestep too small'. The compression deck at tt moved by 0.003 dB with
  the change (scratch runs of 2026-12-21).
- The trace's internal impedance is that of a slab of depth a with the field
  on one face, Z = R_dc (ka) coth(ka), with k = (1 + j)/delta. Its real part
  is R(f), and its imaginary part over omega is the internal inductance,
  mu0 a^2 l / (3 w t) at DC. The depth comes from the filament solve of
  section 2. It is 1.36 times w t / (2 (w + t)) for a spiral and 1.39 times
  for a line.
- The internal impedance is realised as R_dc in series with five parallel R-L
  sections, fitted once to both R and X of x coth x. The sum of the
  sections' inductances is held to the DC internal inductance. Against the
  closed form the worst error is 0.63 % in R or X over 1e-4 to 150 times the
  frequency f_a at which delta equals a. That span holds 0.01 to 100 GHz at
  -40 to 85 C for every width from 2 to 30 um on both metals.
- The current-sheet inductance of a spiral is its external inductance, in
  series with the ladder. A line's bar formula is a partial inductance at
  uniform current, which already holds the DC internal part, so the series
  inductor of a line is the bar inductance less mu0 a^2 l / (3 w t).
- Every ladder resistor carries the metal's TC1 (3800 ppm/K for TopMetal2,
  3700 ppm/K for TopMetal1, from the process specification, section 2.13
  Resistances, Line Width Deltas, Temperature Coefficients). The ladder's
  inductors do not, and f_a then moves with R exactly as the closed form
  does, so the fit holds at every corner temperature.
- The shunt capacitance is the parallel-plate capacitance of the trace area
  over the oxides that the ITF lists below the metal. The substrate
  resistance is the spreading resistance of a disc of half the trace area
  into 50 ohm cm (RSBLK, process specification section 2.13).

A geometry below the PCell's minimum d (the kit's inductor_minD), w below
2 um, s below 2.1 um or nr_r that is not a whole number of at least 1 is
refused with a message, as is a missing or garbled ITF. The layout
generator's narrower ranges are given in section 4.

2 Internal impedance
--------------------

The one-face slab assumes that the return current lies on one side of the
trace. The driver's spirals have no shield under them, and the lines lie
7.7 um over their Metal1 to Metal3 shield, so the form was checked against a
second computation that assumes neither. ``murpacells/filament.py`` divides
the cross-section of a TopMetal2 trace 100 um long into filaments, graded
from delta / 24 at the faces to 0.5 um inside. It fills the partial
inductance matrix from Grover's formula for parallel filaments (at the exact
geometric mean distance for near pairs, and 0.2235 (a + b) for a filament's
self term) and solves for one voltage drop across every filament. Over the
shield, the three plates (30 um wide, at their ITF heights) carry the return
current. R(f) is the power in the trace's filaments, and L_int(f) is the
inductance above that of the same trace with no resistance. Halving the
face filaments moved R at 28 GHz by 0.004 % and L_int by 1.1 % (a
convergence run of the solve on 2026-12-21, from a script that was not
kept).

The table below was printed by ``python3 -m murpacells.filament --table`` (run
of 2026-12-21) for the driver's two spiral widths. Lint is per mm, and each
ratio is the one-face slab over the solve.

====  ========  =====  ======  ======  ======  ======  ======  ======
w um  Return    f GHz  R/Rdc   R/Rdc   Lint    Lint    R       Lint
                       solve   face    solve   face    ratio   ratio
====  ========  =====  ======  ======  ======  ======  ======  ======
5     isolated  DC     1.000   1.000   51.78   251.33  1.000   4.854
5     isolated  0.1    1.000   1.001   51.78   251.25  1.001   4.853
5     isolated  1.0    1.008   1.099   51.55   244.26  1.090   4.739
5     isolated  28.0   2.305   5.490   25.10   68.66   2.382   2.736
5     shield    DC     1.000   1.000   54.24   251.33  1.000   4.634
5     shield    0.1    1.000   1.001   54.24   251.25  1.001   4.633
5     shield    1.0    1.008   1.099   53.97   244.26  1.090   4.526
5     shield    28.0   2.357   5.490   25.95   68.66   2.329   2.646
10    isolated  DC     1.000   1.000   45.78   125.66  1.000   2.745
10    isolated  0.1    1.000   1.001   45.76   125.63  1.001   2.745
10    isolated  1.0    1.032   1.099   44.40   122.13  1.064   2.751
10    isolated  28.0   2.862   5.490   16.26   34.33   1.918   2.111
10    shield    DC     1.000   1.000   47.37   125.66  1.000   2.653
10    shield    0.1    1.000   1.001   47.36   125.63  1.001   2.653
10    shield    1.0    1.032   1.099   46.06   122.13  1.065   2.651
10    shield    28.0   2.949   5.490   16.96   34.33   1.862   2.024
====  ========  =====  ======  ======  ======  ======  ======  ======

The one-face slab overstates R at 28 GHz 1.9 to 2.4 times and the internal
inductance 2.0 to 4.9 times, for either return. The form is therefore
replaced, for spirals and lines alike. The same command fits the slab's
depth a to the solve's R at 28 GHz, and compares the fitted slab with the
solve at the lower frequencies. a_p = w t / (2 (w + t)) is the depth of a
current spread over the whole perimeter. Each ratio is the fitted slab over
the solve.

====  ========  =====  =====  =====  ======  ======  ======  ======  ======
w um  Return    a um   a/t    a/a_p  R 0.1G  Lint    R 1G    Lint    Lint
                                             0.1G            1G      DC
====  ========  =====  =====  =====  ======  ======  ======  ======  ======
5     isolated  1.283  0.428  1.369  1.000   0.888   0.996   0.891   0.888
5     shield    1.308  0.436  1.395  1.000   0.881   0.995   0.885   0.881
10    isolated  1.561  0.520  1.353  1.000   0.743   0.976   0.764   0.743
10    shield    1.606  0.535  1.392  1.000   0.761   0.977   0.780   0.761
====  ========  =====  =====  =====  ======  ======  ======  ======  ======

The fitted depth is 1.35 to 1.40 times a_p at both widths. The model takes
1.36 a_p for a spiral (isolated) and 1.39 a_p for a line (over the shield),
and ``tests/test_filament.py`` holds both to the solve within 2 %. With these
depths R lies within 0.7 % of the solve at 28 GHz and within 2.4 % at 1 GHz.
The internal inductance is 9 to 18 % high at 28 GHz and 12 to 25 % low at
1 GHz and at DC, which is under 1 % of the total L of the driver's spirals
(``murpacells.filament.trace_figures`` with the model's depths, called from
a Python prompt on 2026-12-21). TopMetal1,
which only the underpasses of multi-turn spirals use, takes the same share
of its own a_p without a solve of its own.

3 Figures
---------

The table below was printed by ``python3 -m murpacells.passives --table`` (run
of 2026-12-21) at s = 2.1 um and 27 C. L is the total inductance at 28 GHz,
external and internal. Q is omega L / R at 28 GHz, and Q1 is the Q seen at LA
with LB and SUB grounded, which includes the shunt path. Sizes below the
minimum d are left out.

=====  =====  =====  ======  ======  ======  =======  =====  =====
Turns  w um   d um   d_out   L pH    R_dc    R 28G    Q      Q1
=====  =====  =====  ======  ======  ======  =======  =====  =====
1      3      40     46.0    108.7   0.735   1.282    14.92  14.64
1      3      60     66.0    174.3   0.978   1.706    17.98  17.23
1      3      90     96.0    280.6   1.342   2.341    21.09  19.16
1      3      130    136.0   432.3   1.828   3.189    23.85  19.72
1      5      40     50.0    97.8    0.455   1.043    16.49  16.07
1      5      60     70.0    156.5   0.601   1.377    20.00  18.86
1      5      90     100.0   252.1   0.820   1.878    23.62  20.78
1      5      130    140.0   389.4   1.112   2.546    26.91  20.95
1      8      60     76.0    141.9   0.389   1.059    23.58  21.72
1      8      90     106.0   228.0   0.526   1.431    28.03  23.51
1      8      130    146.0   352.3   0.708   1.927    32.17  22.99
2      3      40     56.2    353.7   6.036   7.033    8.85   8.36
2      3      60     76.2    562.6   6.522   7.880    12.56  10.90
2      3      90     106.2   905.1   7.251   9.152    17.40  12.43
2      3      130    146.2   1399.6  8.223   10.848   22.70  11.63
2      5      60     84.2    524.7   2.460   3.959    23.31  17.22
2      5      90     114.2   836.7   2.897   4.961    29.67  16.11
2      5      130    154.2   1289.2  3.481   6.297    36.02  12.66
2      8      90     126.2   779.6   1.480   3.311    41.43  16.97
2      8      130    166.2   1191.6  1.845   4.302    48.73  12.17
3      3      60     86.4    1159.6  9.783   11.872   17.18  11.19
3      3      90     116.4   1846.1  10.877  13.780   23.57  9.89
3      3      130    156.4   2842.9  12.335  16.323   30.64  7.18
3      5      90     128.4   1734.9  4.387   7.576    40.29  10.13
3      5      130    168.4   2648.8  5.262   9.580    48.64  6.56
3      8      130    186.4   2485.8  2.830   6.646    65.80  5.65
=====  =====  =====  ======  ======  ======  =======  =====  =====

The plot below was drawn by ``python3 -m murpacells.passives --plot
doc/passives_inductor2.png`` from the same model. It is a generated file,
committed with its generator.

.. image:: passives_inductor2.png

4 Cells
-------

The inductor cells place one inductor2 with feeds 20 um long from its pins to
the ports la and lb, on the pins' own metal (TopMetal2 for one turn,
TopMetal1 for more). A Metal1 to Metal3 shield lies under the feeds, with a
substrate tap in it as the port gnd. The tap is a strip, not a ring, because a
closed ring round a spiral carries eddy current. The topmetal_line cells are a
10 um TopMetal2 line over a 28 um Metal1 to Metal3 shield, with ports a and b
at its ends and gnd on the shield. The sizes are set in
``murpacells/layout/passive_params.py`` and listed below, with the model's L at
28 GHz from ``murpacells.passives.inductor2`` (run of 2026-12-21, slab model).

===============  =========================================  =================
Cell             Geometry                                   Model L
===============  =========================================  =================
inductor_s       w 5 um, s 2.1 um, d 45 um, 1 turn           112 pH
inductor_m       w 5 um, s 2.1 um, d 92 um, 1 turn           259 pH
inductor_l       w 5 um, s 2.1 um, d 60 um, 2 turns          525 pH
topmetal_line_s  50 x 10 um
topmetal_line_m  100 x 10 um
topmetal_line_l  200 x 10 um
===============  =========================================  =================

The inductor benches (``xschem/tb/inductor_s.sch`` and the like) drive la with
1 A AC at 28 GHz, with lb held at the supply and gnd grounded, and print L and
Q. The figures below were printed by ``signoff sim signoff/primitives.toml
inductor_SIZE --corner CORNER`` on the extraction of ``murpacells.extract``
(inductor_s) and with ``--schematic`` (run of 2026-12-21, slab model). The
rows' limits were set from the figures of the earlier model (106.1 pH and
Q 6.6 for inductor_s), and every figure below lies inside them.

===========  ===========  ===========  ===========  =============
Figure       tt           slow         fast         tt, schem.
===========  ===========  ===========  ===========  =============
L _s (pH)    112.9        113.6        112.0        112.0
Q _s         16.11        15.06        17.98        16.92
L _m (pH)                                           259.0
Q _m                                                20.84
L _l (pH)                                           525.4
Q _l                                                17.22
===========  ===========  ===========  ===========  =============

signoff refuses the extractions of inductor_m and inductor_l (see
doc/extraction.rst), so their rows stand in signoff/pending as 'tool:' rows
with the schematic figures. signoff can't extract a line cell, whose two ports
are one net, so no row holds the lines yet.

Both generators also draw every other size in the ranges below, from the
same code as the named sizes. The size is written into the cell's name as
each key and its value, with p for the decimal point, and a key at its default
is left out, so inductor_w5_d60p1 is w = 5 um, s = 2.1 um, d = 60.1 um and one
turn. Every length is on a 10 nm grid, as the PCell fixes w and d. A value off
the grid or out of its range, an unknown key and a size spelled another way
(w5p0, or the keys out of order) are refused with a message that names the
range. The ranges are set in ``murpacells/layout/passive_params.py`` and
listed below.

=============  ===  ============  ========  =============================================
Primitive      Key  Range         Default   Reason for the ends
=============  ===  ============  ========  =============================================
inductor       w    2 to 29.99              PCell minimum; at 30 um the spiral's corners
                                            fail Slt.c.TM2
inductor       s    2.1 to 6      2.1       PCell minimum; the current-sheet formula
                                            assumes closely wound turns
inductor       d    see below               kit's inductor_minD; a sixth of the 28 GHz
                                            wavelength in the oxide at 200 um
inductor       nr   1 to 5        1         the most turns whose path lengths the model's
                                            test holds against the PCell
topmetal_line  l    10 to 500               room for both port labels; a tenth of the
                                            wavelength for the lumped line model
topmetal_line  w    2 to 26       10        start of the model's fit; the solid strip
                                            between the slits of a wide shield
topmetal_line  tm   1 or 2        2         TopMetal1 or TopMetal2
=============  ===  ============  ========  =============================================

d runs from the kit's inductor_minD(w, s, nr), which the PCell would
otherwise raise to without a message, to the least of 200 um and
340 + 2 s - 2 nr (w + s + 0.01) um. The second bound comes from the nofill
marker that the PCell draws round the spiral. It spans d + 2 nr (w + s +
0.01) - 2 s + 60 um, and the deck's rule GFil.i refuses one wider than
400 um. A line must be at least as long as it is wide. Its shield is w + 18 um
wide (28 um under the named lines), and a shield wider and longer than 30 um
is slit as a ground_shield is, with the line over the solid centre strip.

The off-grid cells that ``signoff/primitives.toml`` holds are listed below.
Each is drawn at the smallest or largest accepted values, at a size of the
driver's schematic, or at a case that the others miss.

==================================  ===============================================
Cell                                Why it is held
==================================  ===============================================
inductor_w2_d14p76                  smallest spiral
inductor_w29p99_s6_d200             widest trace and space
inductor_w12p31_d200_nr5            most turns, with the nofill marker at 400 um
inductor_w5_d60p1                   input resonators Lin1 to Lin3
inductor_w10_d124p3                 output resonators Lout1 to Lout3
inductor_w5_d69p3                   input match Li
inductor_w10_d86p5                  output match Lo
inductor_w10_d69p3                  output resonator of the inductor_size fault
topmetal_line_l10_w2_tm1            shortest and narrowest line, on TopMetal1
topmetal_line_l500_w26              longest and widest line, slit shield
topmetal_line_l100_w12p01           narrowest line whose shield is slit
==================================  ===============================================

Every cell above passed drc in ``signoff run signoff/primitives.toml --out
build/signoff/prim19`` of 2026-12-21, on the tree of commit ef16588. The
inductor cells passed lvs in the same run, and the lines passed ``make
check-nets`` and ``make check-layout``, since signoff's lvs refuses a cell
with no device. The extractions of the three spirals of w = 5 um and less
passed pex. Those of the wider spirals hold under half of Magic's wiring
capacitance, as inductor_m does (doc/extraction.rst), and stand in
signoff/pending as 'tool:' rows. The off-grid cells have no bench and no row.

5 Hand checks
-------------

``tests/test_passives.py`` and ``tests/test_filament.py`` compare each kind of
figure once with a second computation. The results are listed below.

====================================================  ===============  ===============
Check                                                 Model            Second value
====================================================  ===============  ===============
L of the PCell's default geometry, against lEstim     35.24 pH         33.303 pH
R_dc of the default, against the sheet resistance     0.637 ohm        0.637 ohm
R_dc of the default, against the drawn TopMetal2      0.637 ohm        0.648 ohm
Ladder R at 28 GHz of the default, against the slab   0.8731 ohm       0.8744 ohm
Q at 28 GHz of the default, ngspice against Python    8.0745           8.0745
100 x 10 um line, L at 10 MHz against Grover          65.248 pH        65.25 pH
100 x 10 um line, R_dc against the sheet              0.1100 ohm       0.1100 ohm
Filament solve at 1 MHz, L against Grover             65.34 pH         65.25 pH
Filament solve at 1 MHz, R against the sheet          0.1100 ohm       0.1100 ohm
Filament solve, wide trace over a plane, DC L_int     0.997 x slab     mu0 t l / 3w
====================================================  ===============  ===============

The wide trace is 1 um thick, 0.3 um over a 1 um plate, where the one-face
slab holds exactly. Its solve reads 0.875 and 0.936 of the slab's DC
internal inductance at w = 20 and 40 um, and the figure in the table is the
extrapolation to a wide trace, 2 r40 - r20, which removes the edge term.

``tests/test_passives.py`` also holds the ngspice model to the slab at 0.01,
0.1, 1, 10, 28 and 100 GHz, at -40, 27 and 85 C, for the driver's two spiral
sizes, a two-turn spiral and two lines. The worst errors were 0.62 % in R and
0.02 % in L against the 2 % allowed (the test's run of 2026-12-21), and a figure 2.01 % off either way is
refused.

The kit's lEstim matches the current-sheet expression at d = 14.76 um, the
kit's own minimum for w = 2 um, to within 0.05 %, so the L check is not fully
independent of the formula. The kit's rEstim (577.7 mOhm) is 9.3 % under the
model.

6 Limitations
-------------

- The internal impedance comes from a straight trace. In a spiral the field
  of the other sides and turns pushes the current towards the inner edge,
  which the solve leaves out, so the model understates R at 28 GHz. The
  error grows with the number of turns, and the Q of 40 to 66 that the table
  gives for three turns is not to be trusted. The driver uses one-turn
  spirals only.
- A 252 pH spiral (w 5 um, d 90 um) reads 257.9 pH from 0.01 to 1 GHz, then
  257.8, 256.5, 252.1 and 246.8 pH at 3, 10, 28 and 100 GHz, as its internal
  inductance falls (``murpacells.passives.inductor2`` of 2026-12-21).
- The model has no capacitance between turns, so it overstates the
  self-resonance of multi-turn spirals. The feeds are counted in R but not in
  L, as in lEstim (about 15 pH for the default spiral).
- Fringe capacitance to the substrate is not modelled.
