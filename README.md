# gestep

gestep is a library of thick-oxide (`sg13_hv`) standard cells for IHP SG13G2,
together with the Python package that generates them. Every transistor is an hv
device, so the cells run from 3.3 V and leak far less than the kit's 1.2 V
cells. They are meant for always-on control logic, and level shifters bring
signals from the 1.2 V core into this domain.

The package contains KLayout PCells for the device stacks, a CP-SAT placer and
router that lays out the inside of each cell, and the writers for the other
views. The design is described in `doc/`.

## Cells

These cells exist now:

| cell | function |
|---|---|
| `gestep_inv_1` | Y = !A |
| `gestep_nand2_1` | Y = !(A & B) |
| `gestep_tie` | HI = 1, LO = 0, with no output driving a gate back |
| `gestep_tap` | ties NWell to VDD and the substrate to VSS |
| `gestep_fill_1` | one site of filler |
| `gestep_ls_wilson_1` | X = A, A from the 1.2 V domain (VDDL), Wilson current-mirror level shifter |
| `gestep_ls_xlatch_1` | X = A, A from the 1.2 V domain (VDDL), cross-coupled half latch, the baseline |

The shifters' testbenches are in `benches/`. Each takes its 1.2 V supply on
its own Metal2 pin, VDDL, on x = 0.72 um. The placer's loop of a placement
model and a routing model finds no routable placement of either yet, so their
hint files (`cells/gestep_ls_*.hints.toml`) have them placed by the first
release's single model, which takes about 4 and 5 CPU-minutes (see
`doc/reports/placer.rst`).

The rest of the library (the driver shifter, the flip-flop and the other
logic cells) is planned, and each missing cell has a row on the pending
list `signoff/pending`.

## Requirements

These tools must be on `PATH`:

- GNU make, patch and Python 3.11 or newer with venv
- KLayout (the `klayout` Python module is installed by `make`)
- Magic
- Netgen
- ngspice
- Yosys and OpenROAD, for the routed block
- OpenSTA (`sta`) and Icarus Verilog (`iverilog`), which the tests use
- `unshare` (util-linux), with which a test mounts `build/` read-only in a
  mount namespace of its own, so `make test` needs root or user namespaces
- `signoff`, the sign-off command
- Python 3.12 with venv for klayout-pex, the second extraction of the shifters;
  `make pex` installs klayout-pex 0.6.12 into `build/kpex-venv` from
  `/root/.pyenv/versions/3.12.1/bin/python` (set `PYTHON312` for another one),
  because klayout-pex does not install on the project's Python 3.11

`PDK_ROOT` must point at the directory that holds `ihp-sg13g2`, for example:

```
export PDK_ROOT=/opt/pdk
```

## Building

```
make
make test
```

`make` first installs a Python virtual environment in `build/venv` with the
package and its dependencies, which pip fetches from the Python package index,
so the first run needs that index (`make pex` and `make leakage` fetch
klayout-pex the same way). It then builds every view of every cell that exists
into `build/`. `make test` runs pytest and then the sign-off.

On this machine (8 cores, shared with other jobs), `make` in a fresh clone of
3f429f2 whose venv was already installed took 24 minutes of wall time and 44
CPU-minutes, most of it the shifter's placement, the Liberty and the standby
study; installing the venv takes about a minute more. `make test` took 5
minutes of wall time and 20 CPU-minutes at df415a9, in a built clone with
nothing else running. Every view is a file target with its real prerequisites (the CDL,
the hint file, the generator's sources, the rule table, the corners), so a
second `make` with nothing changed runs nothing, and `make -n` prints only
make's own `Nothing to be done for 'all'`. A changed CDL places that cell again
and rebuilds its GDS, LEF and extracted netlist. Each corner's Liberty holds
every cell, so every cell is characterised again, and the standby study, the
Verilog models and the datasheets follow. `signoff/pending` is not a
prerequisite of the layout scripts, so after a placer row is removed from it,
run `make z3` or remove `build/layout` to judge the scripts again.

A target that needs the kit or a tool checks `PDK_ROOT/ihp-sg13g2` and its
tools before it starts, and a recipe that builds a view or the block checks
that it can write its output folder (`place` does so before it solves). Either
stops with one `error:` line and leaves earlier results in place; make then
adds its own `make: ***` line and exits 2.

The library counts as signed off only when the last line printed by `signoff`
is `SIGNOFF PASS`, for both configurations: `signoff/gestep.toml` (every cell
at the 3.3 V corners) and `signoff/gestep_standby.toml` (the logic cells at the
standby supply). `SIGNOFF OPEN` means that everything that failed is on the
pending list.

The other targets run single steps. Views are rebuilt into `build/`, and the
sign-off compares the committed layout scripts and LEF with the rebuilt ones.
Only `update`, and `rules`, which rewrites `gestep/rules/sg13g2.toml` from the
kit, write into committed folders.

| target | does | needs besides the venv |
|---|---|---|
| `place` | CP-SAT for every cell into `build/layout/`, each script checked by z3 | |
| `cells` | GDS into `build/gds/` from the layout scripts in `build/layout/` | |
| `lef` | LEF abstracts into `build/lef/` | |
| `lib` | `signoff extract` of each cell, Liberty at both 3.3 V corners, the standby study, then the logic cells' Liberty at both standby corners, all into `build/` | kit, signoff, magic, netgen, ngspice |
| `standby` | compares the standby configuration and report that `lib` wrote with `signoff/gestep_standby.toml` and `doc/reports/standby.rst` | as `lib` |
| `verilog` | functional models with specify blocks from the typical Liberty into `build/verilog/` | as `lib` |
| `datasheet` | one page and a layout picture per cell into `build/datasheets/` | as `lib` |
| `update` | all of the above, then copies the rebuilt views over the committed ones | as `lib` |
| `z3` | z3 checks every committed layout script: no constraint violated, every cut placement dead, no placement and no routing that scores lower; a cell that `signoff/pending` holds may leave its proof open | |
| `leakcheck` | own `.op` decks for every Liberty leakage entry, within 5 % or 0.1 fA times the supply, with a state below that resolution written as the bound | as `lib` |
| `between` | own decks for every delay and slew table of the 3.3 V Liberty between its grid points, within 5 % or 2 ps of the bilinear value, with the misses that `signoff/pending` lists | as `lib` |
| `drc` | sign-off DRC and abutment | kit, signoff, klayout |
| `lvs` | sign-off LVS | kit, signoff, magic, netgen |
| `pex` | every shifter extracted again by klayout-pex into `build/kpex/` | kit, signoff, magic, netgen, Python 3.12 |
| `leakage` | the leakage report against the kit's 1.2 V cells into `build/reports/`, compared with `doc/reports/leakage.rst` | kit, signoff, magic, netgen, ngspice, Python 3.12 |
| `shifters` | the shifter report on both extractions and the kit's LevelUp into `build/reports/`, compared with `doc/reports/shifters.rst` | kit, signoff, magic, netgen, ngspice, Python 3.12 |
| `block` | the routed block `aon_ctrl` into `build/block/`: Yosys, an equivalence check, OpenROAD, the GDS and a picture, the kit's antenna rules and its density table | kit, yosys, openroad, klayout |
| `rules` | rewrites `gestep/rules/sg13g2.toml` from the kit's rule tables | kit |
| `test` | pytest, the leakage check of both configurations, the between-point check, `signoff run` on `signoff/gestep.toml` and `signoff/gestep_standby.toml`, then the pending list | kit, signoff, ngspice, klayout, magic, netgen, yosys, openroad, sta, iverilog, unshare |

CI runs `.ci/run`.

## Commands

The package runs as `build/venv/bin/python -m gestep COMMAND`, from the
repository's root. Cells are named by their short name (`nand2_1`), and the full
name (`gestep_nand2_1`) is taken too. A command that names no cell works on every
`cells/gestep_*.cdl`. When one cell fails, the others are still written, each
failure is printed as an `error:` line, and the command exits 1. `--help` after
any command lists its options and defaults.

| command | example |
|---|---|
| `rules` | `python -m gestep rules` rewrites `gestep/rules/sg13g2.toml` from the kit under `PDK_ROOT` |
| `place` | `python -m gestep place nand2_1` writes `layout/gestep_nand2_1.py`; `place --all --out build/layout` also runs the z3 check and prints the closure table; `--limit N` sets how many placements the loop tries; Ctrl-C stops it with one line and writes nothing |
| `solve` | `python -m gestep solve nand2_1 --check` holds the committed layout script to the model in z3; with `--pending signoff/pending`, a cell that the list holds may leave its proof or its optimum open, but never a violated constraint |
| `lef` | `python -m gestep lef inv_1 --out build/lef` writes the abstract from `build/gds/gestep_inv_1.gds` |
| `lib` | `python -m gestep lib --corner typ_3p30V_25C` characterises the netlists in `build/extracted` into `build/lib` |
| `verilog` | `python -m gestep verilog --out build/verilog` writes the models with delays from the typical Liberty |
| `datasheet` | `python -m gestep datasheet inv_1 --out build/datasheets` writes one page and a layout picture |
| `leakcheck` | `python -m gestep leakcheck` runs one `.op` for every leakage entry of `lib/` |
| `between` | `python -m gestep between --pending signoff/pending` runs every arc of `lib/` at the middle of each table cell and compares with the Liberty's interpolated value |
| `held` | `python -m gestep held ls_wilson_1` runs the shifter's fall from DC and after its input was held high, at every grid point of the Liberty's `cell_fall`, and prints the largest errors; it is the command of the sign-off bench `ls_wilson_held`, which sets its corner, models and netlist |
| `sizing` | `python -m gestep sizing ls_wilson_1 ls_xlatch_1` estimates every stage's delay of both cells from their schematics, sets it beside ngspice and writes one report, `doc/reports/sizing.rst` |
| `kpex` | `python -m gestep kpex` extracts every shifter with klayout-pex, names its nets from kpex's LVS and checks its devices against the CDL |
| `standby` | `python -m gestep standby` sweeps every logic cell from 0.2 V to 3.3 V, sets the standby supply and writes `doc/reports/standby.rst` and `signoff/gestep_standby.toml` |
| `leakage` | `python -m gestep leakage` sets the leakage of `gestep_inv_1` and `gestep_nand2_1` beside the kit's cells and writes `doc/reports/leakage.rst` |
| `shifters` | `python -m gestep shifters` runs the shifter benches on both extractions and on `sg13g2_LevelUp`, and writes `doc/reports/shifters.rst` |

Unlike the make targets, these commands write into committed folders by
default: `place` (`layout/`), `lef` (`lef/`), `verilog` (`verilog/`),
`datasheet` (`doc/datasheets/`), `rules` (`gestep/rules/sg13g2.toml`),
`sizing`, `shifters` and `leakage` (`doc/reports/`), and `standby`
(`doc/reports/standby.rst` and `signoff/gestep_standby.toml`). Give `--out`
(and `--config` for `standby`) a folder under `build/` to keep them apart. A
folder that can't be written stops any command with one `error:` line.

`lib`, `leakcheck`, `between`, `standby`, `leakage` and `shifters` start as many ngspice runs at once as this process has
CPUs (`--jobs` sets the count). A layout script runs by itself too:

```
build/venv/bin/python layout/gestep_inv_1.py build/gds/gestep_inv_1.gds
```

The PCells register in KLayout as the library `gestep`:

```
klayout -zz -r gestep/pcells/load.py -rd lib=gestep
```

## Repository

| path | holds |
|---|---|
| `gestep/` | the Python package |
| `cells/` | hand-written CDL netlists, which are also the LVS schematics |
| `layout/` | layout scripts generated by the placer |
| `lef/` | generated LEF |
| `verilog/` | generated functional Verilog models with specify blocks |
| `lib/` | generated Liberty, one folder per corner |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest |
| `doc/` | design documents, reports and datasheets |
| `benches/` | ngspice benches of our own specification rows |
| `block/` | the routed block: RTL, Yosys scripts, the OpenROAD flow and the GDS streamer |
