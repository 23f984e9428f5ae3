# sc12t

sc12t is a standard-cell library for the SkyWater SKY130 process on its own 12-track row
(4.08 um tall, site `sc12t_site` of 0.46 x 4.08 um). It is built around a Razor
timing-speculation register, `razor_dfxtp_1`, and an 8-bit adder stage placed between two banks of
Razor registers. The stage is drawn once as eight pitch-matched slices and once synthesised and
routed by OpenROAD on the same cells, so that the two can be compared from -40 to 125 C and the
tiled stage can be swept down in supply.

The library is at its first step. The row template and the cells `inv_1`, `tap_1`, `fill_1` and
`fill_2` are drawn, extracted and signed off for layout. Every other cell, bench and block of the
plan is listed as open in `signoff/pending`.

## Set-up

You need a machine with the SKY130 PDK in `$PDK_ROOT` and the open-source flow tools on `PATH`
(Magic, Netgen, KLayout, ngspice, OpenROAD, Yosys) and Python 3.11. Two commands set everything up:

| command | what it does |
|---|---|
| `make` | installs the Python packages into `.venv`, builds every view and runs the sign-off |
| `make test` | the same, with the unit tests first; this is what CI runs |

`make cells` builds only the layouts and LEF views, `make unit` runs only the unit tests, and
`make lef` copies the rebuilt LEF views over the committed ones after you change a layout.

## Sign-off

The installed `signoff` command is a required tool. It is the project's sign-off and judges what
the project builds: DRC in Magic and KLayout, abutment, LVS, extraction, LEF, originality and, once
Liberty exists, the models. The project never edits or wraps its checks. Run it from the repository
root:

    signoff run signoff/cells.toml

Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason. That list also holds every cell, bench,
block and fault of the plan that is not built yet, so no release is made while it has a row. CI
prints it at the end of every run.

## Where things are

| path | contents |
|---|---|
| `tech/template.toml` | every number of the row template, read by every generator |
| `tech/sky130_rules.toml` | the kit rules that the generators draw to |
| `tech/lclayout_sky130.py` | the LibreCell lclayout technology file for SKY130 |
| `cells/` | each cell's CDL schematic, its gdstk generator and its lclayout placement |
| `sc12t/` | the Python package: layout finishing, drawing helpers, LEF writer |
| `lef/` | committed LEF views, compared with the rebuilt ones at sign-off |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | row template, layout routes, CI budget, design review, and the specification of the Razor adder stage |
| `tests/` | unit tests and their inputs |
| `build/` | everything built (GDS, rebuilt LEF, sign-off reports); never committed |

Build results land in `build/gds/NAME.gds` and `build/lef/NAME.lef`. Sign-off reports land in
`build/signoff/cells/`, with `report.json` holding the verdict and the figures.
