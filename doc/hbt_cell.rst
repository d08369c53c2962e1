Cascode unit cell hbt_cell
==========================

The unit cell is the building block of the driver's resonated core. It follows
the unit cell of Design and Investigation of Efficient Millimeter-wave
Silicon-based Power Amplifiers, section 5.1 (Fig. 5.2). A common-emitter
npn13G2 (Q1) drives a common-base npn13G2 (Q2) of the same emitter count. The
Q1 base is fed through a ballast Rs, bypassed by Cs, so the cell loses gain
below a few GHz and each cell carries its own base ballast. The Q2 base is fed
from the cascode node through Rb2 and is held at RF by Cb in series with the
damping resistor Rd. A closed ring of substrate contact surrounds both devices
and is tied to gnd.

1 Ports
-------

The ports are labelled in the top cell as listed below.

=====  =========  ===================================================
Port   Metal      Function
=====  =========  ===================================================
in     Metal1     Q1 base through Rs and Cs, RF input and base bias
out    Metal3     Q2 collector
vcas   Metal1     cascode bias, through Rb2 to the Q2 base
gnd    Metal3     Q1 emitter, substrate ring, Rd return
=====  =========  ===================================================

2 Elements
----------

The element values are set in ``murpacells/layout/hbt_params.py``, from which
both the layout and the schematic are written. Capacitors are square cap_cmim
plates, resistors are rppd with the width and length given.

========  ===========  ===========  ===========
Element   hbt_cell_s   hbt_cell_m   hbt_cell_l
========  ===========  ===========  ===========
Q1, Q2    Nx = 4       Nx = 7       Nx = 10
Rs        1 x 5 um     1 x 2.86 um  1 x 2 um
Cs        10.12 um     13.39 um     16 um
Rb2       6 x 0.5 um   6 x 0.5 um   6 x 0.5 um
Cb        15.81 um     20.92 um     25 um
Rd        4 x 0.5 um   7 x 0.5 um   10 x 0.5 um
========  ===========  ===========  ===========

Rb2 stays at or below 50 ohm at every resistor corner of the kit's rppd model
(``tests/test_hbt_values.py``), so the reversed Q2 base
current does not lift the Q2 base. The damping value Rd is provisional and is
set by the stability study of the driver.

The generator accepts every emitter count from Nx = 1 to 10, named
``hbt_cell_nx1`` to ``hbt_cell_nx10``. A size only sets Nx, so Nx = 4, 7 and
10 draw the three named sizes under another cell name. The other seven counts
are listed below with their element values from ``hbt_params.unit_cell``. Each of them is a cell of ``signoff/primitives.toml`` and is
held there for drc, lvs and pex, but no bench measures them and they carry no
spec row.

============  =======  ===========  ========  ========  ===========
Cell          Nx       Rs           Cs        Cb        Rd
============  =======  ===========  ========  ========  ===========
hbt_cell_nx1  1        1 x 20 um    5.06 um   7.91 um   1 x 0.5 um
hbt_cell_nx2  2        1 x 10 um    7.16 um   11.18 um  2 x 0.5 um
hbt_cell_nx3  3        1 x 6.67 um  8.76 um   13.69 um  3 x 0.5 um
hbt_cell_nx5  5        1 x 4 um     11.31 um  17.68 um  5 x 0.5 um
hbt_cell_nx6  6        1 x 3.33 um  12.39 um  19.36 um  6 x 0.5 um
hbt_cell_nx8  8        1 x 2.5 um   14.31 um  22.36 um  8 x 0.5 um
hbt_cell_nx9  9        1 x 2.22 um  15.18 um  23.72 um  9 x 0.5 um
============  =======  ===========  ========  ========  ===========

3 Layout
--------

Q1 is placed at the bottom and Q2 is mirrored above it, so the Q1 collector
and the Q2 collector face each other across a 4.7 um gap. The cascode node is a
Metal4 plate across the whole emitter row, joined to the Q1 collector strip and
to the Q2 emitter by via stacks along their full length. The Q2 collector is
strapped to Metal2 and Metal3 plates in the gap, which leave the cell to the
west as the out port.

The two paths that extraction cannot give inductance to are kept short and
wide. The Q2 base strip is widened on Metal1 and stacked to Metal5 along its
full length, and Metal5 is the bottom plate of Cb, which lies directly over the
devices. The Q1 emitter strip leaves at both ends on a Metal2 strap and on
Metal3 and Metal4 plates to the gnd port. The guard ring only ties the
substrate and carries no DC current.

Rs and Cs sit south of the ring, Rb2 north of it, and Rd east of it, with the
top plate of Cb brought to Rd on TopMetal1. The strips, pads and plates are
read back from the placed PCells, because the kit draws some of them
differently at small sizes. At Nx = 1 the collector strip is too thin for a
Via1 row and is widened. The TopMetal1 margin of a cap_cmim top plate changes
irregularly with its side, so the generator reads the plate back and keeps the
strap to Rd within its height.

Rs grows as 1/Nx while Cs and Cb grow as sqrt(Nx), so the small counts need
extra joins. At Nx = 1 and 2 the in pad lies below the Cs plate, and a Metal5
bar along the plate's west margin reaches it. At Nx = 1 the Cb plate ends
below the Q2 base stack, and a Metal5 bar over the devices joins them. The Q1 base plate is widened on Metal2 to the Cs island
wherever the island lies beyond the emitter row.

The cell areas from ``signoff run signoff/primitives.toml`` (figure
CELL.area_um2, run of 2026-12-20) are listed below.

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======
Nx       1      2      3      4      5      6      7      8      9      10
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======
um2      603    543    641    766    918    1095   1278   1466   1659   1857
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ======

Nx = 1 is larger than Nx = 2 because its 20 um ballast Rs hangs below the ring.

4 Figures
---------

The bench is ``xschem/tb/hbt_cell.sch``. A diode-connected npn13G2 replica of
the same emitter count, fed with 0.9 mA per emitter, sets the Q1 base through
an ideal 100 nH choke. The collector is fed through an ideal 100 nH choke, vcas
is an ideal 1.9 V source, and both RF ports are 50 ohm. The figures below were
printed by ``signoff sim signoff/primitives.toml hbt --corner CORNER`` on
signoff's extraction, and by the same command with ``--schematic``.

=============  =========  =======  =======  =======  ===========
Figure         Cell       tt       slow     fast     tt, schem.
=============  =========  =======  =======  =======  ===========
iq (mA)        _s         3.29     2.85     3.59     3.29
iq (mA)        _m         5.74     4.96     6.28     5.74
iq (mA)        _l         8.17     7.03     8.96     8.17
S21 (dB)       _s         11.99    9.62     14.55    12.56
S21 (dB)       _m         15.92    13.41    18.62    16.60
S21 (dB)       _l         17.82    15.20    20.65    18.69
S11 (dB)       _l         -0.32    -0.66    -0.04    -0.51
K              _l         -0.80    -0.79    -0.81    -0.62
=============  =========  =======  =======  =======  ===========

The rows of ``signoff/primitives.toml`` hold S21 at least 4 dB below the
typical schematic value and iq between 0.7 and 1.1 times the replica current,
with their reasons written in each row. CACE runs the same testbench on the
schematic at the three corners (``make characterise``) with the same limits.

The bench computes K from the complex S-parameters, and
``tests/test_hand_checks.py`` recomputes it with Python from the same
S-parameters at tt. The quiescent current is compared with a hand calculation in
``tests/test_hand_checks.py``. The replica has the emitter count of Q1, so to
first order the cell mirrors the reference current 1:1 (9.0 mA for _l). The
bench gives 8.17 mA, 9 % lower, because the base current's drop across Rs
lowers the Q1 base voltage, partly offset by the extra self-heating of Q1.

5 Limitations
-------------

Note that the cell alone is potentially unstable at 28 GHz. Its input and
output are nearly reactive (S11 of -0.04 to -0.7 dB) and Rollett's K is
negative (section 4), so the cell is stabilised in the driver by its matching networks and the
layers of section 1.6 of the architecture of murpacells, not on its own.

Extraction is capacitance only. A run of ``signoff run
signoff/primitives.toml --only pex`` with ``parasitics = "rc"`` gave
implausible wire resistances in hbt_cell_l: 6.7 kohm in the TopMetal1 path
from Cb to Rd, 0.9 kohm in the Q1 base plate and 0.4 to 95 kohm between
pieces of the gnd net. The default "c" is therefore kept, and the wiring
resistance is absent from the extracted figures.
