# murpacells

murpacells is a Python library of IHP SG13G2 layout primitives for SiGe power stages, and the 28 GHz cascode driver stage that is built from them. Each primitive is a KLayout generator that draws the cell from the kit's PCells and writes, from the same parameters, the SPICE schematic that LVS reads. Each primitive is characterised by an xschem testbench, which CACE runs directly and which a converter turns into the deck that signoff runs.

## 1 Set-up and use

Two commands do everything on a fresh machine of the project's kind (the PDK in `$PDK_ROOT/ihp-sg13g2`, with KLayout, xschem, ngspice, Magic and netgen on the path):

| Command     | Does                                                                                 |
|-------------|--------------------------------------------------------------------------------------|
| `make`      | builds every layout and schematic netlist, converts the testbenches, and characterises hbt_cell at the three locked corners with CACE |
| `make test` | the above, the unit tests, the project's layout checks (`make check-layout`, `make check-nets`), `signoff run signoff/primitives.toml` and `signoff run signoff/driver.toml -D spacing=ci` |

CI runs `.ci/run`, which installs the Python packages, builds with `make -j2 all` and then calls `make test`. CACE 2.13 is installed from PyPI into `build/venv-cace` on first use.

## 2 Sign-off

The project needs the `signoff` command of the machine. It judges DRC, LVS, extraction and the specification rows after extraction at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items that all stand in `signoff/pending`, the one list of open items, which `.ci/run` prints.

## 3 Cells

The cells built so far are listed below. Each has a datasheet in `doc/`.

| Cell              | Contents                         | Ports              | Rows in signoff/primitives.toml |
|-------------------|----------------------------------|--------------------|---------------------------------|
| hbt_cell_s        | npn13G2 cascode, Nx = 4          | in, out, vcas, gnd | hbt_s21_s, hbt_iq_s             |
| hbt_cell_m        | npn13G2 cascode, Nx = 7          | in, out, vcas, gnd | hbt_s21_m, hbt_iq_m             |
| hbt_cell_l        | npn13G2 cascode, Nx = 10         | in, out, vcas, gnd | hbt_s21_l, hbt_iq_l             |
| cmim_array_s      | cap_cmim, 1 x 1 units of 25 um   | top, bot           | cmim_c_s, cmim_q_s              |
| cmim_array_m      | cap_cmim, 2 x 2 units            | top, bot           | cmim_c_m, cmim_q_m              |
| cmim_array_l      | cap_cmim, 4 x 4 units            | top, bot           | cmim_c_l, cmim_q_l              |
| rppd_array_s      | rppd, 1 segment of 10 ohm        | a, b, gnd          | rppd_r_s                        |
| rppd_array_m      | rppd, 2 segments in series       | a, b, gnd          | rppd_r_m                        |
| rppd_array_l      | rppd, 4 segments in series       | a, b, gnd          | rppd_r_l                        |
| damped_bypass_s   | cmim_array 1 x 1, 4 segments     | node, gnd          | bypass_z28_s, bypass_zpeak_s    |
| damped_bypass_m   | cmim_array 2 x 2, 2 segments     | node, gnd          | bypass_z28_m, bypass_zpeak_m    |
| damped_bypass_l   | cmim_array 4 x 4, 1 segment      | node, gnd          | bypass_z28_l, bypass_zpeak_l    |
| cell_array_s      | 2 x hbt_cell_l, TopMetal2 feeds  | in, out, vcas, gnd | array_s21_s, array_amp_spread_s, array_phase_spread_s |
| cell_array_m      | 4 x hbt_cell_l                   | in, out, vcas, gnd | array_s21_m, array_amp_spread_m, array_phase_spread_m |
| cell_array_l      | 8 x hbt_cell_l                   | in, out, vcas, gnd | array_s21_l, array_amp_spread_l, array_phase_spread_l |
| guard_ring_s      | substrate ring round 10 um       | gnd                | ring_rfar_s                     |
| guard_ring_m      | substrate ring round 30 um       | gnd                | ring_rfar_m                     |
| guard_ring_l      | substrate ring round 60 um       | gnd                | ring_rfar_l                     |
| ground_shield_s   | Metal1 to Metal3, 20 x 50 um, TopMetal2 line | gnd, line | shield_c_s                 |
| ground_shield_m   | Metal1 to Metal3, 40 x 100 um    | gnd, line          | shield_c_m                      |
| ground_shield_l   | Metal1 to Metal3, 80 x 200 um    | gnd, line          | shield_c_l                      |
| inductor_s        | inductor2, 105 pH, 1 turn        | la, lb, gnd        | ind_l_s, ind_q_s                |
| inductor_m        | inductor2, 248 pH, 1 turn        | la, lb, gnd        | ind_l_m, ind_q_m                |
| inductor_l        | inductor2, 508 pH, 2 turns       | la, lb, gnd        | ind_l_l, ind_q_l                |
| topmetal_line_s   | TopMetal2 line, 50 x 10 um, over a shield | a, b, gnd | none yet                         |
| topmetal_line_m   | TopMetal2 line, 100 x 10 um      | a, b, gnd          | none yet                        |
| topmetal_line_l   | TopMetal2 line, 200 x 10 um      | a, b, gnd          | none yet                        |

The generators also draw every other size they accept. hbt_cell takes every emitter count as hbt_cell_nx1 to hbt_cell_nx10, and cell_array takes n2 to n8 cells. The inductor, line, ring, shield, array and bypass generators take any size within the kit's range, written into the cell's name as keys and values (inductor_w5_d60p1 is an inductor2 with w = 5 um and d = 60.1 um), with the ranges in doc/primitives.rst section 5 and doc/passives.rst section 4. The sizes that no named size covers (hbt_cell Nx = 1, 2, 3, 5, 6, 8 and 9, cell_array_n3, _n5, _n6 and _n7, and the off-grid cells that `python3 -m murpacells.layout.catalogue` lists, among them every size of the driver's schematic) are cells of signoff/primitives.toml and are held for drc, lvs (or `make check-nets`) and pex, with no spec row.

signoff's lvs refuses guard_ring, ground_shield and topmetal_line, whose schematics hold no device, and signoff can't extract a line whose two ports are one net. It holds the project's extraction of inductor_m and inductor_l to half of Magic's wiring capacitance, which counts the spiral that the inductor2 model already carries. Each of these stands in signoff/pending as a 'tool:' row, so `signoff run signoff/primitives.toml` ends in SIGNOFF OPEN. `make check-nets` stands in for the lvs of the cells with no device.

The inductor cells are simulated with the project's lumped inductor2 model (`build/models/passives.lib`, doc/passives.rst), whose skin term is checked against a filament solve of the trace's cross-section (`python3 -m murpacells.filament --table`), on the netlist that `murpacells.extract` writes with klayout-pex (doc/extraction.rst). kpex runs in its own Python 3.12 venv, `build/venv-kpex`, which `.ci/run` creates with `make kpex`.

## 4 Driver stage

The 28 GHz driver is drawn in `xschem/driver.sch`: six hbt_cell_l unit cells in three segments, shunt resonators of inductor2 at each segment's input and output, and an L-C-L pi match at each side. A bias cell (`xschem/bias.sch`) sets the base voltage from a replica of the Q1 devices fed by an sg13_lv mirror of iref, and holds the cascode node with a VBE-multiplier shunt regulator. `make driver` writes its schematic netlist, `build/netlists/driver.spice`, whose ports are rf_in, rf_out, vcc, iref (100 uA into the pin) and gnd. doc/design.rst holds the design study and the figures at the corners.

The benches are `xschem/tb/sparams.sch`, `compression.sch`, `efficiency.sch`, `devices.sch`, `twotone.sch`, `quiescent.sch` (iq and the bias nodes at rest), `powerup.sch` (the largest terminal-pair voltage of every sg13_lv device with iref at 100 uA and at 0, probed from the LVS schematic) and `pulse_line.sch` (antiphase pulses between unit cells and segments on the line-aware netlist, run by `python3 -m murpacells.pulse`, which gives no figure yet; doc/design.rst section 8.4). The stepped-drive benches feed the chip through a 1 nH supply feed that settles within one drive level, count the DC power of every source at its own terminal, and print the sag of the on-chip vcc. Peak PAE comes from the efficiency bench, which continues the compression levels past the PAE maximum and runs at the three corners only. The two-tone testbench is converted once for each spacing, `build/benches/twotone_ci.spice` at 1 GHz and `twotone_full.spice` at 100 MHz. A plain `signoff run signoff/driver.toml` runs the 100 MHz deck, and CI passes `-D spacing=ci`. `make twotone-full` runs the 100 MHz bench on the schematic at each corner, and `make study` runs the design sweeps of doc/design.rst, among them mu from 1 MHz (`python3 -m murpacells.study stability`); neither is part of CI. The driver's layout is drawn from its netlist by `murpacells/layout/driver.py` (`make driver`, doc/layout.rst), with its LEF abstract written by Magic (`make lef`, committed as `lef/driver.lef`). signoff holds it and two off-grid drivers (one segment fewer, and the output resonators at the inductor_size factor, `make off-drivers`) to drc and lvs. The layout is drawn and has no extraction of its own yet (signoff's pex fails), and with the extracted driver_core its wiring capacitance on core_out moves the output resonance below the band, so op1db and p2t fail at tt and slow. Every row stands open in signoff/pending with its figure on the schematic, and `signoff sim signoff/driver.toml BENCH --schematic` still runs any bench on the schematic.

## 5 Repository

The repository is laid out as follows.

| Path          | Contents                                                        |
|---------------|-----------------------------------------------------------------|
| murpacells/   | the library: kit paths, layout generators (the driver's among them), bench converter, passive models and their filament solve, extraction, layout checks, the ring figure, RF figures from waveforms (rf.spectrum), the driver's schematic netlister, its line-aware form and pulse bench, and its design sweeps (study) |
| xschem/       | symbols and testbenches (tb/)                                    |
| cace/         | CACE datasheets                                                  |
| signoff/      | signoff configurations, the locked limits and the pending list  |
| tests/        | pytest tests, with cases/ for the inputs the project writes and faults/ for the planted faults |
| lef/          | the driver's LEF abstract, generated by `make lef` and held equal to the built one by signoff |
| doc/          | cell datasheets, the driver's design study and layout, and the design review table |

Built files go to `build/` and are never committed.
