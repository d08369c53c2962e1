Driver stage design
===================

The driver is a single-ended class AB cascode stage for 28 GHz. Six unit cells
(hbt_cell_l, a cascode of two npn13G2 with Nx = 10) sit in three segments of
two. Each segment has its own shunt inductor at its input and at its output,
which resonates the segment's capacitance. An L-C-L pi match at each side
brings the core to 50 ohm, and the core-side shunt inductor of each pi is
merged into the resonators. The output resonators carry the collector current
from vcc. The input resonators return to the base-bias node, which enters
through the iref pin. An 18 ohm rppd in series with each segment's input
gives up gain for stability, as the input network of the Ka-band reference
design does in the thesis section 3.1.1.

The circuit is drawn in ``xschem/driver.sch``. Its netlist,
``build/netlists/driver.spice``, is written by ``make driver`` and is the
schematic that ``signoff/driver.toml`` holds the specification rows to until
a layout exists. Every figure below is from the schematic with the kit's
models and the project's inductor2 model, and each names the run that made
it. Runs of ``python3 -m murpacells.study`` write their tables to
``build/study/`` and were made on this machine on the date that each
section gives.

1 Ports
-------

The ports of the driver are listed below. The bias cell is not built yet, so
two ports stand in for it. The testbenches feed iref from a replica diode
(``xschem/bias_standin.sch``, 8 mA into one npn13G2 of Nx = 10, a ratio of 6)
and vcas from an ideal 1.9 V source, each through the bond-wire model of
``xschem/bondwire.sch``. Neither stand-in is part of the block.

=======  =========  =====================  ===================================================
Port     Direction  Nominal                Function
=======  =========  =====================  ===================================================
rf_in    input      50 ohm, AC coupled     RF input
rf_out   output     50 ohm, AC coupled     RF output
vcc      supply     3.5 V +-5 %            collector supply through the output resonators
iref     input      about 0.85 V           base-bias node until the bias cell exists
vcas     input      1.9 V                  cascode node, a temporary pin until the regulator exists
gnd      ground     0 V                    ground and substrate
=======  =========  =====================  ===================================================

2 Elements
----------

The elements of the driver are listed below. Inductances are the model's
low-frequency value and Q is the model's at 28 GHz, both computed by
``murpacells.passives``. The capacitances (AC at 1 GHz) and the resistances
(.op) of single elements on the kit's typical models come from scratch
ngspice decks that were not kept.

============================  ====================================  =====================
Element                       Device                                Value
============================  ====================================  =====================
x1 to x6                      hbt_cell_l                            six unit cells
Rsa, Rsb, Rsc                 rppd w = 11.1 um, l = 0.5 um          18.0 ohm each
Lin1 to Lin3                  inductor2 w = 5 um, d = 60.1 um       148.6 pH, Q 7.9
Lout1 to Lout3                inductor2 w = 10 um, d = 124.3 um     309.4 pH, Q 17.9
Li                            inductor2 w = 5 um, d = 69.3 um       176.2 pH, Q 8.4
Ci                            cap_cmim 10.9 x 10.9 um               180 fF
Co                            cap_cmim 8.8 x 8.8 um                 118 fF
Lo                            inductor2 w = 10 um, d = 86.5 um      201.0 pH, Q 15.5
xbb, xbv, xbc                 damped_bypass m, l, s                 on iref, vcc and vcas
Rbb + Cbb, Rbv + Cbv          rppd 10 x (20 x 0.5 um), cap_cmim 4 x 4 units   1.0 ohm, 15.1 pF
============================  ====================================  =====================

Every inductor2 has s = 2.1 um and one turn. The cold ends of the resonators
need a low impedance at 28 GHz. A damped_bypass shows its damping resistor
there (11 to 42 ohm, the damped_bypass bench of doc/bypass.rst), which kept
the core's input from resonating in a first scratch deck, so iref and vcc each carry a second bypass of 15.1 pF in series with
1.0 ohm beside the damped one.

3 Load-pull of the core
-----------------------

The core (six unit cells and the three segment resistors) was driven in steps
at 28 GHz from a source matched to its input, with each side resonated by an
ideal inductor and a resistive load at the collectors. The bias was the
testbench stand-in with ideal supplies. The output power at 1 dB compression
is listed below (run: ``murpacells.study loadpull`` of 2026-12-20). The
load-pull deck feeds vcc and the cascode node from ideal sources at the
cells, so the bench changes of section 6 do not touch it. The core's output is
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

The driver reaches 2.0 dB (tt) and 2.4 dB (slow) less OP1dB than the core
into 48 ohm (section 7 against the table above). The output
network loses 1.1 dB into 50 ohm at 28 GHz (an AC run of the output network
alone, in a scratch deck that was not kept; the inductor2 model puts 5.5 times
R_dc into R at 28 GHz). The rest is not explained yet, and the harmonic loads
are the first suspect, because the load-pull terminates every harmonic in the
resistor while the pi does not.

4 Unit-cell count
-----------------

Four unit cells were planned, and six were to be used if the margin of OP1dB
over the 13 dBm row was under 1 dB at slow. Exploratory decks (scratch decks
that were not kept, with the four cells matched to 40 and 48 ohm) gave 11.5 dBm
at slow with 9 mA for each cell and 13.9 dBm with 12 mA, so four cells miss
the 1 dB margin. With six cells at 8 mA each (stand-in current) and the match
above, the driver gives the figures below (run: ``murpacells.study cells`` of
2026-12-21, the CI compression bench of section 6). The smaller counts keep
the six-cell match and only drop cells.

=======  =====================  =====================  =====================
Cells    OP1dB at tt            OP1dB at slow          Gain at slow
=======  =====================  =====================  =====================
6        16.9 dBm               14.6 dBm               15.3 dB
4        13.9 dBm               10.9 dBm               12.8 dB
3        11.3 dBm               8.3 dBm                10.7 dB
2        7.5 dBm                4.6 dBm                6.2 dB
=======  =====================  =====================  =====================

Six cells leave 1.6 dB of margin at slow. The planted fault array_shrunk
drops segment c (six cells to four), which takes OP1dB at slow to 10.9 dBm,
under the row. The core draws 43.5 mA at tt from vcc with the stand-in bias
(.op of the sparams bench circuit in a scratch deck that was not kept).

5 Resonance against the size of a shunt inductor
------------------------------------------------

Each shunt inductor design was resized by a factor on its inductance, with
the diameter found from the current-sheet expression. The two resonator
designs were resized in all three segments at once, and Li and Lo alone. The
resonance is taken as the frequency of the largest S21 in a linear sweep from
10 to 60 GHz in 0.1 GHz steps, added to the sparams bench (run:
``murpacells.study inductors`` of 2026-12-21, which also holds fast and the
factors that the table leaves out). The table lists S21 at 28 GHz and the
resonance at tt and slow.

==========  ======  ==========  ==========  ============  ============  ==========
Inductor    Factor  S21 tt      S21 slow    Peak tt       Peak slow     S11 slow
==========  ======  ==========  ==========  ============  ============  ==========
design      1       19.3 dB     15.4 dB     27.4 GHz      26.3 GHz      -21.1 dB
Lout1 to 3  0.5     11.4 dB     9.1 dB      37.4 GHz      35.5 GHz      -16.9 dB
Lout1 to 3  0.7     16.3 dB     13.3 dB     32.0 GHz      30.6 GHz      -18.7 dB
Lout1 to 3  1.4     18.1 dB     14.4 dB     24.0 GHz      23.2 GHz      -19.2 dB
Lout1 to 3  2       16.2 dB     12.9 dB     21.3 GHz      20.5 GHz      -17.8 dB
Lin1 to 3   0.5     14.0 dB     10.8 dB     30.0 GHz      28.5 GHz      -8.2 dB
Lin1 to 3   2       19.5 dB     16.1 dB     27.0 GHz      25.8 GHz      -12.5 dB
Li          0.5     16.3 dB     12.9 dB     28.5 GHz      28.4 GHz      -5.8 dB
Li          2       19.1 dB     15.0 dB     27.3 GHz      26.1 GHz      -6.9 dB
Lo          2       19.0 dB     15.5 dB     30.5 GHz      29.7 GHz      -20.5 dB
==========  ======  ==========  ==========  ============  ============  ==========

The output resonators set the band. Halving Lout1 to Lout3 (d = 69.3 um)
moves the peak to 37.4 GHz at tt and 35.5 GHz at slow and takes S21 at slow
to 9.1 dB, the only case under the 10 dB row. Lout at 2 moves the peak as far
down but leaves 12.9 dB, and halving Lin1 to Lin3 leaves 10.8 dB. No size of
Li or Lo from 0.5 to 2 takes S21 at slow under 12.8 dB, and Lo cannot be
halved, because its diameter would fall under the PCell's least diameter.
Halving Li takes S11 to -5.8 dB at slow, which the s11 row would catch. The
design itself peaks 0.6 GHz (tt) and 1.7 GHz (slow) below 28 GHz. At Lout
0.5 the S21 curve is flat within 0.3 dB from 32.5 to 40 GHz at slow, so the
peak frequency of that case is coarse.

The planted fault inductor_size halves Lout1 to Lout3. ``signoff run
signoff/driver.toml -D spacing=ci`` of 2026-12-21 reports it caught by the
s21 row on the schematic (9.09 dB at slow).

6 Bench method and time
-----------------------

6.1 Supplies and DC power
~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench feeds vcc, iref and the cascode node through the bond-wire model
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
the vcc source's current, v(vcas_feed) with the cascode source's, and the
bias stand-in's node with its sense source's, each with its sign. Each bench
prints ``vcc_sag_mv``, the fall of the mean on-chip vcc from its first level
to its last. In the run of section 7 it is 1.7 to 4.3 mV over the compression
levels and 4.9 to 9.1 mV over the efficiency levels, which is the rise of the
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

The compression bench holds a reference 15 dB below the nominal input 1 dB
point (-1.5 dBm at tt) and then 2 dB steps from 6 dB below to 4 dB above it.
The 1 dB point lies between -5.5 and -3.5 dBm at fast and between -1.5 and
0.5 dBm at slow, so every corner has a step below and above it. The
efficiency bench continues these levels in 1 dB steps to 10.5 dBm and prints
``pae_peak_pct`` only when the highest PAE lies between its first and last
level. The devices bench holds 1 dB steps from -7.5 to 4.5 dBm, as before.

6.4 Time step
~~~~~~~~~~~~~

ngspice steps at most half the output grid (0.89 ps). The table lists the
figures at tt with the step at the full grid, at half and at a quarter, and
the wall time of one run on one ngspice thread with two other runs beside it
on this 8-core machine (run: ``murpacells.study timing`` of 2026-12-21).

==========================  ========  ========  =========================
Run at tt                   Step      Time      Figure
==========================  ========  ========  =========================
compression, 2 dB steps     1.79 ps   16.9 s    OP1dB 16.988 dBm
compression, 2 dB steps     0.89 ps   25.3 s    OP1dB 16.934 dBm
compression, 2 dB steps     0.45 ps   47.8 s    OP1dB 16.913 dBm
compression, 1 dB steps     0.89 ps   46.6 s    OP1dB 16.955 dBm
efficiency                  1.79 ps   46.7 s    peak PAE 29.12 %
efficiency                  0.89 ps   71.7 s    peak PAE 28.31 %
efficiency                  0.45 ps   121.1 s   peak PAE 28.26 %
two-tone, 1 GHz             1.79 ps   31.1 s    p2t 14.367 dBm
two-tone, 1 GHz             0.89 ps   57.0 s    p2t 14.273 dBm
two-tone, 1 GHz             0.45 ps   96.0 s    p2t 14.262 dBm
==========================  ========  ========  =========================

At the full grid OP1dB reads 0.054 dB and p2t 0.094 dB above the half step,
which misses the 0.05 dB that would allow the coarser step, and peak PAE reads
0.8 points high. At half the grid the quarter step moves OP1dB by 0.021 dB,
p2t by 0.011 dB and peak PAE by 0.04 points, so the benches use 0.89 ps. The
first study of 2026-12-20 had found the full grid within 0.045 dB, because
the linear interpolation of section 6.2 read low by about as much as the
coarse step read high. The 2 dB steps move OP1dB by 0.021 dB at tt and by
0.026 dB at slow against 1 dB steps (14.618 against 14.644 dBm).

One compression run takes 25 s and one efficiency run 72 s at tt. The CI
budget of the architecture, section 10, assumed 40 s for one compression run
on the extracted driver, and the schematic takes less than that even at the
finer step. The same bench took 38.5 s at 1.79 ps on 2026-12-20 with the 1 uH
feed and 16.9 s here, and what made that difference was not measured. The
whole driver
configuration, with 40 samples each of sparams and compression and the
sparams, compression, efficiency, devices and two-tone benches at three
corners, took 36.9 CPU minutes (5 minutes 31 seconds on eight cores) in the
run of section 7. A clean clone of commit 8949206 ran ``.ci/run`` in 24 min
9 s pinned to two cores (``taskset -c 4,5``, with two other runs of it on
other cores), of which the unit tests took 4 min 23 s and the driver's spec
check 14 min 36 s. The architecture, section 10, records 31 min 43 s for
the tree before these bench changes, with 17 min 23 s for the driver's spec.

The two-tone levels span 11 dB, not the 6 dB first planned, because the drive
at which IMD3 reaches -25 dBc lies at -4.3 dBm at tt, -0.7 dBm at slow and
-9.1 dBm at fast (section 7).

7 Figures at the corners
------------------------

The figures of ``signoff run signoff/driver.toml -D spacing=ci`` on the
schematic (run of 2026-12-21, report in ``build/signoff/driver-ci/``) are
listed below. Every binding row that has a bench is met on the schematic at
every corner. The rows hold on the extracted netlist only once a layout
exists, so signoff reports each of them as open.

==========================  ==========  ==========  ==========  ==============
Row (limit)                 tt          slow        fast        Mismatch, 40
==========================  ==========  ==========  ==========  ==============
s21 (at least 10 dB)        19.27       15.36       23.54       18.76 least
s11 (at most -10 dB)        -38.26      -21.12      -23.07
mu (at least 1.001)         1.0197      1.0237      1.0151
op1db (at least 13 dBm)     16.93       14.62       17.60       16.33 least
p2t at 1 GHz (10 dBm)       14.27       13.45       14.25
pae_peak (stretch, 30 %)    28.31       26.49       27.13
pae_2t (stretch, 15 %)      14.18       13.70       12.43
vce_peak (stretch, 3.8 V)   5.72        4.10        7.65
==========================  ==========  ==========  ==========  ==============

The least mu falls at 0.1 GHz, the lower end of the sweep, at every corner.
The rows iq and iq_mc have no bench until the bias cell exists. The side
figures of the same run are listed below.

==========================  ==========  ==========  ==========
Figure                      tt          slow        fast
==========================  ==========  ==========  ==========
gain at the reference       19.27 dB    15.33 dB    23.64 dB
PAE at the 1 dB point       22.99 %     17.17 %     22.89 %
peak PAE at its drive       4.5 dBm     8.5 dBm     0.5 dBm
psat (largest output)       20.41 dBm   19.34 dBm   20.76 dBm
Q1 VCE peak                 1.54 V      1.41 V      1.77 V
Q2 VCE peak                 5.72 V      4.10 V      7.65 V
cascode shift               0.04 mV     0.01 mV     0.09 mV
==========================  ==========  ==========  ==========

The devices bench drives 1 dB steps to 4.5 dBm, which is 5 dB past the 1 dB
point at tt. vce_peak_v is the highest instantaneous VCE of the twelve HBTs,
and each HBT's own peak is printed beside it. Q2 exceeds the 3.8 V of the
stretch row at every corner, and Q1 exceeds the 1.4 V that the project row
q1_vce_peak will allow. The cascode node is held by an ideal source through
the bond wire here, so the small shift says nothing yet about the regulator.

The 100 MHz two-tone run (``make twotone-full``, 0.5 dB steps over 11 dB,
27 ns dwell and 20 ns window, runs of 2026-12-21, about 7 minutes each on one
thread) gives the figures below, beside the 1 GHz ones of the table above.

========  =====================  =====================  =====================
Corner    p2t at 100 MHz         p2t at 1 GHz           pae_2t at 100 MHz
========  =====================  =====================  =====================
tt        14.60 dBm              14.27 dBm              15.1 %
slow      13.44 dBm              13.45 dBm              13.6 %
fast      14.66 dBm              14.25 dBm              13.5 %
========  =====================  =====================  =====================

At 100 MHz p2t is 0.0 to 0.4 dB higher than at 1 GHz, not lower as the
thermal ripple of finding 11 of the design review would make it on its own.
This run is on the schematic only.

8 Open points
-------------

- The bias cell and the cascode regulator are stand-ins in the testbenches,
  so iq, iq_mc and the cascode shift are not held yet. Q1 reaches 1.77 V of
  VCE at fast under the devices drive with an ideal cascode node, above the
  1.4 V that its row will hold.
- PAE misses both stretch rows (26.5 % peak at slow against 30 %, and
  12.4 % at IMD3 = -25 dBc at fast against 15 %).
- The 100 MHz two-tone run has been made on the schematic only.
- No layout exists, so no row is held on an extracted netlist.
- The driver loses 2.0 to 2.4 dB of OP1dB against the core's load-pull, of
  which 1.1 dB is the output network.
