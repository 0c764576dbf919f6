# serac-miller

serac-miller sizes, draws and signs off three-stage nested-Miller OTAs whose input stage is class AB through a nonlinear current mirror (triode devices M3b to M6b under M3a to M6a). Its first block is `ota3`, a fully differential OTA on SKY130 (lvt devices, 1.2 V), built cell by cell. This release holds the class AB input stage: the input pair with its tail, the nonlinear mirror, the stage-1 loads and the stage that joins them, each drawn with the project's own primitives and carried through DRC, LVS and RC extraction.

## Commands

Both commands do their own set-up on a fresh machine (a virtual environment in `.venv` with numpy, scipy, sympy, klayout and pytest from PyPI).

| command | does |
|---|---|
| `make signoff` | writes every schematic and layout from `designs/ota3/sizing.json`, runs the ring and layer check, then `signoff run signoff/ota3.toml` |
| `make test` | the project's pytest tests |

`bash .ci/run` does both from a clean state and prints `signoff/pending`. Smaller targets are `make netlist`, `make layout` and `make check-layout`. A bench can be run by hand with `signoff sim signoff/ota3.toml stage1 --corner tt` (add `--schematic` for the schematic netlist).

## Tools

The machine must provide ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the sign-off command that the project needs and does not build. `signoff` judges DRC, LVS, extraction, the specification rows at every corner, the faults and the lock. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout

| path | holds |
|---|---|
| `serac_miller/` | the tool: sizing record, netlist writer, command line |
| `serac_miller/layout/` | layers and rules, primitives, placement, router, blocks, GDS writer, ring and layer check |
| `designs/ota3/sizing.json` | device sizes (hand-written first sizes of the input stage) |
| `cells/` | SPICE schematics, written by `serac-miller netlist` |
| `benches/` | ngspice testbenches |
| `signoff/` | `ota3.toml`, the locked `ota3.limits.toml`, `pending` |
| `tests/` | pytest, with `cases/` (inputs written here) and `faults/` (deliberate test bugs) |
| `doc/` | design notes of the input stage, design review table |

GDS goes to `build/gds/` and is never committed.
