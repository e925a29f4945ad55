# Tubcap

Tubcap is a Python library of analog layout primitives and the capacitive sensor front end that is built from them. The front end reads a soil-moisture electrode of 2 pF to 12 pF on a battery-less sensor node by charge balance, with a fully differential charge amplifier, a 6-bit reference capacitor bank, correlated double sampling, a sample-and-hold and a StrongARM comparator. Every cell is drawn once and generated for two kits, SKY130 with its 1.8 V devices and IHP SG13G2 with its 1.2 V `sg13_lv` devices. The primitives write Magic Tcl, and the netlists and benches are rendered from Jinja2 templates with the kit's device names and the cell's own sizes for that kit.

## What you need

- Python 3.11 or later
- Magic, Netgen, KLayout and ngspice on your `PATH`
- The SKY130 and IHP SG13G2 PDKs under `$PDK_ROOT`
- The `signoff` command, a tool that the project needs and does not install

The Python packages (Jinja2, NumPy, pytest for the tests and Matplotlib for the plots of the sizing page) are listed in `pyproject.toml`.

## Building and testing

Two commands do all the set-up and all the work. Run both from the top of the repository.

| Command | What it does |
|---|---|
| `make` | Builds every layout and netlist for both kits (`python3 -m tubcap.build`) |
| `make test` | Runs pytest, the hand sizing from freshly swept tables (`python3 -m tubcap.sizing --sweep`), then `signoff run signoff/cap_afe_sky130.toml` and `signoff run signoff/cap_afe_sg13g2.toml` |

`make test` fails on any failure, and a pytest run that collects no test counts as one. The tests that draw the comparator in Magic or simulate it with the kit's models are marked `slow`, so `python3 -m pytest -m "not slow"` gives you a quick loop while you work.

Each sign-off run ends with its verdict on the last line. Only SIGNOFF PASS is signed off.

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | Every check passed or had nothing to judge |
| SIGNOFF OPEN | Some checks failed, and every one of them is on the open-items list |
| SIGNOFF FAIL | A check failed that is not on the open-items list |
| SIGNOFF ERROR | The configuration could not be read |

A whole sign-off run takes minutes. While you work on one part, `signoff run CONFIG --only GROUP` runs some groups or checks, and `signoff sim CONFIG BENCH` prints all that a bench prints.

## Hand sizing

The front end is sized by hand from the kits' own models before its cells are drawn. `python3 -m tubcap.sizing` sweeps gm/ID tables of `nfet_01v8`, `pfet_01v8`, `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice (lengths from the minimum to 4 µm, VGS over the supply, VDS at half of it, at tt, ss and ff and at -40, 27 and 85 °C), measures the bias resistor and the MIM unit at their corners, and prints every budget of the plan at typical and at its own worst of 243 conditions. It then picks the first step of the plan's levers on the current that meets every budget on both kits with 10 % margin on current, noise and settling. `doc/sizing.rst` holds the tables and one gm/ID plot a kit, and is written by `make doc`.

| Target | What it does |
|---|---|
| `make tables` | Sweeps the full gm/ID tables into `build/sizing/tables/` (`python3 -m tubcap.sizing.tables`) |
| `make sizing` | Sweeps the tables and measures the passives afresh, then prints the budgets |
| `make doc` | The same, and writes `doc/sizing.rst` with its plots |

The command fails on a missing or garbled table and on a budget that is unmet and not listed in `signoff/pending` as `tubcap:sizing:KIT:ROW`. The tests use a small excerpt of the tables in `tests/cases/sizing/`, written by the same generator with `--excerpt`.

The figures below come from `python3 -m tubcap.sizing --sweep --doc`, run on 2026-12-20 on 8 cores, where the sweep of the tables took 29 s for SKY130 and 6 s for SG13G2. The chosen step adds every lever of the plan: a bias referred to `VREF` across the resistor, a quarter bias during reset, 1 % standby, output branches sized from the real kick and folding devices at the lowest gm/ID that the headroom allows.

| Figure at its worst condition | SKY130 | SG13G2 | Limit |
|---|---|---|---|
| Average supply current | 5.31 µA (ff, 85 °C, 1.98 V, resistors low) | 4.57 µA (ff, 85 °C, 1.32 V, resistors low) | 6 µA |
| Capacitance noise, OTA and clamps | 0.866 fF (ff, 85 °C, MIM high) | 0.840 fF (ff, 85 °C, MIM high) | 1 fF |
| Settling from the clamp edge | 4500 ns | 4500 ns | 5000 ns |
| Loop gain | 64.7 dB | 39.9 dB | 60 dB (the project's row) |

The SG13G2 loop gain is listed as unmet. The `sg13_lv` devices give gm/gds of only 40 to 50, so a folded cascode without gain boosting stays near 65 dB of open-loop gain.

Two facts of the kits' models shape these numbers. ngspice applies no temperature coefficient to the body of `res_xhigh_po`, whose value is an expression of node voltages, so the sizing reads the body card's own coefficients instead (listed as `tubcap:kit:sky130_resistor_tc`, since every bench sees the resistor flat). The SKY130 pfet stays in weak inversion up to about 0.95 V of VSG at 1 µm, which puts the SKY130 input pair at 631 µm and needs `VCMI` at 0.3 V rather than 0.5 V.

### Independent model

`tubcap.model` computes `kT/C` noise, CDS and the charge transfer with both summing nodes from the equations, and shares no code with the benches or the sizing. Its slow tests compare it with ngspice on each kit's own devices. The following comparisons were run with `python3 -m pytest -m slow tests/test_model.py` on 2026-12-20.

| Comparison | SKY130 | SG13G2 | Bound |
|---|---|---|---|
| `kT/C` of a kit nfet switch on a 1 pF kit MIM, ngspice over model (variance) | 0.822 | 1.030 | within 20 % |
| Charge transfer at 2 pF and 12 pF with one unit of residue, `Vout` | within 0.02 % | within 0.02 % | within 20 % |

## Cells

Only the comparator is built so far. The other cells of the front end are rows of `signoff/pending`.

### strongarm_comparator

A StrongARM latch decides the sign of `V(INP) - V(INN)` while `CLK` is high, and its reset devices precharge every inner node while `CLK` is low. Two inverters turn the latch nodes into set and reset pulses, which are both low in reset, and a NOR latch holds `CMP` from one decision to the next. A control unit can therefore read `CMP` at any time before the next strobe.

| Port | Direction | Function |
|---|---|---|
| `CLK` | input | Low for reset, rising edge strobes |
| `INP`, `INN` | input | Held differential residue |
| `CMP` | output | High when `V(INP) > V(INN)`, held until the next decision |
| `VDD`, `VSS` | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |

The layout on SKY130 is mirrored about the middle of the cell. The set side (`latp`, `set`, `cmpb`) lies left of the axis and the reset side (`latn`, `rst`, `CMP`) right of it, each with its PMOS in an n-well ring of its own. The NMOS sit in isolated p-well over deep n-well in the middle ring, whose n-well ring is tied to `VDD`, and a substrate ring tied to `VSS` encloses the whole cell. The input pair is drawn as four units in the order A B B A with a dummy at each end, and the two tail units lie between the middle units. Each unit is a card of its own in the schematic, so every unit draws its own mismatch in simulation as it does after extraction. The rings are declared in `cells/strongarm_comparator/guards.toml`, which the layout recipe reads.

The latch nodes are very sensitive to unequal coupling, because `CLK`, `set` and `rst` swing the full supply while the latch decides. An earlier floorplan with every NMOS in one ring left of every PMOS had -6.5 mV of offset without mismatch at the typical corner, in the typical run of the comparator bench in `signoff run signoff/cap_afe_sky130.toml`. The router therefore gives partner nets adjacent tracks beyond every net that is its own mirror image, with a free track beyond each pair, so that both partners cross and neighbour the same nets. The project's row `comparator_offset_systematic` keeps this offset within 1 mV at every corner, and its row `comparator_hold` keeps `hold_errors` at zero.

The `comparator` bench finds the offset by bisection over 14 strobes in one run, which is one mismatch sample. It drives each input through 10 kΩ with 1 pF at the pin, as the sample-and-hold does, and reports the largest input disturbance as the kickback. It also counts the strobes after which `CMP` did not hold through reset.

| Figure | Meaning |
|---|---|
| `offset_mv` | `V(INP) - V(INN)` at which the decision flips |
| `kickback_mv` | Largest disturbance of either input over a strobe |
| `hold_errors` | Wrong decisions, or decisions that `CMP` lost during reset, in two strobes 2 mV either side of the flip |

The bisection strobes are not judged for the hold, because a strobe within microvolts of the flip can leave the latch undecided when `CLK` falls.

The figures below come from `signoff run -v signoff/cap_afe_sky130.toml` on the extracted layout, run on 2026-12-20. The mean is taken from the 40 sample logs of that run.

| Figure | Typical | slow_hot | fast_cold |
|---|---|---|---|
| Offset sigma, 40 samples (limit 5 mV) | 2.40 mV | | |
| Offset mean, same samples | 0.67 mV | | |
| Offset without mismatch | -0.22 mV | -0.19 mV | 0.10 mV |
| Kickback | 19.1 mV | 15.2 mV | 23.1 mV |
| `hold_errors` | 0 | 0 | 0 |
| Area of the cell | 1341.9 µm² | | |
| Wiring capacitance | 242.5 fF | | |

One sample of the bench took 18.5 s on one core, of which 9.0 s is the loading of the SKY130 models (`tubcap.bench.standalone` on the extracted netlist, one ngspice thread, on the same day).

## Outputs

Everything that the build and the sign-off write goes under `build/`, and none of it is committed.

| Path | Contents |
|---|---|
| `build/KIT/CELL/CELL.gds` | Layout written by Magic in batch (SKY130 only so far) |
| `build/KIT/` | Rendered cell netlists and benches |
| `build/signoff/NAME/` | The last sign-off run of a configuration: `report.json` and each tool's script, command line and log |
| `build/sizing/tables/KIT/` | The gm/ID tables, one CSV a device, process corner and temperature |
| `build/sizing/passives/` | The measured passives, `KIT.json`, and the runs behind them |

Each sign-off run also leaves its table of rows and values in `build/signoff/NAME/spec/` (`table.md` and `values.csv`).

## Repository

| Path | Contents |
|---|---|
| `tubcap/` | The library: kit descriptions, hand sizing, the independent model, netlist rendering, layout primitives, bench runs and the build |
| `cells/` | One folder per cell with its template, layout recipe, guard declaration and per-kit sizes |
| `benches/` | Bench templates and their measurement scripts, with the sizing's sweeps in `benches/sizing/` and the model's comparisons in `benches/model/` |
| `signoff/` | Sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest, with `cases/` for the project's own inputs, `fixtures/` for files taken from elsewhere and `faults/` for planted-fault patches |
| `doc/` | The design review table (`design_review.rst`) and the hand-sizing page (`sizing.rst`, generated) |
| `Makefile` | `make`, `make test` and the developers' targets |
| `.ci/run` | The CI script, which installs what it uses and runs `make` and `make test` |

## Open items

`signoff/pending` lists what is not met yet, one row a line: a key, then a plain reason of three words or more. Lines that start with `#` are comments. Keys that start with a configuration's name (`cap_afe_sky130`, `cap_afe_sg13g2`) are taken from the locked list and may be narrowed or dropped, never widened. Keys that start with `tubcap:` are the project's own, such as the parts of the statement of work that are not built yet. A failure that is covered by a row turns SIGNOFF FAIL into SIGNOFF OPEN. Note that `signoff` refuses a row under which nothing fails, so you must remove a row as soon as its item is met.

## Locked files

The specification's limits (`signoff/cap_afe_sky130.limits.toml`, `signoff/cap_afe_sg13g2.limits.toml`) are locked. They must not be edited in this repository, and the sign-off's `lock` check compares them with the shared originals. If you are a developer, `make lock` copies the locked files from the shared folder beside your clone, leaving `signoff/pending` alone. CI uses the committed copies and does not run it.
