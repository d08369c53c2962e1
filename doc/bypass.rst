Bypass primitives cmim_array, rppd_array and damped_bypass
==========================================================

Every bias node of the driver is bypassed by cap_cmim in series with an rppd
damping resistor, so that no node forms a high-Q resonance with the bond wire
or the spirals. The three primitives below build that bypass. cmim_array is a
square array of 25 um cap_cmim units, rppd_array is a column of rppd segments
in series inside a substrate ring, and damped_bypass joins one of each between
a node and ground.

The damping resistor of each damped_bypass equals the characteristic impedance
sqrt(L / C) of the loop that the node closes through the supply feed of section
1.6 of the architecture of murpacells (a 1 nH, 0.1 ohm bond wire from an
off-chip 100 pF decoupling capacitor with 0.05 ohm and 0.3 nH), so that loop
is damped to a Q near 1. A 4 x 4 array (15.1 pF) in series with the 100 pF
capacitor, against the bond wire and the capacitor's 0.3 nH, gives 10.0 ohm,
so one rppd segment is drawn at 10 ohm. Each step down in array size
quarters the capacitance and doubles the matching resistance, so the three
sizes pair 4 x 4 units with one segment, 2 x 2 with two and 1 x 1 with four.

1 Ports
-------

The ports are labelled in each top cell as listed below.

===============  =====  ==========  ===========================================
Primitive        Port   Metal       Function
===============  =====  ==========  ===========================================
cmim_array       top    TopMetal1   top plates, the PLUS pin of every unit
cmim_array       bot    Metal5      bottom plates, the MINUS pin of every unit
rppd_array       a      Metal2      first segment's lower end
rppd_array       b      Metal2      last segment's upper end
rppd_array       gnd    Metal1      substrate ring, the rppd bulk
damped_bypass    node   Metal2      the bypassed node, at the resistor
damped_bypass    gnd    Metal5      bottom plates, joined to the ring
===============  =====  ==========  ===========================================

2 Sizes
-------

The sizes are set in ``murpacells/layout/bypass_params.py``, from which both
the layout and the schematic are written. The named sizes are listed below.
The generators also take any unit size and count in the ranges of
doc/primitives.rst, section 5, written into the cell's name (such as
cmim_array_w25_l25_m9 for 3 x 3 units).

===================  =========================  =========================
Cell                 cmim_array                 rppd_array
===================  =========================  =========================
_s                   1 x 1 units                1 segment
_m                   2 x 2 units                2 segments
_l                   4 x 4 units                4 segments
===================  =========================  =========================

A unit is a 25 x 25 um cap_cmim, and a segment is an rppd of w = 20 um and
l = 0.5 um. cmim_array_w25_l25_m9 and rppd_array_w20_l0p5_n3, the sizes
between m and l, are held in ``signoff/primitives.toml`` for drc, lvs and pex
only, and no bench measures them.

damped_bypass comes in the three sizes that the driver needs, listed below.
The node of each is named in the plan, and the element values follow from the
supply feed as set out above.

================  ===============  ============  ============  ==============
Cell              Node             cmim_array    rppd_array    sqrt(L / C)
================  ===============  ============  ============  ==============
damped_bypass_s   cascode node     1 x 1         4 segments    37 ohm
damped_bypass_m   bias node        2 x 2         2 segments    19 ohm
damped_bypass_l   vcc              4 x 4         1 segment     10.0 ohm
================  ===============  ============  ============  ==============

The last column takes L as the bond wire and the capacitor's series
inductance (1.3 nH), with C as the array in series with the 100 pF off-chip
capacitor. Where the driver needs a lower impedance at 28 GHz than one cell
gives, it places several in parallel. n cells in parallel damp the loop to a Q
of about sqrt(n).

3 Layout
--------

The cmim_array units are placed at a pitch of 26 um, so the MIM edges are 1 um
apart and the 0.6 um Metal5 margins of neighbouring units overlap. The bottom
plates are therefore one Metal5 sheet. The top plates are joined by one
TopMetal1 sheet over the whole array. Outside the MIM, both sheets are only the
1 um gaps and the rim, far below the 30 um width at which the kit's deck
demands slits.

The rppd_array segments are stacked in a column at a pitch of 1.76 um, and the
facing Metal1 pads of neighbouring segments are joined. pSD and EXTBlock are
drawn through the whole column, because the 0.04 um gaps between the segments'
own layers fail pSD.b and EXTB.b. The end pads are stretched outward by 1.2 um
and carry Via1 rows to the Metal2 ports. A closed ring of substrate contact,
0.8 um wide and 0.6 um outside the implant, surrounds the column.

damped_bypass places both arrays as subcells. The rppd_array lies west of the
cmim_array. Its b pad reaches the top plates on Metal2 over the ring, a 4 um
stack to TopMetal1 and a TopMetal1 strap. Its ring reaches the bottom plates
through a 4 um stack from Metal1 to Metal5 below the column. The areas from
``signoff run signoff/primitives.toml`` (figure CELL.area_um2, run of
2026-12-20) are listed below.

=================  ========  ========  ========  ========
Primitive          _s        _m        3 units   _l
=================  ========  ========  ========  ========
cmim_array         686       2725      6115      10858
rppd_array         164       205       247       288
damped_bypass      1456      4257                13917
=================  ========  ========  ========  ========

The column of 3 units holds cmim_array_w25_l25_m9 (3 x 3) and
rppd_array_w20_l0p5_n3.

4 Figures
---------

The benches are ``xschem/tb/cmim_array.sch``, ``rppd_array.sch`` and
``damped_bypass.sch``. The cmim_array bench holds the top plate at the supply
with 1 V AC on it and takes the admittance from the source current. The
capacitance is Im(Y) / (2 pi f) at 1 GHz and Q is Im(Y) / Re(Y) at 28 GHz. The
rppd_array bench drives 1 mA from a to b with b held at the supply. The
damped_bypass bench feeds each node from the supply through
``xschem/bondwire.sch`` and drives it with 1 A AC, so v(node) is its
impedance. It prints |Z| at 28 GHz and the largest |Z| over 100 points per
decade from 0.1 to 100 GHz. In ``bondwire.sch`` the ideal source reaches the
decoupling capacitor through 1 uH damped by 10 ohm, because an ideal source at
that node would short the capacitor.

The figures below were printed by ``signoff run signoff/primitives.toml`` (run
of 2026-12-20) on signoff's extraction, which is Magic's with wiring
resistance (``parasitics = "rc"``) for these cells, and by ``signoff sim
signoff/primitives.toml BENCH --corner tt --schematic`` on the schematic.

================  =========  =======  =======  =======  ===========
Figure            Cell       tt       slow     fast     tt, schem.
================  =========  =======  =======  =======  ===========
C (pF)            cmim _s    0.946    1.040    0.852    0.942
C (pF)            cmim _m    3.780    4.156    3.405    3.766
C (pF)            cmim _l    15.11    16.61    13.61    15.06
Q at 28 GHz       cmim _s    56.5     51.3     62.8     109.8
Q at 28 GHz       cmim _m    28.1     25.5     31.2     109.8
Q at 28 GHz       cmim _l    9.15     8.33     10.16    109.8
R (ohm)           rppd _s    10.51    11.07    9.99     10.00
R (ohm)           rppd _m    20.57    21.70    19.55    19.99
R (ohm)           rppd _l    40.71    42.96    38.66    39.99
abs(Z) 28 GHz     bypass _s  41.7     43.7     40.0     40.2
abs(Z) peak       bypass _s  43.8     43.7     46.3     44.0
abs(Z) 28 GHz     bypass _m  21.4     22.5     20.5     20.0
abs(Z) peak       bypass _m  23.3     22.6     24.8     23.6
abs(Z) 28 GHz     bypass _l  11.4     11.9     10.9     10.0
abs(Z) peak       bypass _l  12.1     11.9     12.8     12.2
================  =========  =======  =======  =======  ===========

Each figure of the three named sizes has a row in ``signoff/primitives.toml``,
whose limit comes from the design value with the reason written in the row.
The capacitance is held within 12 % of its design value, Q to at least 80 % of
it, the resistance within 15 % of 10 ohm a segment, |Z| at 28 GHz to 15 %
above its design value and the peak to 25 % above it.

On the schematic every cmim_array size has the same Q, because parallel units
keep one unit's RC. On the extraction the plate resistance between the ports
lowers Q as the array grows. The ports sit at one corner, so current to the
far units crosses up to four units of Metal5 plate (22 mOhm each in Magic's
extraction), which is about 40 mOhm in series with 15 pF for the 4 x 4 array.
In a damped_bypass that is negligible beside the damping resistor.

The damping shows in the peak. With the resistor, each node peaks 10 to 20 %
above its 28 GHz impedance, at 6.2, 2.8 and 1.5 GHz for _s, _m and _l on the
schematic at tt. With the resistors shorted the same nodes peak at 278, 236 and
254 ohm, at 4.8, 2.3 and 1.2 GHz. Both sets of figures are from the hand model
of ``tests/test_hand_checks.py``, which agrees with ngspice's to within 3 % at
every point and is run against it with and without the resistors.

5 Hand checks
-------------

``tests/test_hand_checks.py`` runs the three benches on the schematics at tt
and compares each figure with a hand calculation from the kit's model terms,
which the test reads from the kit's ngspice model files:

- The capacitance of a unit is the area term cap_carea of the corner section
  cap_typ (1.5 fF/um2) times 625 um2 plus the perimeter term CJSW of the model
  cmim_core (40 aF/um) times 100 um, which is 0.9415 pF. The benches agree
  within 0.5 %.
- Q is 1 / (omega R C) with the 55 mOhm series resistor of the cap_cmim
  subcircuit, which is 109.8 at 28 GHz for every size. The benches agree
  within 1 %.
- The resistance of a segment is the sheet resistance rsh_rppd of the corner
  section res_typ (260 ohm) times l / w, plus the head resistance rzspec / w
  of the rppd subcircuit (35 ohm um) at each end, which is 6.5 + 3.5 = 10.0
  ohm. The benches agree within 1 %.
- The node impedance is computed from the same element values and the supply
  feed as a lumped network, over the bench's frequency points. Peak and
  28 GHz values agree within 3 %, with the resistors and with them shorted.

6 Limitations
-------------

The extraction has resistance for these cells, unlike hbt_cell. In
damped_bypass_l it puts 1.3 ohm between the b pad and the top plates. A hand
sum with Magic's own sheet and cut resistances (Metal2 88 mOhm per square, 9
ohm per Via1 to Via4 cut, 2.2 ohm per TopVia1 cut) gives 0.9 ohm for the same
path: 123 Via1 cuts, about 2.5 squares of Metal2 strap, three layers of 64
cuts in the stack, 16 TopVia1 cuts and the TopMetal1 strap. The remainder
comes from where Magic places the nodes of the 20 um wide pad. It also puts
0.5 ohm between the node label and the a pad. The ring, which carries no DC
current, shows 6 and 36 ohm between its pieces. The
rppd model's postsim switch, which Magic sets, lowers each head by 0.2 ohm
because the extraction then supplies the contact resistance itself.

No element has inductance in the extraction. The strap between the resistor
and the plates is about 10 um long and 4 um wide, which is about 4 pH of
partial inductance, small against the 1 nH bond wire that the damping is set
for.
