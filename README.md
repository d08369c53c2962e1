# murpacells

murpacells is a Python library of IHP SG13G2 layout primitives for SiGe power stages, and the 28 GHz cascode driver stage that is built from them. Each primitive is a KLayout generator that draws the cell from the kit's PCells and writes, from the same parameters, the SPICE schematic that LVS reads. Each primitive is characterised by an xschem testbench, which CACE runs directly and which a converter turns into the deck that signoff runs.

## 1 Set-up and use

Two commands do everything on a fresh machine of the project's kind (the PDK in `$PDK_ROOT/ihp-sg13g2`, with KLayout, xschem, ngspice, Magic and netgen on the path):

| Command     | Does                                                                                 |
|-------------|--------------------------------------------------------------------------------------|
| `make`      | builds every layout and schematic netlist, converts the testbenches, and characterises hbt_cell at the three locked corners with CACE |
| `make test` | the above, the unit tests, and `signoff run signoff/primitives.toml`                  |

CI runs `.ci/run`, which installs the Python packages and then calls `make test`. CACE 2.13 is installed from PyPI into `build/venv-cace` on first use.

## 2 Sign-off

The project needs the `signoff` command of the machine. It judges DRC, LVS, extraction and the specification rows after extraction at every corner. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items that all stand in `signoff/pending`, the one list of open items, which `.ci/run` prints.

## 3 Cells

The cells built so far are listed below.

| Cell        | npn13G2 | Ports              | Rows in signoff/primitives.toml        |
|-------------|---------|--------------------|----------------------------------------|
| hbt_cell_s  | Nx = 4  | in, out, vcas, gnd | hbt_s21_s, hbt_iq_s                    |
| hbt_cell_m  | Nx = 7  | in, out, vcas, gnd | hbt_s21_m, hbt_iq_m                    |
| hbt_cell_l  | Nx = 10 | in, out, vcas, gnd | hbt_s21_l, hbt_iq_l                    |

The generator also draws every other emitter count, as hbt_cell_nx1 to hbt_cell_nx10. The seven counts that no named size covers (Nx = 1, 2, 3, 5, 6, 8 and 9) are cells of signoff/primitives.toml and are held for drc, lvs and pex, with no spec row.

## 4 Repository

The repository is laid out as follows.

| Path          | Contents                                                        |
|---------------|-----------------------------------------------------------------|
| murpacells/   | the library: kit paths, layout generators, bench converter      |
| xschem/       | symbols and testbenches (tb/)                                    |
| cace/         | CACE datasheets                                                  |
| signoff/      | signoff configurations, the locked limits and the pending list  |
| tests/        | pytest tests, with cases/ for the inputs the project writes      |
| doc/          | cell datasheets and the design review table                      |

Built files go to `build/` and are never committed.
