# kaitune

kaitune is a Python sizing tool for charge-pump PLLs on the IHP SG13G2 1.2 V CMOS process. It sizes the loop, generates every netlist with Hdl21 and every layout with klayout.db on the kit's SG13_dev PCells, and characterises the result in batch ngspice at every corner of the specification. The figures it scores are the ones that decide a clock PLL: KVCO in transient, charge-pump up/down mismatch over the control range, and leakage on the filter node while half of the loop sleeps.

The tool is proved on one design, the power-gated 1.2 GHz loop after "Power Efficient, Low Noise 2-5 GHz Phase Locked Loop". The blocks built so far are the VCO, the charge pump, the loop filter with its precharge, the divide-by-8 and the PFD with its lock detector, each with its layout, and the `pll` top that holds them with the first states of its controller (schematic only). `kaitune size` turns the loop target into the filter's sizing record and scores the loop at every corner and band. `doc/datasheet.rst` gives the blocks' figures, `doc/loop_model.rst` the loop model and the sizing, and `signoff/pending` lists what is not built yet.

## 1. Set-up and use

Two commands do all set-up on a fresh machine with the kit in `$PDK_ROOT` (default `/opt/pdk`).

| Command     | What it does                                                                                 |
|-------------|----------------------------------------------------------------------------------------------|
| `make run`  | creates the venv in `.venv`, sizes the default target (`kaitune size`), builds the netlists and layouts, runs the short benches at tt and prints the figures |
| `make test` | creates the venv if needed and runs the tests with pytest                                   |

Other targets are `make netlists`, `make layouts` (GDS into `build/gds`, never committed), `make views` (both, whatever is on disk), `make layout-checks` (common centroid, dummies and guard ring of the charge pump's mirrors), `make lock` (outside CI: the whole sign-off with the loop benches, `signoff run signoff/pll.toml -D loops=all`, about three hours on 8 cores), `make loopstep` (outside CI: the locked loop's answer to a reference phase step at tt and slow_hot, which `python3 -m kaitune.proof --write` turns into the loop model's proof record), `make lock-window` (outside CI: the lock detector's window at every corner, every crossing and the low-supply points of the lock rows, on the extracted PFD driving the extracted charge pump) and `make signoff`. `.venv/bin/python -m kaitune run --netlist build/signoff/pll/netlists/vco.spice` repeats the VCO benches on the extracted netlist that a sign-off run leaves.

`kaitune size` prints the loop values, the phase margin and bandwidth over every corner and band with the corner of each worst case, the model's lock time per corner and first-order VCO ring currents, and writes `kaitune/records/lpf.toml`. It also compares its first-order KVCO at each corner's calibrated point and its Icp with the calibrate and cp benches on the extracted cells, and prints the loop at those measured values. `kaitune calibrate` picks, per corner, the band code whose 1.2 GHz point lies nearest vctrl = 0.6 V, by transient runs on the schematic or on an extracted netlist (`--netlist`), and prints the band, vctrl, local KVCO and supply current; `--write` writes `kaitune/records/calibration.toml`. `make crossings`, outside CI, runs the shortest bench of every laid-out cell at the crossings of the specification's ranges. `kaitune search cp --trials N --seed S [--cases tt,slow_hot:2026122501-2026122510]` sizes the charge pump's idle-node buffer and amplifier by an optuna study scored on the worst charge mismatch of the `cp_charge` bench over the listed cases, with Icp, the short pulse and the filter node's gate area held as constraints. It keeps the study in `build/search`, resumes it when run again, and writes its record there unless `--write` is given. The device tables that it reads are committed in `kaitune/tables/`, each naming its generator; `.venv/bin/python -m kaitune.devices` rebuilds them in about 8 s of one core, and a test compares them with a fresh sweep.

The venv holds hdl21, ihp-hdl21, numpy, scipy, optuna, pytest and the klayout module (for the layout checker) at the versions pinned in `requirements.txt` and `requirements-lock.txt`. The lock detector's count and the top's controller are written in Verilog (`kaitune/logic/lockdet.v`, `kaitune/logic/pllctrl.v`) and mapped to the kit's standard cells by yosys when the netlists are built; their tests simulate the Verilog and the mapped gates in Icarus Verilog. Both tools are expected on PATH. Every ngspice run has its own folder under `build/runs`, one thread and a fixed seed, and a failed run, an ngspice error or a missing measure is an error.

## 2. Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. `signoff run signoff/pll.toml` runs DRC, LVS and extraction on every cell and every bench of the specification on the extracted netlists at all four corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

The specification is `signoff/pll.limits.toml`, an unchanged copy of the locked file. `signoff/pll.toml` includes it and holds the cells, benches and faults. The loop benches of the `pll` top (`lock` so far) cost about 85 core-minutes per simulated microsecond, more than the whole CI run, so `signoff/pll.toml` takes them from `signoff/loops_$loops.toml`: CI includes the empty `signoff/loops_none.toml`, and their rows stand in `signoff/pending` with the figures of the last release run, while a release run (`make lock`) includes `signoff/loops_all.toml` and judges them (`doc/budget.rst` section 3).

## 3. Repository

The repository is laid out by design view.

| Folder             | Contents                                                          |
|--------------------|-------------------------------------------------------------------|
| `kaitune/`         | the package: benches, coverage, generators and layout scripts     |
| `kaitune/logic/`   | Verilog of the logic that yosys maps to standard cells            |
| `kaitune/records/` | one sizing record per cell, read by its netlist and layout generators; `lpf.toml` is written by `kaitune size`, `calibration.toml` by `kaitune calibrate`, `measured.toml` holds extracted VCO and charge-pump figures that `kaitune size` scores with |
| `kaitune/tables/`  | generated gm/ID, gain, fT and leakage tables of the kit's MOS devices per corner |
| `netlist/`         | generated SPICE of every cell, committed with its generator's name |
| `benches/`         | ngspice decks with their control scripts                          |
| `signoff/`         | `pll.toml`, the copied `pll.limits.toml`, `pending`               |
| `doc/`             | datasheet, budget and design review table                         |
| `tests/`           | unit tests, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |
| `.ci/run`          | installs, builds every netlist and layout, runs `make test` and `signoff run` |

Hdl21 7.0.0 installed from PyPI, so the generators use it and no plain-netlist fallback is needed.
