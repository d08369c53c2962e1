Driver layout
=============

The driver stage is drawn by ``murpacells/layout/driver.py`` from its
netlist, ``build/netlists/driver.spice``, which xschem writes from
``xschem/driver.sch``. Every device and size is read from that netlist, the
segment count and each spiral's outline included, so a changed schematic
draws a changed layout. The core (``murpacells/layout/core.py``) and the bias
cell (``murpacells/layout/bias_cell.py``) are drawn by their own modules into
subcells, and the bypasses by the bypass generator. ``make driver`` writes
``build/gds/driver.gds``, and ``make lef`` writes its LEF abstract, of which
``lef/driver.lef`` is the committed copy.

1 Floorplan
-----------

The picture below is rendered from the GDS by
``murpacells/layout/picture.py`` (``klayout -zz -r murpacells/layout/picture.py``),
and says so in its top line. It shows the metals, the MIM layer and the
spirals' markers.

.. image:: driver_floorplan.png

The core runs west to east through the middle of the block: three segments of
two unit cells at a pitch of 209.32 um, the input feed along its south side
and the output feed along its north side. Each segment's output resonator
(Lout, 144.3 um across) stands north of it and its input resonator (Lin) south
of it, pins towards the core. The pin on the feed's net crosses the supply or
bias bus and lands on the feed, and the other pin drops onto the bus through
TopVia2. The vcc bus (TopMetal1) lies between the core and the Lout row, and
the vb bus (TopMetal1) between the core and the Lin row.

The input match (Li and Ci) is west of the core and the output match (Co and
Lo) east of it. rf_in reaches Ci's top plate from the west edge, Ci's bottom
plate reaches core_in through a Metal5 tongue and a TopMetal1 landing, and Li
stands beside Lin1 with its pins up to the rf_in line. Co and Lo mirror this
at the output, with Lo beside Lout3.

The bias cell sits south of the Lin row. Its vb and vcas pads face the first
gap between the Lin markers, through which vb rises on TopMetal1 to the vb
bus and vcas on Metal5, which turns west under the Lin strips and enters the
core's vcas bus at its west end. The bypass of the cascode node
(damped_bypass_s) is west of the bias cell. The bypasses of vb (damped_bypass_m
and Rbb with Cbb) form a row east of the ground trunk, and those of vcc
(damped_bypass_l and Rbv with Cbv) a second row below it. Each bypass node
leaves its cell westward on Metal3 and rises to its channel above the row.
The vcc trunk runs from the east end of the vcc row north to the vcc bus and
west along the floor to the bias cell.

Every npn13G2 lies in a closed guard ring (inside hbt_cell_l and the bias
cell), every TopMetal2 line outside the spirals lies over a Metal1 to Metal3
shield with a substrate tap, and every substrate tap is on gnd. ``make
check-layout`` holds the driver and both off-grid drivers to this. Each MOS
group of the bias cell has a tap under its whole width, 1 um below its Activ:
p+ and joined to the grounded sources for the sg13_lv mirror, n+ in the NWell
and joined to the sources on vcc for the sg13_hv turnaround. The generator
refuses a group whose Activ reaches farther than 20 um from its tap (the kit's
layout rules, section 7.2 Latch-up, LU.a and LU.b), and tests/test_bias_cell.py
holds the drawn cell to this. The ground trunk (Metal1 to Metal5, 16 um) runs
from the core's input band through the last gap of the Lin row to the gnd
port, and the bias cell's gnd pad joins it on Metal4.

2 Size and ports
----------------

The block is 1079.68 x 753.60 um (0.814 mm2, the LEF SIZE that ``make lef``
wrote in the clean clone of commit ad666ac). The
ports are labelled on TopMetal2 at the block edge, as listed below, and are
the LEF's pins.

======  ==========  ============================================
Port    Edge        Position (um, LEF origin at the lower left)
======  ==========  ============================================
rf_in   west        y = 442.5 to 452.5
rf_out  east        y = 507.5 to 517.5
iref    south       x = 279.4 to 289.4
gnd     south       x = 558.0 to 568.0
vcc     south       x = 1057.7 to 1067.7
======  ==========  ============================================

The inner nets that the benches probe are named in the top cell, with the
schematic's hierarchy written with an underscore (x1/c1 as x1_c1): each unit
cell's cascode node (x1_c1 to x6_c1, Metal4), vcas, vb, core_in, core_out,
and every inner net of the bias cell (xbias_nk and the others, on the widest
routing shape of each). The segment lines (seg_a to seg_c) are named in the
core's subcell.

3 Path lengths
--------------

The core's feeds follow the phase-compensated arrangement of Design and
Investigation of Efficient Millimeter-wave Silicon-based Power Amplifiers,
Fig. 5.1: the input enters at the west end and the output leaves at the east
end, and each segment's resistor taps its line west of every landing. The
table below lists, for each unit cell, the path from the west end of the
input feed to its input and from its output to the east end of the output
feed, as ``core.py`` prints them (standalone run of 2026-12-21 at ad666ac).
The drawing is refused when the sums spread by more than 0.01 um.

=========  ===========  ===========  ===========
Cell       Input (um)   Output (um)  Sum (um)
=========  ===========  ===========  ===========
x1         41.670       541.520      583.190
x2         87.670       495.520      583.190
x3         250.990      332.200      583.190
x4         296.990      286.200      583.190
x5         460.310      122.880      583.190
x6         506.310      76.880       583.190
=========  ===========  ===========  ===========

4 Spacing of the spirals
------------------------

The inductor2 PCell draws a nofill marker that reaches 30 um past the turns,
and the deck's rule GFil.i refuses a merged nofill area wider than 400 um.
Neighbouring spirals therefore stand with their markers 5 um apart, never
merged, and no other metal enters a marker, where the kit's LVS deck would
count it as part of the spiral. The spacing that this gives is small in
coupling. ``python3 -m murpacells.layout.driver_plan`` computes the mutual
inductance of two neighbours from the Neumann sum over the centre lines of
their turns (``murpacells.passives.spiral_mutual``), which
``tests/test_passives.py`` holds against Grover's formula for two parallel
filaments and against two coplanar dipoles far apart. The figures below are
its output for the drawn pitch (run of 2026-12-21 at ad666ac), each as a
fraction of each spiral's own inductance. The Li and Lo rows come from the same
function called at their drawn gaps, in a scratch call that was not kept.

=============  =============  ===========  ===========
Pair           Gap (um)       M / L1       M / L2
=============  =============  ===========  ===========
Lin1, Lin2     139.22         -0.10 %      -0.10 %
Lout1, Lout2   65.02          -1.06 %      -1.06 %
Li, Lin1       65.02          -0.39 %      -0.47 %
Lout3, Lo      65.02          -0.70 %      -1.08 %
=============  =============  ===========  ===========

The three Lout share their nodes and carry their currents in phase. With the
coupling of -1.06 % between neighbours and -0.10 % between Lout1 and Lout3,
their parallel inductance is 1.5 % below that of three uncoupled spirals (the
3 x 3 inductance matrix of the same function, a scratch call of 2026-12-21),
which moves the output resonance up by 0.75 % (0.2 GHz at 28 GHz). The Lin
row loses 0.14 %. The schematic and its benches leave this coupling out.

5 Feeds and currents
--------------------

The table below lists the layer and width of each feed against the kit's
current-density limits (process specification, section 2.15: Metal1 1 mA/um,
Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um) and the
current that it carries. In saturation the cells draw about 126 mA from vcc
(2.1 mA per emitter, from the efficiency bench's supply sag at fast in the
head-run at 610b08c), against 51.5 mA at rest.

=======================  ======================  ========  ========
Feed                     Layer, width            Limit     Carries
=======================  ======================  ========  ========
vcc bus, trunk and run   TopMetal1, 10 um        150 mA    126 mA
ground trunk             Metal1 to Metal5, 16 um 144 mA    126 mA
Lout strips              TopMetal2, 10 um        160 mA    42 mA
core feeds               TopMetal2, 3.5 um       56 mA     54 mA at rest
unit cell out join       Metal3, 4.5 um          9 mA      9 mA at rest
vb bus                   TopMetal1, 4 um         60 mA     2 mA allowed
vcas riser and channel   Metal5, 4 um            8 mA      7.0 mA
=======================  ======================  ========  ========

The core's joins and risers are sized for the current at rest, and a unit
cell in saturation draws about 21 mA. A Metal3 join sized for that shorts
core_out to the core's ground strip, so the core needs a stacked join. This
stands in signoff/pending as murpacells:miss:core-drive-current, and
``tests/test_driver_layout.py`` holds the case. The vcas figure is the
regulator's current at the fast corner's 1 dB point (doc/design.rst, section
8.1).

6 Sign-off
----------

``signoff run signoff/driver.toml -D spacing=ci --out build/signoff/drv20b``
(2026-12-21, on two cores with ``taskset -c 4,5`` while a CI run and unit
tests shared the machine, on the working tree of the commit that adds this
page) passed drc on the kit's full deck (density rules are for a finished
tile and are not run) in 96 s and lvs with pins and device sizes in 97 s, for
the driver and both off-grid drivers together, and lef and the rebuilt LEF
in 4 s. In the ``.ci/run`` of a clean clone of commit 9a3d731, pinned to two
cores with the rest of the machine idle, the driver's drc took 62 s, lvs 40 s
and lef 2 s, and the whole run 17 min 28 s (doc/design.rst, section 6.4). lvs matched 95 devices and the 5 ports of the driver, so the port
labels on the inductor2 pin nets rf_in, rf_out and vcc survive the kit's LVS
deck, and the tool risk of architecture section 6.3 did not stand. pex fails,
because Magic can't extract inductor2 and the project's own extraction of the
driver is not written yet. Until it is, every row of the specification stands
in signoff/pending with its figure on the schematic.

The two off-grid drivers are drawn by the same generator from patched copies
of the schematic (``make off-drivers``): driver_shrunk with segment c left out
(tests/faults/array_shrunk.patch), which keeps all three Lin and Lout and
extends the feeds to the third pair, and driver_resized with the output
resonators at the inductor_size factor (d = 69.3 um), at a segment pitch of
154.32 um. Both pass drc and lvs in the same run.

Two faults plant layout errors in a copy. ``emitter_open`` places unit cell
x1 as a copy of hbt_cell_l with the Via1 and Via2 cuts at the height of Q1's
emitter strip taken out, and lvs fails on it. ``spacing_cut`` widens the supply
strip of Lout1 by 0.6 um, which leaves 1.5 um of TopMetal2 against the
2.0 um of rule TM2.b, and drc fails on it.

7 Open points
-------------

- The block is larger than it needs to be. The rppd arrays of Rbb and Rbv
  place their ten units side by side (about 220 um), and the south rows run
  past the Lout row, so rf_out runs about 160 um past Lo to the east edge.
- The line-aware netlist of ``murpacells.extract`` still assumes the planned
  segment pitch of 152 um and feeds that branch from a midpoint, where the
  drawn pitch is 209.32 um and the feeds run along the row.
- damping_short takes the segment resistors out, and the core is drawn with
  them, so that fault builds the netlist only.
- The core's joins in saturation (section 5).
