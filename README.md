# serac-miller

serac-miller sizes, draws and signs off three-stage nested-Miller OTAs whose input stage is class AB through a nonlinear current mirror (triode devices M3b to M6b under M3a to M6a). Its first block is `ota3`, a fully differential OTA on SKY130 (lvt devices, 1.2 V), built cell by cell. This release holds the class AB input stage (the input pair with its tail, the nonlinear mirror, the stage-1 loads and the stage that joins them, each drawn with the project's own primitives and carried through DRC, LVS and RC extraction), the sizing core (the symbolic three-pole model, its compensation formulas and the phase margin of its full response), gm/ID tables swept by the tool, and the sizing of every device of stages 1 to 3 and of both Miller capacitors over the 21 corners. Stages 2 and 3, the Miller capacitors, the bias cell, both switched-capacitor CMFB loops and the top cell `ota3` exist as schematics only; the whole OTA is judged by the loop, cmloop, op, noise, start-up and sh benches on the schematic, where DC gain, phase margin, supply current and the CM loop margin are met at the 21 corners with typical resistors and capacitors (the supply current fails with both low at fs_125_1v32 and ff_125_1v32), the output CM error misses at two corners, and in the flip-around S/H of the sh bench no edge settles, slews at 100 V/us or holds within 0.05 % (`doc/ota3.rst`, `signoff/pending`). The sizing simulates the bias cell alone for each stage's current, models the CMFB 2 loop, checks the CMFB switches and predicts the S/H's slew, settling and held error at every corner, a model compared with the sh bench at four corners (`doc/ota3.rst`, Settling model).

## Sizing core

`serac-miller nmc` takes gm1, gm2, the damping, the phase margin, CL and either Cm1 or the gain-bandwidth, and prints gm3 from equation (9), Cm2 in the leading-order, exact and printed forms, the damping in all three, and the phase margin of the unfactored response:

    serac-miller nmc --gm1 1m --gm2 2m --zeta 0.7 --pm 64 --cl 2p --cm1 0.964p

Values take SPICE suffixes (`m` is milli, `meg` is mega), and `--c1`, `--c2` and `--stage-gain` (dB, one value or three) set the node capacitances and the stage gains of the full response (default 0 F, 0 F, 40 dB). The same fields can come from a TOML file with `--from`. Each result is printed as `name = value unit` in SI units with an exponent that is a multiple of 3.

| command | prints |
|---|---|
| `serac-miller nmc` | gm3, cm1, cm2, cm2_exact, cm2_printed, zeta, zeta_exact, zeta_printed, wn, gbw, pm_eq9, gain_db, ugf_full, pm_full, and the full response at the exact Cm2 |
| `serac-miller nmc-search` | for gm1, gm3, CL, C1, C2 and the stage gains, the gm3/gm2, Cm1 and Cm2 that reach a phase margin and damping on the full response with the highest unity-gain frequency, and what equation (9) would have given |
| `serac-miller slew` | SR2 and SR3 in the device names of Fig. 2, and slew_vus from a slew-then-settling model with the testbench's 10 to 90 % rule |
| `serac-miller nmc-record` | rewrites `doc/nmc_model.rst`, the derivation beside the paper's printed forms |

The phase margin is 180 deg plus the loop-gain phase unwrapped from below the dominant pole, taken at the worst unity crossing. It is negative when the phase reaches -180 deg while the magnitude is still above 1, and a loop whose phase does not start near 0 deg is refused as a sign error. The search holds the damping of the two non-dominant poles of the unfactored denominator.

## Sizing

`make tables` sweeps nfet_01v8_lvt and pfet_01v8_lvt in ngspice at the eleven device conditions of the corner table and writes about 73 MB of gm/ID tables into `build/tables/`, which is not committed (grid and checks in `doc/gmid_tables.rst`). The build is cached on the model files and the sweep grid; from empty it took 38 s under `taskset -c 0,1`, two cores of this machine. `serac-miller gmid nfet_01v8_lvt --l 0.5 --vgs 0.7 --vds 0.6 --corner ss_m40_1v08` prints one looked-up point.

`make size` (`serac-miller size --spec designs/ota3/spec.toml`) reads the design's targets and device choices from `designs/ota3/spec.toml` and the specification's limits from `signoff/ota3.limits.toml` and `signoff/ota3.toml`. It writes every W, L and finger count of stages 1 to 3 and Cm1 and Cm2 into `designs/ota3/sizing.json` and a per-corner report into `doc/ota3_sizing.rst`, both generated, and prints the rows at their worst corners, the binding row, and the settling model's predicted settle_ns, slew_vus and held_error_pct of the S/H at their worst corners (none where the model finds no value within 400 ns). A rerun writes the same files byte for byte. An infeasible specification is refused with the binding row and corner named, and nothing is written. The predictions are the tool's: the benches judge the rows.

The sizing is split over these modules of `serac_miller/`. Each corner's figures come from `plan.evaluate`, which calls the NMC model of `nmc.py`, and the rows that the sizing closes, their targets and the checks of each corner are given in `objective.py`. No sizing module imports the netlist writer (`tests/test_imports.py`).

| module | holds |
|---|---|
| `sizing.py` | the run of `serac-miller size` over the length choices, and the record and report that it writes |
| `sizing_record.py` | the device tables of `sizing.json`, its checks, its reading and its canonical text |
| `targets.py` | the design's targets and device choices, the corners and limits of the specification, and the check of one limit at one corner |
| `stage_sizing.py` | W, L and fingers of stages 1 to 3, the choice of the mirror, stage 1 at rest, and the MIM devices of the Miller capacitors |
| `support_sizing.py` | the bias cell's own run and its scale of each stage's current, the constant-gm model, the CMFB switches, the replicas, the CM loads and the model of the CMFB 2 loop |
| `plan.py` | the OTA at each corner through the NMC model, the plan at tt, and the loop that closes phase margin and supply current |
| `objective.py` | the rows that the sizing closes, judged at their worst corners against limits and targets, and the checks of every corner |
| `settling.py` | slew, settling and held error of the OTA in the flip-around S/H at each corner: the steered part of an edge in time on the tables, then the NMC model's closed-loop response around the held point |
| `support_cells.py` | the SPICE text of the bias cell and the CM loop cells, written by both the sizing's bias run and the netlist writer |
| `elements.py` | the kit elements of the support cells by kind and terminal count, and the error of a bad record or cell |

## Commands

Both commands do their own set-up on a fresh machine (a virtual environment in `.venv` with numpy, scipy, sympy, klayout and pytest from PyPI).

| command | does |
|---|---|
| `make signoff` | writes every schematic and layout from `designs/ota3/sizing.json` and the model record, runs the ring and layer check, then `signoff run signoff/ota3.toml` |
| `make test` | the project's pytest tests |

`bash .ci/run` does both from a clean state and prints `signoff/pending`. Smaller targets are `make tables`, `make size`, `make netlist`, `make record`, `make layout` and `make check-layout`. A bench can be run by hand with `signoff sim signoff/ota3.toml stage1 --corner tt` (add `--schematic` for the schematic netlist).

## Tools

The machine must provide ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the sign-off command that the project needs and does not build. `signoff` judges DRC, LVS, extraction, the specification rows at every corner, the faults and the lock. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout

| path | holds |
|---|---|
| `serac_miller/` | the tool: NMC model (`nmc.py`) and its record, fit of a bench's loop gain to that model (`loop_fit.py`), batch ngspice runner (`ngspice.py`), gm/ID tables (`gmid.py`), stage models (`stages.py`), the sizing modules listed under Sizing, netlist writer (`netlist.py`) with the device voltage lines of the op, sh and start-up benches (`device_voltage.py`), run length of the start-up bench (`startup.py`), command line |
| `serac_miller/layout/` | layers and rules, primitives, placement, router, blocks, GDS writer, ring and layer check |
| `designs/ota3/spec.toml` | the design's targets and device choices for the sizing |
| `designs/ota3/sizing.json` | device sizes, written by `serac-miller size` |
| `cells/` | SPICE schematics, written by `serac-miller netlist` |
| `benches/` | ngspice testbenches: stage1, stage1_bias (stage 1 on the bias cell, run by hand), latch, loop and cmloop (the differential and the CMFB 2 loop, with the measurement lines of `loop_measure.sp`), op, noise (input-referred noise density at 1 MHz), sh (the flip-around S/H with kit switches, with the measurement lines of `sh_measure.sp`), startup (power-up from an empty state against the op bench's figures) |
| `study/` | design studies, run outside CI (`study/loop_ideal.py`: open loop with ideal bias and CM servos; `study/loop_transfers.py`: the OTA's differential and CM transfers in each run deck of a loop bench run; `study/bias`, `study/cmfb`: the bias cell and the CMFB loops; `study/startup`: the inputs of the start-up bench's run length and its check) |
| `signoff/` | `ota3.toml`, the locked `ota3.limits.toml`, `pending` |
| `tests/` | pytest, with `cases/` (inputs written here, among them the ngspice deck of the linear model) and `faults/` (deliberate test bugs) |
| `doc/` | design notes of ota3, NMC model record and sizing report (both generated), gm/ID tables, design review table |

GDS goes to `build/gds/` and is never committed.
