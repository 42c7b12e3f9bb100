# BOSK

BOSK is a cell library for IHP SG13G2 of transmission-gate and clocked tri-state cells: muxes, tri-state drivers,
C2MOS latches and master-slave flip-flops. Each cell is a recipe of five primitive device groups (`tgate`,
`clkinv`, `tristack`, `inv`, `keeper`). A C++17 core places the devices on a symbolic grid of 0.48 um gate columns
and 0.42 um rows, routes the nets on GatPoly, Metal1 and Metal2, and returns polygons on the kit's layers. A KLayout
PCell library named `BOSK` drives the core through its C API and writes the GDS. The cells are single-height
(3.78 um, CoreSite) and abut the kit's sg13g2_stdcell cells.

## Quick start

| command | what it does |
|---|---|
| `make` | builds the core, draws every cell, writes the LEF, characterises the cells into Liberty, writes the Verilog and runs `signoff run signoff/bosk.toml` |
| `make test` | builds the core, draws the cells, extracts the characterised ones and runs the pytest suite |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the open-items list `signoff/pending`, which also holds every cell, bench and fault of the plan that is not
built yet.

## Tools

The project needs these tools on the path, as the `chip` machine provides them: `signoff` (the sign-off command),
KLayout with its Python module (`$PYTHON_EXE`), Magic, Netgen, ngspice, Icarus Verilog, OpenROAD, OpenSTA (`sta`), CMake and g++,
the ihp-sg13g2 kit under `$PDK_ROOT`, and the OpenROAD flow scripts under `$FLOW_HOME`, whose ihp-sg13g2 platform
gives the Metal2 tracks and the power grid that the cells are drawn for and routed with in the tests. `.ci/run` installs the Debian packages and the Python test packages and then runs
`make test` and `make`.

Three variables must be set before `make` or `make test`. On this machine they are

```sh
export PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3 FLOW_HOME=/opt/orfs/flow
```

`PDK_ROOT` is the folder that holds `ihp-sg13g2`, and `PYTHON_EXE` is a Python that imports KLayout's module
`klayout.db`. The test virtual environment `.venv` is made from `PYTHON_EXE`.

## Using the PCells in KLayout

`pcells/` is a KLayout package folder. Name it in `KLAYOUT_PATH` beside the kit's folder, and KLayout registers the
library `BOSK` at start-up, next to the kit's `SG13_dev`. From the root of the checkout:

```sh
make core
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/pcells klayout
```

The library holds the five primitives (`inv`, `clkinv`, `tristack`, `tgate`, `keeper`) as PCells, and a saved
layout with BOSK instances opens with live PCells. The package loads the core from `BOSK_LIB` when that
variable names a `libbosk.so`, and otherwise from `build/core/libbosk.so` of this checkout. The parameters, their
ranges and what a refused variant holds are given in the document "PCell library" in `doc/`.

## Cells

| cell | function | sites | area (um2) | delay (ps) | worst leakage (pW) | kit cell | kit area (um2) | kit delay (ps) | kit worst leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|
| TINV_X1 | Z = !A while EN is high, else high impedance | 7 | 12.70 | 231.9 | 166 | sg13g2_einvn_2 | 16.33 | 141.3 | 279 |
| MUX2_X1 | X = S ? A1 : A0 | 14 | 25.40 | 228.7 | 309 | sg13g2_mux2_1 | 18.14 | 234.2 | 274 |
| DLAT_C2MOS_X1 | Q follows D while GATE is high, holds while it is low | 15 | 27.22 | 258.3 | 230 | sg13g2_dlhq_1 | 30.84 | 290.3 | 417 |
| DFF_TGMS_X1 | Q takes D on the rising edge of CLK | 27 | 48.99 | 291.0 | 442 | sg13g2_dfrbp_1 | 52.62 | 313.0 | 652 |
| EBUF_X8 | Z = A while EN is high, else high impedance (double height) | 22 | 79.83 | 122.9 | 1196 | sg13g2_ebufn_8 | 45.36 | 129.9 | 1154 |

The sites and areas were printed by `tools/cell_report.py` and are reported in `doc/first_figures.rst` with that run,
beside the share of the block router's Metal2 tracks that each cell leaves free.

The delays and leakages are those of the typical corner (1.2 V, 25 C), printed by `tools/kit_compare.py` from
`lib/bosk_typ_1p20V_25C.lib` of the commit whose message begins "char: Z tables of the three-state cells" and from the
kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. The delay is the mean of the rise and fall delays from the data input (A or
A0), or for the latch and the flip-flop from the rising edge of GATE or CLK, at an input transition of 0.0966 ns and a
total output net capacitance of 0.039 pF, read linearly between table points where the kit's index differs. The tables
of a three-state output, ours and the kit's, are indexed on that total, which includes the output's own capacitance.
The worst leakage is the largest `leakage_power` state. The kit lists only enabled states for its tri-state cells, and
ours adds each disabled state with Z held at either rail.

The minimum tD-Q of the latch and the flip-flop against their kit cells is judged by the tdq bench on netlists
extracted from the layouts of both cells (document "Specification benches", section "tD-Q"). At tt, DLAT_C2MOS_X1
takes 97.6% of sg13g2_dlhq_1's and DFF_TGMS_X1 80.8% of sg13g2_dfrbp_1's, each on its slower data edge, in the run of
`make views` at the commit whose message begins "tdq bench: offset sweep". The sweep of that run is committed as
`lib/tdq_typ_1p20V_25C.csv`.

## Layout of the repository

| folder | holds |
|---|---|
| `core/` | C++ core (CMake), C API in `core/include/bosk/bosk.h`, generated rule table |
| `pcells/` | KLayout package: the PCell library and ctypes binding in `python/bosk/`, the autorun macro in `pymacros/` |
| `templates/` | single- and double-height templates measured from the kit |
| `cells/NAME/` | recipe, CDL written by hand, Verilog model, pin directions |
| `lef/` | committed LEF, equal to the one `make` builds |
| `char/` | characteriser: ngspice decks from each cell's arcs, runs on a worker pool, Liberty |
| `lib/` | committed Liberty of tt and ss with the capacitance and leakage report of each, equal to the built ones within sign-off's tolerance, and the typical tD-Q sweep of the tdq bench |
| `verilog/` | committed Verilog of the library, with path delays and the setup and hold of each clocked cell from the committed typical Liberty |
| `signoff/` | sign-off configuration, locked specification, open items |
| `tests/` | pytest suite; `cases/` our inputs, `faults/` planted test bugs, `faults/core/` mutants of the core |
| `tools/` | generators |
| `benches/race/`, `benches/tdq/`, `benches/ebuf_enable/` | signoff benches: the race of two flip-flops, the tD-Q sweep of the latch and the flip-flop against the kit's, and EN against A of EBUF_X8; `benches/waveforms.py` holds their post scripts' shared readers and measures |
| `benches/study/` | short ngspice studies behind the design review |
| `doc/` | design review, stick diagram, budgets, reports |

After a change that moves a committed view, `make views` copies the built LEF over `lef/bosk.lef`.
The rule table is regenerated with `python3 tools/gen_rules.py`, and the templates with
`$PYTHON_EXE templates/measure_kit.py` and `$PYTHON_EXE templates/measure_kit.py --double`, which run OpenROAD on
the platform's power grid under `$FLOW_HOME` to measure the rail via stack.
