Core primitives cell_array, guard_ring and ground_shield
========================================================

The driver's core is built from the three primitives below. cell_array places
hbt_cell_l (npn13G2, Nx = 10) in a row and feeds it in the phase-compensated
arrangement of Design and Investigation of Efficient Millimeter-wave
Silicon-based Power Amplifiers, section 5.1 (Fig. 5.1). The input feed enters
at the west end and the output feed leaves at the east end, so every path from
in to out through any cell has the same length. guard_ring is a closed ring of
substrate contact for devices that the driver places outside the unit cells,
and ground_shield is the Metal1 to Metal3 ground under a TopMetal2 line.

1 cell_array
------------

1.1 Ports
~~~~~~~~~

The ports are labelled in the top cell as listed below.

=====  =========  =====================================================
Port   Metal      Function
=====  =========  =====================================================
in     TopMetal2  west end of the input feed, every cell's in
out    TopMetal2  east end of the output feed, every cell's out
vcas   Metal4     cascode bias bus, every cell's vcas
gnd    Metal3     shield frame, joined to every cell's gnd plates
=====  =========  =====================================================

Each cell's cascode node is also named in the top cell as ``xK_c1`` (K from
0), the net that the schematic calls ``xK/c1``, so the bench can probe it on
the extraction.

1.2 Sizes and feeds
~~~~~~~~~~~~~~~~~~~

The sizes are set in ``murpacells/layout/array_params.py``. The generator
accepts s, m and l and every count from n2 to n8, and refuses any other name
with a message. The cells sit at a 46 um pitch. The feeds are TopMetal2 lines,
as wide as the summed collector current at rest (0.9 mA per emitter) needs at
16 mA/um, the TopMetal2 limit JMAXM7 of the kit's process specification,
section 2.15 Maximum Current Densities (11 years at 105 C). The width is
rounded up to 0.5 um and is never less than 2.4 um, the height of the landing
that carries each cell's in up to TopMetal2. The sizes are listed below.

============  =====  ===========  ===========  ===========
Cell          Cells  Current      Rule width   Feed width
============  =====  ===========  ===========  ===========
_s            2      18 mA        2.0 um       2.4 um
_n3           3      27 mA        2.0 um       2.4 um
_m            4      36 mA        2.5 um       2.5 um
_n5           5      45 mA        3.0 um       3.0 um
_n6           6      54 mA        3.5 um       3.5 um
_n7           7      63 mA        4.0 um       4.0 um
_l            8      72 mA        4.5 um       4.5 um
============  =====  ===========  ===========  ===========

The counts that no named size covers are held in ``signoff/primitives.toml``
for drc, lvs and pex only.

1.3 Layout
~~~~~~~~~~

The generator reads hbt_cell_l from its GDS and places it as a subcell, so
the array always holds the signed-off unit cell. Each cell's in is the Metal5
bottom plate of its Cs. A Metal5 tongue runs south from that plate to a
TopMetal1 and TopMetal2 landing 0.8 um below it, which lies on the input feed.
Each cell's out plate is joined on Metal3 to a 2.4 um riser west of the cell,
which stacks to TopMetal2 and runs north to the output feed above the row.
Both feeds lie over a Metal1 to Metal3 shield, which frames the row and has a
column in every gap between cells. In each column Metal3 is broken around the
riser, while Metal1 and Metal2 pass under it. The cells' gnd plates are joined
on Metal3 and Metal4 through the columns. The vcas pads are stacked to a
Metal4 bus across the row.

The areas from ``signoff run signoff/primitives.toml`` (figure CELL.area_um2,
run of 2026-12-20) are listed below.

======  =====  =====  =====  =====  =====  =====  =====
Cells   2      3      4      5      6      7      8
======  =====  =====  =====  =====  =====  =====  =====
um2     5964   8577   11229  14094  17051  20100  23241
======  =====  =====  =====  =====  =====  =====  =====

1.4 Figures
~~~~~~~~~~~

The bench is ``xschem/tb/cell_array.sch``. One npn13G2 replica (Nx = 10) fed
9 mA sets the bases of every cell of an array through an ideal 100 nH choke,
the collectors are fed through an ideal 100 nH choke, vcas is an ideal 1.9 V
source and both RF ports are 50 ohm. S21 is taken at 28 GHz. The spread is
taken from an AC run at 28 GHz with the input alone driven. For each cell K
the bench forms v(xK/c1) / v(x0/c1), and prints the largest minus the least
of its magnitude in dB and of its phase in degrees. The figures below were
printed by ``signoff run signoff/primitives.toml`` (run of 2026-12-20) on
signoff's extraction.

===================  =========  =======  =======  =======
Figure               Cell       tt       slow     fast
===================  =========  =======  =======  =======
S21 (dB)             _s         18.21    15.36    21.30
S21 (dB)             _m         15.69    12.66    18.94
S21 (dB)             _l         10.92    7.78     14.27
amplitude (dB)       _s         0.018    0.015    0.021
amplitude (dB)       _m         0.021    0.017    0.025
amplitude (dB)       _l         0.021    0.017    0.026
phase (deg)          _s         0.016    0.036    0.009
phase (deg)          _m         0.058    0.076    0.033
phase (deg)          _l         0.073    0.089    0.050
===================  =========  =======  =======  =======

On the schematic at tt (``signoff sim signoff/primitives.toml array --corner tt
--schematic``) S21 is 20.87, 19.99 and 16.59 dB and both spreads are zero.
S21 into 50 ohm falls with the cell count, because the array's output
capacitance grows with it and no match is fitted. The rows of
``signoff/primitives.toml`` hold S21 to its design value less 3.5 dB, the
amplitude spread to 0.2 dB and the phase spread to 2 degrees.

The spread figure is checked by ``tests/test_hand_checks.py``. It places a
5 ohm resistor in front of one cell of cell_array_s, either cell, and
recomputes the spread with numpy from the two node voltages. The bench and
numpy agree within 0.1 %, at 0.11 dB and 2.7 degrees.

1.5 Limitations
~~~~~~~~~~~~~~~

The extraction has no inductance, so the spread on it shows only the
capacitive and resistive asymmetry of the cells' surroundings. The equal path
lengths that compensate the line delay are a property of the floorplan, which
the figures above do not test. The figure that does is the line-aware netlist
of ``murpacells.extract``, which is not built yet. The spread is taken at the
cascode nodes, which see the input side only. The output side joins every
collector on one net in the extraction, so no node shows it.

2 guard_ring
------------

guard_ring is a closed ring of substrate contact around an empty
rectangular opening (square in the named sizes): p+ Activ with pSD, rows of Cont and Metal1 over it, each closed. Its
one port, gnd, is labelled on Metal1 along the whole south side. The ring
widens in proportion to its opening (a width of the opening divided by 12.5),
so every size has 13.5 squares of Metal1 a side and the same resistance from
its label to its far point. The current that a ring collects grows with what
it encloses, and a ring of fixed width would also grow in resistance with its
side. The sizes set in ``murpacells/layout/shield_params.py`` are listed
below, with the areas from ``signoff run signoff/primitives.toml`` (run of
2026-12-20).

=============  =========  ==========  ==========
Cell           Opening    Width       Area
=============  =========  ==========  ==========
guard_ring_s   10 um      0.8 um      144 um2
guard_ring_m   30 um      2.4 um      1239 um2
guard_ring_l   60 um      4.8 um      4900 um2
=============  =========  ==========  ==========

Its figure is the Metal1 resistance from the gnd label to the far point of the
ring, two paths in parallel, which is a quarter of the ring's resistance round
its centre line. ``murpacells/rings.py`` measures the ring's width and centre
line in the GDS and takes the Metal1 sheet resistance from the kit's Magic
extraction rules (110 mOhm per square in the typical section, 135 mOhm in the
high-end corner section, which the slow corner takes). signoff runs it as a
command bench on each size. The figure is 1.485 ohm at tt and fast and 1.82
ohm at slow for every size (``signoff run signoff/primitives.toml``, run of
2026-12-20). The rows hold it to at most 2.0 ohm. ``tests/test_rings.py``
compares the figure with a numpy resistor-mesh solve of the drawn ring, which
counts each corner as 0.58 of a square where the centre line counts a full
one, so the figure lies 3.2 % above the mesh.

3 ground_shield
---------------

ground_shield is a stack of Metal1, Metal2 and Metal3 plates joined by full
Via1 and Via2 arrays and tied to gnd, with a 10 um TopMetal2 line along its
long axis. gnd is labelled on Metal1 at a corner and line on TopMetal2 over the
whole line. The kit's deck demands slits in metal wider than 30 um (rule
Slt.c), so the two larger sizes carry two columns of 3 um slits on datatype 24
of each metal, 2 um from the plate edges, and keep a solid strip of 26 um
centred under the line. The line's footprint is therefore wholly over the
stacked shield. The sizes are listed below.

================  ===============  ==================================
Cell              Plates           Slits
================  ===============  ==================================
ground_shield_s   20 x 50 um       none
ground_shield_m   40 x 100 um      columns at x = 4 to 7, 33 to 36 um
ground_shield_l   80 x 200 um      columns at x = 24 to 27, 53 to 56 um
================  ===============  ==================================

The bench is ``xschem/tb/ground_shield.sch``. It drives each line with 1 V AC
against gnd and prints Im(Y) / omega at 1 GHz over the drawn line length. The
figures from ``signoff run signoff/primitives.toml`` (run of 2026-12-20) are
128.7, 124.9 and 121.8 aF/um for _s, _m and _l, the same at tt, slow and fast,
because signoff's Magic extraction has one capacitance table for every
corner. The rows hold each within 10 % of its value.

``tests/test_shield_hand_checks.py`` compares the figures once with a
parallel-plate and fringe calculation (N. P. van der Meijs and J. T.
Fokkema, VLSI circuit reconstruction from mask topology). It reads the height
of the line over Metal3 (7.71 um) and its thickness (3.0 um) from the kit's
KLayout 2.5D stack, and the permittivity (4.1) from the kit's ITF stack. The
plate term is 47.1 aF/um and the fringe term 93.0 aF/um, 140.1 aF/um in all.
The extraction is 8 to 13 % below it. The test allows 25 %, which still
catches a factor of 2.

4 Layout check
--------------

``make check-layout`` runs ``python3 -m murpacells.checks layout`` on every
cell of ``signoff/primitives.toml``, and ``make test`` runs it. The devices
and lines that it holds are found in the layout itself:

- Every npn13G2, found as a TRANS polygon that overlaps nSD.block (the test
  of the kit's LVS deck), must lie in the hole of a closed polygon of Activ
  AND pSD AND Metal1, outside NWell, that carries Cont.
- Every TopMetal2 polygon outside the kit's inductor marker (IND) is a line
  that must lie at least 95 % over Metal1 AND Metal2 AND Metal3, less the
  slits.

The check prints one line for each cell, with the worst coverage where it has
lines, and ends with ``check-layout: PASS`` or ``check-layout: FAIL``. A file
that is missing or can't be read is a failure. Its tests in
``tests/test_checks.py`` cover a ring with a 0.2 um gap, coverage of 94.9 and
95.1 %, two cells with unequal coverage in both orders, and missing, empty
and garbled files.

Two faults in ``signoff/primitives.toml`` plant what the check guards, each a
patch in ``tests/faults`` applied to a copy: ``ring_removed`` draws hbt_cell
with no substrate ring, and ``shield_removed`` draws ground_shield with no
plates under its line. Each must make ``make check-layout`` fail with its
message.

signoff's lvs refuses a cell whose schematic holds no device, which is what
guard_ring and ground_shield are, and the kit's KLayout LVS writes an empty
netlist for such a cell. Both stand in ``signoff/pending`` as 'tool:' rows.
``make check-nets`` stands in for them. For each ring, shield and line cell it checks
that every port is labelled, that the ports lie on distinct nets of the
layout, and that every net carries exactly one port label.

5 Sizes off the named grid
--------------------------

The layout of the driver is drawn from its schematic, so every generator that
it uses takes any size in the ranges below, not only s, m and l. A size is
written into the cell's name as each key and its value, with p for the
decimal point, and a key at its default is left out (cmim_array_w10p9_l10p9
is one cap_cmim of 10.9 x 10.9 um). A value off its grid or out of its range,
an unknown key and a size spelled another way (keys out of order, w5p0) are
refused with a message that names the range, and so is any kit but
ihp-sg13g2. The named sizes are drawn by the same code from their values.
The inductor and topmetal_line ranges are given in doc/passives.rst,
section 4, and those of the other generators are listed below (um unless
stated).

=============  ===  ==============  =======  =======  ==============================================
Primitive      Key  Range           Grid     Default  Reason for the ends
=============  ===  ==============  =======  =======  ==============================================
guard_ring     x,y  0.71 to 200     0.005             opening; pSD.b for the pSD hole, whose area
                                                      must also reach 0.25 um2 (pSD.l); 200 holds
                                                      the largest inductor cell
guard_ring     w    0.3 to 10       0.005             ring width; one Cont with its Activ
                                                      enclosure (Cnt.a, Cnt.c); M1.f spacing of
                                                      wide metal past 10
ground_shield  x    2 to 120        0.01              across the line; TM2.a; past 120 the
                                                      plate's drc time grows without need
ground_shield  y    2 to 250        0.005             along the line; longer than the longest
                                                      named line
ground_shield  t    2 to 25         0.01     10       width of the line served; TM2.a; the 26 um
                                                      solid strip less the via clearance
cmim_array     w,l  1.14 to 70      0.005             unit cap_cmim; MIM.a and the 1.3 um2 of
                                                      MIM.f; 70 um is 7.4 pF, under the PCell's
                                                      8 pF
cmim_array     m    1 to 16         1        1        units in parallel
rppd_array     w    0.5 to 50       0.005             unit rppd; PCell minimum (Rppd.a)
rppd_array     l    0.5 to 100      0.005             unit rppd; PCell minimum
rppd_array     m    1 to 16         1        1        units in parallel
rppd_array     n    1 to 8          1        1        segments in series
damped_bypass  c    0.5 to 15.06    0.01 pF           capacitance; up to the 16 units of 25 um of
                                                      damped_bypass_l
damped_bypass  r    1 to 500        0.1 ohm           damping resistance
=============  ===  ==============  =======  =======  ==============================================

The upper ends that no rule of the kit sets (the ring, shield and array
sizes, the counts) are the project's. They hold what the driver places with
room, and they keep the largest cell's drc within the CI time. A cmim_array of
m units is ceil(sqrt(m)) units wide and filled from the bottom row, so m = 16
stays 4 x 4 and m = 7 is 3 + 3 + 1. Below a 2.4 um side the PCell's TopMetal1
plate is narrower than TM1.a allows, so the generator widens it to 1.64 um. An
rppd_array is m columns side by side, each a chain of n segments, with the end
pads across all columns. A damped_bypass takes the fewest square cap_cmim
units of at most 25 um that reach c and solves their side from the kit's
area and edge capacitance (1.5 fF/um2, 0.04 fF/um). Its resistor is 20 um
wide, with the fewest units in parallel that keep each at least 0.5 um long,
and its length is solved from the sheet and head resistance (260 ohm, 35 ohm
um at each head). ``tests/test_bypass_params.py`` holds both within 2 % of
the name over every grid value, and the worst is about 0.1 %.

The off-grid cells that ``signoff/primitives.toml`` holds beside the named
ones are listed by ``python3 -m murpacells.layout.catalogue``, which the
Makefile reads. Each is at the smallest or the largest accepted values, at a
size of the driver's schematic, or at a case that the others miss. The
inductor and line cells are listed in doc/passives.rst, and the others below.

==================================  ===================================================
Cell                                Why it is held
==================================  ===================================================
guard_ring_x0p71_y1p21_w0p3         smallest ring
guard_ring_x200_y200_w10            largest ring
ground_shield_x2_y2_t2              smallest shield
ground_shield_x120_y250_t25         largest shield, slit
ground_shield_x35p6_y100_t25        slit columns against the widest line
ground_shield_x120_y30              wide plate too short to need slits
cmim_array_w1p14_l1p145             smallest unit
cmim_array_w70_l70_m16              largest bank
cmim_array_w10p9_l10p9              Ci of the input match
cmim_array_w8p8_l8p8                Co of the output match
cmim_array_w20_l20                  Cx of the bias cell
cmim_array_w25_l25_m16              Cbb and Cbv, the bond-wire bypasses
cmim_array_w30_l12p5_m7             oblong units with a short top row
cmim_array_w25_l25_m9               3 x 3 units, between the named m and l
rppd_array_w0p5_l0p5                smallest unit
rppd_array_w50_l100_m16_n8          largest array
rppd_array_w11p1_l0p5               Rsa to Rsc, the segment feeds
rppd_array_w20_l0p5_m10             Rbb and Rbv, the bypass damping
rppd_array_w10_l0p5                 Rx of the bias cell
rppd_array_w1_l20                   Rr1 to Rr4 of the bias cell
rppd_array_w1_l34                   Rf1 of the bias cell
rppd_array_w1_l11                   Rf2 and R1a of the bias cell
rppd_array_w1_l12                   Rfeed of the bias cell
rppd_array_w1_l10p1                 R1b of the bias cell
rppd_array_w20_l0p5_n3              3 segments, between the named m and l
damped_bypass_c0p5_r1               least capacitance, least resistance
damped_bypass_c15p06_r500           largest capacitance, largest resistance
damped_bypass_c0p5_r500             resistor taller than its plates
==================================  ===================================================

Every cell above passed drc in ``signoff run signoff/primitives.toml --out
build/signoff/prim19`` of 2026-12-21, on the tree of commit ef16588. The
arrays and bypasses passed lvs and pex in the same run. The rings and shields
have no device, so signoff's lvs refuses them (the 'tool:' rows of section 4),
and they passed ``make check-nets`` and ``make check-layout`` instead.
``tests/test_catalogue.py`` holds that every inductor2, cap_cmim and rppd of
the driver and bias subcircuits of ``build/netlists/driver.spice`` is an
off-grid cell or a named size, and each generator's tests hold that the drawn
GDS of every off-grid cell agrees with its name. Random sizes within the
ranges were also drawn while the ranges were set (11 inductor and line sizes,
12 ring and shield sizes and two boundary cases, 29 array and bypass sizes,
scratch scripts with fixed seeds that were not kept), and every one passed
drc. The off-grid cells have no bench and no row.

The 37 off-grid cells raised the primitives' drc from 116 to 209 s, and pex
and lvs from about 140 to 270 s, in runs on two cores (the .ci/run of a clean
clone at 8ffd33c, and build/signoff/prim19 with ``taskset -c 2,3`` while the
unit tests ran on four other cores). The CI time of a clean clone is recorded
in doc/design.rst.
