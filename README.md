# lazuli-therm

lazuli-therm is a Tcl library of Magic layout generators for the 1.2 V devices of IHP SG13G2, and a resistor-based temperature sensor (an RC polyphase filter in a frequency-locked loop) that is drawn only by that library. The sensor is meant for chip teams that need dense on-die temperature monitors which sleep between readings.

Every layout, netlist and view is built from source. Each generator is one Tcl procedure of the package `lazuli` that checks its parameters, draws its cell in Magic with the kit's own device generators, and writes the cell's SPICE subcircuit from the same parameters by separate code that never reads the layout.

## 1 Status

The first release is being built in the order of its work plan. The generator package, its device layer, the guard ring, the matched resistor and MIM capacitor pairs, the PMOS current mirror, the inverter-pair preamplifier and latch, the current-starved ring stage, the logic gates with the D flip-flop, and the geometry check of matched groups and rings are built and signed off now. The lock frequency of the polyphase filter is derived from the filter as drawn (`analysis/lock/`) and checked against ngspice, and the filter's comparator inputs sit behind a capacitive attenuator that keeps them within the rails (`doc/tsense_design.rst`). The sensor's front end (divider, drivers, chopped comparator and PFD) is drawn at schematic level from sizes that `sizing/size.py` computes, and its block benches run in `signoff/tsense.toml` (`doc/tsense_front.rst`). Everything of the specification that is not built yet is listed, with its reason, in `signoff/pending`, which CI prints at the end of every run.

## 2 Tools

The tools below must be on the machine. CI looks for each and stops when one is missing.

| Tool | Used for |
|---|---|
| Magic 8.3 | drawing every cell in batch, with the kit's magicrc and device generators |
| xschem | symbols of the generators, and benches netlisted to ngspice decks |
| ngspice 45 | simulation, with the kit's OSDI models |
| KLayout (and a Python with its `klayout` module, `$PYTHON_EXE`) | the GDS marker repair of the device layer, and the geometry check |
| Netgen | through `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification's rows and the faults |
| tclsh 8.6 with tcllib | the generator package's own tests |
| Python 3.11 with sympy and numpy | the lock-frequency derivation, its checks and the studies |

The process kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## 3 Use

Two commands are needed.

    make          # builds every layout, netlist and view from source
    make test     # runs the project's tests, then signoff run on each configuration

`make` draws each cell of `lib/` in its own Magic run folder under `build/run/`, and writes `build/gds/CELL.gds`, `build/spice/CELL.spice` (the subcircuit) and `build/groups/CELL.json` (the matched groups and rings). It writes the sensor's sizes to `build/sizing/sizes.tcl`, netlists each block of `xschem/blocks/` with the generator cells it uses to `build/spice/BLOCK.spice` (`tcl/block.tcl`), and netlists the benches of `xschem/benches/` to `build/xschem/`. Parallel builds (`make -j`) are safe.

`make geometry` runs the geometry check on every cell of `lib/`. It finds the matched units and guard rings in each GDS, compares them with `build/groups/CELL.json` and prints one line for each group and ring. `make test` runs it too, with the other tests, `signoff run signoff/primitives.toml`, the hand calculations that read its benches, the short form of the resistor study (rsil at res_typ and three temperatures, with its fitted TC1 held against the kit's model card), the lock-frequency derivation with its .ac and transient checks in ngspice, the swing bench of the filter's devices, the tests of the sizing code, of the block netlister and of the comparator load and decision benches, and `signoff run signoff/tsense.toml`, which runs the front end's block benches on their schematics. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and any other verdict fails the run.

## 4 Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| `tcl/lazuli/` | the generator package |
| `lib/` | the sizes of each generator that the build draws |
| `xschem/` | the project's xschemrc, generator symbols in `xschem/lazuli/`, the sensor's blocks and their symbols in `xschem/blocks/`, benches in `xschem/benches/` |
| `sizing/` | the sizing code (`size.py`), its plan figures and the kit figures it reads (`kit.toml`, written by `kit_runs.py`); `make` writes `build/sizing/sizes.tcl`, which the schematics read |
| `checks/` | the project's own checks where `signoff` cannot judge |
| `analysis/lock/` | the lock-frequency derivation (`derive.py`), its check against ngspice (`check.py`) and the swing bench's judge (`swing.py`) |
| `geometry/` | the geometry check of matched groups and guard rings |
| `signoff/` | configurations, copies of the locked limits, `pending` |
| `tests/` | the project's tests, with inputs written by the project in `tests/cases/` |
| `study/` | studies run outside CI, each with the script that repeats it (`study/respair_signoff.sh respair_low`: resistor pairs near the smallest resistance that respair accepts; `study/respair_signoff.sh respair_run`: random pairs with a run above 1; `study/resistor/study.py`: rsil, rppd and rhigh compared, and the PPF pair's extracted capacitance, written to `doc/resistor_study.rst`; `study/remedy/compare.py`: the remedies for the PPF swing on the lumped filter) |
| `doc/` | the sensor's design document, the design review table, the cells with their figures, and the resistor study |
