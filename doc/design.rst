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
``build/study/`` and were made on 2026-12-20 on this machine.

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
is listed below (run: ``murpacells.study loadpull``). The core's output is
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

The driver reaches 2.3 to 2.8 dB less OP1dB than the core alone. The output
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
above, the driver gives the figures below (run: ``murpacells.study cells``,
the CI compression bench). The smaller counts keep the six-cell match and
only drop cells.

=======  =====================  =====================  =====================
Cells    OP1dB at tt            OP1dB at slow          Gain at slow
=======  =====================  =====================  =====================
6        16.6 dBm               14.2 dBm               15.2 dB
4        13.7 dBm               10.6 dBm               12.7 dB
3        10.8 dBm               8.0 dBm                10.7 dB
2        6.9 dBm                4.1 dBm                6.2 dB
=======  =====================  =====================  =====================

Six cells leave 1.2 dB of margin at slow. The planted fault array_shrunk
drops segment c (six cells to four), which takes OP1dB at slow to 10.6 dBm,
under the row. The core draws 43.5 mA at tt from vcc with the stand-in bias
(.op of the sparams bench circuit in a scratch deck that was not kept).

5 S21 against the size of a shunt inductor
------------------------------------------

One inductor of each kind was resized by a factor on its inductance, with the
diameter found from the current-sheet expression (run:
``murpacells.study inductors``, the sparams bench). The table lists S21 at
28 GHz, against 19.3 dB at tt and 15.4 dB at slow for the design.

==========  ========  ===============  ===============  ===============
Inductor    Factor    S21 at tt        S21 at slow      S11 at slow
==========  ========  ===============  ===============  ===============
Li          0.5       16.3 dB          12.9 dB          -5.8 dB
Li          2         19.1 dB          15.0 dB          -6.9 dB
Lin1        0.5       17.6 dB          13.8 dB          -12.6 dB
Lout1       0.5       17.1 dB          14.0 dB          -19.3 dB
Lout1       2         18.9 dB          15.0 dB          -20.2 dB
Lo          0.7       19.1 dB          15.0 dB          -21.8 dB
Lo          2         19.0 dB          15.5 dB          -20.5 dB
==========  ========  ===============  ===============  ===============

Lo cannot be halved, since its diameter would fall under the PCell's least
diameter. No factor from 0.5 to 2 takes S21 under the 10 dB row, because the
matches have a loaded Q near 1 (finding 6 of the design review). The planted
fault inductor_size halves Li, which moves S21 most (to 12.9 dB at slow),
and it is not caught by the s21 row. It stands as a listed miss in
signoff/pending, and the design is not changed to catch it. The same change
takes S11 to -5.8 dB, which the s11 row would catch.

6 Bench time and time step
--------------------------

The compression and two-tone benches run a stepped drive with an 11 ns dwell
and a window of 14 periods (compression) or 2 ns (two-tone at 1 GHz) at each
level, on a grid of one twentieth of the 28 GHz period (1.79 ps). The table
lists the wall time of one run on one ngspice thread with one other run
beside it on this 8-core machine, and the figure that each gave (run:
``murpacells.study timing``).

==================================  ========  ========  =====================
Run at tt                           Step      Time      Figure
==================================  ========  ========  =====================
compression, 2 dB steps (CI)        1.79 ps   38.5 s    OP1dB 16.570 dBm
compression, 2 dB steps             0.89 ps   64.6 s    OP1dB 16.615 dBm
compression, 1 dB steps             1.79 ps   62.9 s    OP1dB 16.644 dBm
compression, 1 dB steps             0.89 ps   104.5 s   OP1dB 16.693 dBm
two-tone, 1 GHz                     1.79 ps   64.7 s    p2t 14.110 dBm
two-tone, 1 GHz                     0.89 ps   99.6 s    p2t 14.091 dBm
==================================  ========  ========  =====================

The coarse step moves OP1dB by 0.045 dB and p2t by 0.019 dB, within the
0.05 dB that allows it, so the benches use 1.79 ps. The compression bench
steps its levels by 2 dB rather than the 1 dB first planned, because 43 runs
of 63 s do not fit the CI time on two cores. That moves OP1dB by 0.074 dB at
tt and by 0.065 dB at slow (14.249 against 14.314 dBm). One CI compression
run takes 38.5 s, which misses the 30 s target by 8.5 s.

The two-tone levels span 11 dB, not the 6 dB first planned, because the drive
at which IMD3 reaches -25 dBc lies at -4.3 dBm at tt, -0.8 dBm at slow and
-9.2 dBm at fast (a first run of the CI two-tone deck with its span widened
to 12 dB, at each corner, in a scratch copy that was not kept).

7 Figures at the corners
------------------------

The figures of ``signoff run signoff/driver.toml -D spacing=ci`` on the
schematic (run of 2026-12-20, report in ``build/signoff/driver-ci/``) are
listed below. Every binding row that has a bench is met on the schematic at
every corner. The rows hold on the extracted netlist only once a layout
exists, so signoff reports each of them as open.

==========================  ==========  ==========  ==========  ==============
Row (limit)                 tt          slow        fast        Mismatch, 40
==========================  ==========  ==========  ==========  ==============
s21 (at least 10 dB)        19.27       15.36       23.54       18.76 least
s11 (at most -10 dB)        -38.26      -21.12      -23.07
mu (at least 1.001)         1.0197      1.0237      1.0151
op1db (at least 13 dBm)     16.57       14.25       17.22       15.86 least
p2t at 1 GHz (10 dBm)       14.11       13.23       14.12
pae_peak (stretch, 30 %)    27.2        21.3        26.8
pae_2t (stretch, 15 %)      13.9        13.3        12.4
==========================  ==========  ==========  ==========  ==============

The least mu falls at 0.1 GHz, the lower end of the sweep, at every corner.
The rows iq and iq_mc have no bench until the bias cell exists. The stretch
row vce_peak names a figure of the compression bench, which prints only port
figures (finding 7 of the design review), so it is not measured. The devices
bench prints the VCE of each HBT and the cascode shift, and no row reads it
until the bias cell's rows are added. Driven to 5 dB past the 1 dB point it
gives the figures below (``signoff sim signoff/driver.toml devices
--schematic``, runs of 2026-12-20).

========  ==============  ==============  ================
Corner    Q1 VCE peak     Q2 VCE peak     Cascode shift
========  ==============  ==============  ================
tt        1.54 V          5.47 V          2.1 mV
fast      1.79 V          7.11 V          2.7 mV
========  ==============  ==============  ================

The cascode node is held by an ideal source through the bond wire here, so
the small shift says nothing yet about the regulator. Q1's VCE exceeds the
1.4 V that the project row q1_vce_peak will allow, and Q2's exceeds the
3.8 V of the stretch row vce_peak, at both corners. The whole driver run took 34 CPU
minutes (5 minutes 13 seconds on eight cores).

The 100 MHz two-tone run (``make twotone-full``, 0.5 dB steps over 11 dB,
27 ns dwell and 20 ns window, runs of 2026-12-20, about 6 minutes each on one
thread) gives the figures below, beside the 1 GHz ones of the table above.

========  =====================  =====================  =====================
Corner    p2t at 100 MHz         p2t at 1 GHz           pae_2t at 100 MHz
========  =====================  =====================  =====================
tt        14.43 dBm              14.11 dBm              14.6 %
slow      13.32 dBm              13.23 dBm              13.3 %
fast      14.59 dBm              14.12 dBm              13.4 %
========  =====================  =====================  =====================

At 100 MHz p2t is 0.1 to 0.5 dB higher than at 1 GHz, not lower as the
thermal ripple of finding 11 of the design review would make it on its own.
This run is on the schematic only.

8 Open points
-------------

- The bias cell and the cascode regulator are stand-ins in the testbenches,
  so iq, iq_mc and the devices figures are not held yet. Q1 reaches 1.79 V
  of VCE at fast under the devices drive with an ideal cascode node, above
  the 1.4 V that its row will hold.
- PAE misses both stretch rows (21.3 % peak at slow against 30 %).
- The 100 MHz two-tone run has been made on the schematic only.
- No layout exists, so no row is held on an extracted netlist.
- The compression bench takes 38.5 s against a 30 s target.
- The driver loses 2.3 to 2.8 dB of OP1dB against the core's load-pull, of
  which 1.1 dB is the output network.
