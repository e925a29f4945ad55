# Tubcap

Tubcap is a Python library of analog layout primitives and the capacitive sensor front end that is built from them. The front end reads a soil-moisture electrode of 2 pF to 12 pF on a battery-less sensor node by charge balance, with a fully differential charge amplifier, a 6-bit reference capacitor bank, correlated double sampling, a sample-and-hold and a StrongARM comparator. Every cell is drawn once and generated for two kits, SKY130 with its 1.8 V devices and IHP SG13G2 with its 1.2 V `sg13_lv` devices. The primitives write Magic Tcl, and the netlists and benches are rendered from Jinja2 templates with the kit's device names and the cell's own sizes for that kit.

## What you need

- Python 3.11 or later, with its `venv` module (Debian's `python3-venv`)
- Magic, Netgen, KLayout and ngspice on your `PATH`
- The SKY130 and IHP SG13G2 PDKs under `$PDK_ROOT`
- The `signoff` command, a tool that the project needs and does not install

The Python packages (Jinja2, NumPy, KLayout's `klayout` module for the ring and shield check, pytest and pytest-xdist for the tests and Matplotlib for the plots of the sizing page) are listed in `pyproject.toml`. You don't install them yourself. Every target that runs Python first makes a virtual environment in `.venv/` from the `python3` on your `PATH` and installs the project into it with its test and plot extras (`pip install --editable '.[test,doc]'`), and does so again whenever `pyproject.toml` changes. It needs PyPI the first time. A distribution's Python that refuses system-wide installs works, because nothing is installed outside `.venv/`. Set `BASE_PYTHON` to make the environment from another interpreter.

The targets put `.venv/bin` first on `PATH`, so the `python3` commands in the sign-off configurations run in the environment too. To run a `python3 -m tubcap...` or `python3 -m pytest` command of this guide yourself, activate the environment first (or call `.venv/bin/python3` instead of `python3`):

    make venv
    . .venv/bin/activate
    python3 -m tubcap.sizing --kit sky130

## Building and testing

Two commands do all the set-up and all the work. Run both from the top of the repository.

| Command | What it does |
|---|---|
| `make` | Makes the Python environment where needed, then builds every layout and netlist for both kits (`python3 -m tubcap.build`) |
| `make test` | Runs `signoff run -v` on `signoff/cap_afe_sky130.toml`, `signoff/primitives_sky130.toml`, `signoff/cap_afe_sg13g2.toml` and `signoff/primitives_sg13g2.toml`, then pytest on every core (`python3 -m pytest -n auto`), the ring and shield check (`make guards`), KLayout LVS with the SG13G2 kit's deck (`make klayout-lvs`) and the hand sizing from freshly swept tables (`python3 -m tubcap.sizing --sweep`) |

The sign-offs run first, because a slow test reads the OTA's figures from their runs (see Results under folded_cascode_ota). `make test` carries on after a failed step, so that one run shows every failure, prints the wall time of each sign-off and of pytest, and fails at the end if any step failed. A pytest run that collects no test counts as a failure. No test skips. A test whose tool (Magic, ngspice) or module (`klayout`) is missing fails with the tool's name, and a hook in `tests/conftest.py` turns any skip into a failure.

pytest runs on every core through pytest-xdist, so a test must never write to a fixed folder. Each test writes under its own `tmp_path`, and a bench run that is given no folder goes to `build/runs/RUN-WORKER` (`comparator-sky130-tt-gw3`) under pytest-xdist. The tests that draw a cell in Magic, simulate with the kits' models or read the sign-off runs are marked `slow`, so `python3 -m pytest -m "not slow" -n auto` gives you a quick loop while you work.

Each sign-off run ends with its verdict on the last line. Only SIGNOFF PASS is signed off.

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | Every check passed or had nothing to judge |
| SIGNOFF OPEN | Some checks failed, and every one of them is on the open-items list |
| SIGNOFF FAIL | A check failed that is not on the open-items list |
| SIGNOFF ERROR | The configuration could not be read |

A whole sign-off run takes minutes. While you work on one part, `signoff run CONFIG --only GROUP` runs some groups or checks, and `signoff sim CONFIG BENCH` prints all that a bench prints. Note that both empty `build/signoff/NAME/`, and the slow test that reads the OTA's figures fails until a `signoff run` with its spec check has filled it again. Give `signoff sim` a folder of its own with `--out` to keep the last sign-off run. `make crossings` runs the comparator, the OTA and the bias generator at the crossings of the specification's ranges (see below) and is not part of `make test`.

### Cost of the benches

The table gives the cost of one run of each bench in the sign-off configurations, in core-seconds (user and system CPU time). `signoff` runs every deck in an ngspice of its own on one thread, once at each corner of the configuration, and the comparator and `bias_spread` also at 40 mismatch samples at typical. The corner figure is the typical corner's, and the sample figure is the mean of four samples. The OTA, the bias bench, the mirror and the array have no row with samples, so no sample of them is run. The SKY130 front end has five corners and the SG13G2 front end four, and the five corners of the SKY130 OTA cost the most.

| Bench | Configurations | Runs in one sign-off | SKY130, per corner | SKY130, per sample | SG13G2, per corner | SG13G2, per sample |
|---|---|---|---|---|---|---|
| `comparator` | `cap_afe_KIT` | each corner, 40 samples | 8.0 | 8.2 | 18.6 | 18.0 |
| `ota` | `cap_afe_KIT` | each corner | 432 | not run | 151 | not run |
| `bias` | `cap_afe_KIT` | each corner | 28.9 | not run | 41.0 | not run |
| `bias_spread` | `cap_afe_KIT` | each corner, 40 samples | 1.7 | 1.7 | 0.9 | 0.9 |
| `mirror` | `primitives_KIT` | 3 corners | 0.41 | not run | 0.45 | not run |
| `array` | `primitives_KIT` | 3 corners | 0.83 | not run | 0.75 | not run |

The report of a sign-off run gives each check's time but no time per run, so the runs were timed one at a time. `signoff sim signoff/CONFIG.toml BENCH --corner typical -j 1 --out FOLDER` (with `--samples 0` and `--samples 4` for the comparator) wrote each run, and each run's deck (for the array, its command) was run again alone under `/usr/bin/time` with the sign-off's ngspice start-up file. The comparator, mirror and array were timed on 2026-12-21 at commit 681a4be, the `bias` and `bias_spread` benches on 2026-12-21 after the bias generator was drawn, while other runs shared the machine, and the `ota` bench on 2026-12-22 with the step and the gate lines read as described under folded_cascode_ota. Its three step runs of 50 µs take steps of up to 50 ns and its two 600 µs runs of the gate lines steps of up to 1 µs, which made it cheaper than its former step run of 15 µs and gate-line runs of 12 µs, all in steps of up to 5 ns (586 and 220 core-seconds).

## Hand sizing

The front end is sized by hand from the kits' own models before its cells are drawn. `python3 -m tubcap.sizing` sweeps gm/ID tables of `nfet_01v8`, `pfet_01v8`, `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice (lengths from the minimum to 8 µm, VGS over the supply, VDS at half of it, at tt, ss and ff and at -40, 27 and 85 °C, each with its white and 1/f drain noise), measures the bias resistor and the MIM unit at their corners, and prints every budget of the plan at typical and at its own worst of 243 conditions. It then picks the first step of the plan's levers on the current that meets every budget on both kits with 10 % margin on current, noise and settling. `doc/sizing.rst` holds the tables and one gm/ID plot a kit, and `doc/sizing.toml` the chosen devices. Both are written by `make doc`.

Every device is drawn as units of 5 µm, the width of the tables, because the kits' models give a finger of another width a different current per µm. The command runs each chosen device directly in ngspice as its units at its own current, and fails when one misses its table by more than 20 mV in VGS or 5 % in gm/ID. `python3 -m tubcap.sizing.direct` runs the devices of `doc/sizing.toml` the same way.

| Target | What it does |
|---|---|
| `make tables` | Sweeps the full gm/ID tables into `build/sizing/tables/` (`python3 -m tubcap.sizing.tables`) |
| `make sizing` | Sweeps the tables and measures the passives afresh, prints the budgets and runs the chosen devices directly |
| `make doc` | The same, and writes `doc/sizing.rst` with its plots and `doc/sizing.toml` |

The command fails on a missing or garbled table, on a chosen device that misses its table in the direct run, and on a budget that is unmet and not listed in `signoff/pending` as `tubcap:sizing:KIT:ROW`. The tests use a small excerpt of the tables in `tests/cases/sizing/`, written by the same generator with `--excerpt`.

The budgets count the OTA's 1/f noise through the CDS filter, the output common mode's share of 1 MHz supply ripple with the CMFB on the sinks, three sigma of the OTA's offset in the output stacks, and the supply current with the resistor as ngspice simulates it beside the current with its card. The figures below come from `make doc` (`python3 -m tubcap.sizing --sweep --doc`), run on 2026-12-21 on 8 cores after the bias generator moved the SKY130 bias to `res_high_po`, where the sweep of the tables took 101 s for SKY130 and 8 s for SG13G2 on a busy machine. That run counts the OTA's bias legs as drawn and takes the SKY130 n cascode 4 µm and the p cascode 2 µm long. On both kits it chooses the step with a bias referred to `VREF` across the resistor, a quarter bias during reset, 1 % standby and output branches sized from the real kick.

| Figure at its worst condition | SKY130 | SG13G2 | Limit |
|---|---|---|---|
| Average supply current, resistor's card | 4.67 µA (ff, 85 °C, 1.98 V, resistors low) | 5.39 µA (ff, 85 °C, 1.32 V, resistors low) | 6 µA |
| The same, resistor as ngspice simulates it | 4.69 µA | 5.39 µA | |
| Capacitance noise, OTA and clamps | 1.008 fF (ff, 85 °C, 1.62 V, resistors high, MIM high) | 0.863 fF (ss, 85 °C, 1.08 V, resistors low, MIM high) | 1 fF |
| Of which the OTA's 1/f noise after CDS | 0.289 fF | 0.312 fF | |
| Settling from the clamp edge | 4500 ns | 4500 ns | 5000 ns |
| OTA's own rejection of 1 MHz ripple | 58.2 dB | 59.7 dB | 55 dB (the sizing's allocation) |
| Smallest headroom, with three sigma of the OTA's offset | 132 mV | 86 mV | 50 mV |
| Loop gain | 67.7 dB | 41.6 dB | 60 dB (the project's row) |

The SKY130 noise is listed as unmet, 0.8 % over its limit. The bias referred to `res_high_po` is nearly flat over temperature, while `res_xhigh_po`'s body card made it 17 % stronger at 85 °C, which the earlier run's noise budget (0.899 fF) counted. The current row now keeps 22 % margin at its worst condition, so the OTA can take more gm when it is sized again. The devices that this run chooses differ from the OTA as drawn (see folded_cascode_ota). The SG13G2 loop gain is listed as unmet. The `sg13_lv` nmos devices give gm/gds of only 41 to 61 in the n cascodes and folding sinks, so a folded cascode without gain boosting stays far from 60 dB of loop gain.

Two facts of the kits' models shape these numbers. The bias resistors are `res_high_po` on SKY130 and `rppd` on SG13G2, whose coefficients ngspice applies, so the sizing's figure with the body card and the benches agree. ngspice would apply none to the body of `res_xhigh_po`, whose value is an expression of node voltages, and the bias generator uses that resistor only in its divider, where the coefficient cancels. The SKY130 pfet stays in weak inversion up to about 0.95 V of VSG at 1 µm, which puts the SKY130 input pair at about 200 units of 5 µm by 0.7 µm a side (216 as drawn, 204 in this run) and needs `VCMI` at 0.3 V rather than 0.5 V.

### Independent model

`tubcap.model` computes `kT/C` noise, CDS and the charge transfer with both summing nodes from the equations, and shares no code with the benches or the sizing. Its slow tests compare it with ngspice on each kit's own devices. The first two comparisons were run with `python3 -m pytest -m slow tests/test_model.py` on 2026-12-20, and the third on 2026-12-21. The 1/f comparison takes a SKY130 nfet of four 5 µm by 4 µm units at 28 µA and an SG13G2 pmos of six 5 µm by 0.5 µm units at 6.94 µA.

| Comparison | SKY130 | SG13G2 | Bound |
|---|---|---|---|
| `kT/C` of a kit nfet switch on a 1 pF kit MIM, ngspice over model (variance) | 0.822 | 1.030 | within 20 % |
| Charge transfer at 2 pF and 12 pF with one unit of residue, `Vout` | within 0.02 % | within 0.02 % | within 20 % |
| White and 1/f drain noise of a sized device through a 330 kHz pole and the CDS filter, ngspice over model (variance) | 0.994 | 1.001 | within 20 % |

## Layout primitives

The primitives in `tubcap.layout` place devices that each kit's own Magic generators draw, and write the Magic Tcl that joins them. A cell's recipe calls them with the kit description, so the same recipe draws on both kits. Rule values such as tap widths, via sizes and track pitches come from the kit files, with the rule that sets each one named beside it.

| Primitive | Module | What it draws |
|---|---|---|
| Device | `devices.py` | One unit from the kit's generator, with one finger, its gate contact below and metal 1 over source and drain |
| Differential pair | `pair.py` | Units in the order A B B A with a dummy at each end, and the tail's units between the middle ones. A large pair goes in several rows, each in common-centroid order with a dummy at both ends, the rows' starting sides alternating, the drains of the two sides facing each other and optional taps between the rows |
| Cascoded current mirror | `mirror.py` | Reference and output units in one row, in a common-centroid order with a dummy at each end, and the cascode units in a row of their own above them in the same order. Any integer ratio, NMOS or PMOS |
| MIM array | `capacitors.py` | Units from the kit's MIM generator, groups placed in pairs mirrored through the centre, a ring of dummy units with both plates on `VSS`, and each group's plates routed to its ports |
| Guard ring | `guard.py` | A p-tap ring, an n-tap ring in n-well, or an isolated ring, drawn around the devices that a cell's `guards.toml` declares |
| Shielded route | `shield.py` | A signal wire on metal 3 with a shield wire beside it on each side, plates on metal 2 below and metal 4 above, all tied together by vias every 1 µm, along a path with square bends |
| Channel router | `route.py` | Metal 2 columns from each terminal to metal 3 tracks above and below a row, optionally mirrored about the cell's axis |
| Resistor chain | `resistor.py` | Equal straight segments from the kit's resistor generator side by side, joined in series at alternate ends, each later part of a chain split about the first so that the taps between parts share its centroid |

When both counts of a mirror are odd, no common-centroid order exists. The mirror then takes the order with the least centroid offset, which is (a + b) / (2ab) of a unit pitch for a reference units and b output units (1:3 gives O O R O, 2/3 of a pitch off). The recipe prints the order and the offset of each mirror as it draws.

The MIM array gives each group the same stubs at every unit, and each group's tracks reach only its own units, so the wiring of a group grows with its unit count. An even group count is centred exactly. An odd group takes the centre unit where the array has one, or otherwise shares the innermost free pair.

### Guard rings

A cell declares its rings in `cells/CELL/guards.toml`: the kind, the net, the devices or rings that each ring encloses, and the number of dummies inside it. The recipe reads the declaration to draw the rings, and the ring and shield check reads the same file. The three kinds are the following.

| Kind | SKY130 | SG13G2 |
|---|---|---|
| `ptap` | P-tap ring on `net` | P-tap ring on `net` |
| `ntap` | N-tap ring in n-well on `net` | N-tap ring in n-well on `net` |
| `isolated` | P-tap ring in a p-well over deep n-well, inside an n-well ring with its own n-tap on `well_net` | P-tap ring in a p-well over the buried n-layer (nBuLay), inside an n-well ring with its own n-tap on `well_net` |

On SG13G2 the isolated ring is the kit's isolated NMOS form. An nBuLay rectangle lies under the hole of a closed n-well ring and reaches 1.0 µm under the ring, and the hole is the isolated p-well. This form was chosen because both LVS tools still read each transistor in it as an ordinary `sg13_lv_nmos` whose bulk is the isolated p-well. The kit's KLayout LVS deck derives the isolated p-well as nBuLay inside the n-well holes and takes the transistor's well terminal from any p-well, the isolated one included (`general_derivations.lvs` and `mos_extraction.lvs`). Its `isolbox` diode is extracted only where a recognition marker and an `isolbox` text are drawn, and the ring draws neither. Magic's extraction cuts the substrate at nBuLay (Magic's `dnwell`), so the p-well over it is a node of its own. The values come from the kit's rules nmosi.b (nBuLay enclosure of the isolated p-well's active, 1.24 µm, drawn 1.39 µm), nmosi.c (n-well space to it, 0.39 µm), nmosi.d (ring width over nBuLay, 0.62 µm, drawn 1.0 µm), NBL.f (0.5 µm to an unrelated p-tap, drawn 0.69 µm) and NW.e (0.24 µm), read in the kit's KLayout DRC documentation and rule decks. Magic's own DRC, which `signoff` does not run on this kit, flags NBL.e wherever a neighbouring ring's n-tap on the same net lies within 1 µm of the nBuLay, because its rule does not know nets. The kit's KLayout deck checks NBL.e against unrelated n-taps only and passes.

### Ring and shield check

Extraction cannot see a missing ring or an open shield, so `python3 -m tubcap.checks --kit KIT [--cell CELL]` reads each cell's GDS and its `guards.toml` with KLayout's Python module and holds the one to the other. `make guards` runs it on both kits, on every cell that declares rings or shields.

For each ring it finds a closed loop of tap and a closed loop of metal 1 over it, follows the loop through contacts, vias and metals to a port label to read its net, and compares the transistors inside the loop with the declared ones by kind, W and L. An isolated ring also needs the isolation layer under its whole hole and the n-well ring with its own n-tap loop on `well_net`. A ring around rings must hold the rings that it declares. For each shield it checks that the wire covers its declared path, that shield-net metal covers the bands beside it on the same metal and the whole swath on the metals below and above, and that every piece is tied to the shield net.

The check fails on a gap of one grid step (5 nm) in any loop or shield, on a missing ring, on a ring on the wrong net, on a device too many or too few, on a shield cut short, and on a missing or garbled GDS, schematic or declaration, or a missing `klayout` module. Because it matches devices by kind and size, it cannot tell a device from another of the same size in another ring, which is left to LVS and listed in `signoff/pending`.

The planted fault `guard_ring_deleted` in `signoff/cap_afe_sky130.toml` and `signoff/cap_afe_sg13g2.toml` stops the comparator's recipe from drawing its isolated ring while the declaration stays. The check then reports `ring nmos_isolation: FAIL, missing from the GDS` and the substrate ring's failure to find it.

### KLayout LVS on SG13G2

`signoff` matches every layout with Netgen. The SG13G2 layouts are also matched with the kit's own KLayout LVS deck by `python3 -m tubcap.lvs --kit sg13g2 [--cell CELL]`, which `make klayout-lvs` runs inside `make test`. It runs the kit's `run_lvs.py` in deep mode on each cell that a recipe draws for the kit, and the second opinion is the Netgen LVS inside `signoff`.

The deck's reader takes a transistor only as an `M` card, a MIM as a `C` card, a resistor as an `R` card with its two ends and its body, and a diode as a `D` card with its area and perimeter, and it reads the project's `X` cards as calls to subcircuits that it doesn't have. The command therefore writes the schematic again in those cards (`build/sg13g2/CELL/klayout_lvs/CELL.cdl`), with the letters from the kit file's `[lvs]` table. The deck does not drop shorted dummies, so the command also adds the devices that the recipe draws and the schematic lacks, which the recipe's `dummies()` returns: the comparator's two pair dummies and the mirror's eight end dummies. A card of any other kind, or a schematic with other than one subcircuit, stops the command.

A cell passes only when the runner exits with 0, its summary prints one `Status` of PASS, and its `.lvsdb` report reads back with the top cell matched, every device and net matched and equal device counts. The runner exits with 0 on a mismatch too, so the report decides. A missing GDS, schematic, runner or report, a report that can't be read, and a summary that disagrees with the report all fail. The tests change one pair device of the comparator's schematic by 10 % in width, by one grid step (5 nm) in width, and by its drain net, and each must fail. `make klayout-lvs` on 2026-12-21 printed for the four SG13G2 cells:

```
cascoded_mirror_1to4: pass, 8 drawn dummies added; 12 layout and 12 schematic devices, top cell Match
mim_array_4x4: pass, 0 drawn dummies added; 3 layout and 3 schematic devices, top cell Match
shielded_route_100um: pass, 0 drawn dummies added; 1 layout and 1 schematic devices, top cell Match
strongarm_comparator: pass, 2 drawn dummies added; 24 layout and 24 schematic devices, top cell Match
```

The device counts are after the deck joins parallel devices: the 36 units of the MIM array are three devices (the dummy ring, group A and group B), and the comparator's 26 transistors and 2 dummies are 24.

### Primitive cells

One small cell of each primitive is signed off on each kit by `signoff/primitives_sky130.toml` and `signoff/primitives_sg13g2.toml`, on the front end's three corners. Each passes drc, lvs and pex.

| Cell | Contents |
|---|---|
| `cascoded_mirror_1to4` | An NMOS 1:4 cascoded mirror in an isolated ring and a PMOS 1:4 cascoded mirror in an n-tap ring, both in a substrate ring. Mirror units are 2/2 µm (SG13G2 NMOS 1/4 µm) and cascode units 2/1 µm, each row in the order O O R O O with a dummy at each end |
| `mim_array_4x4` | Sixteen units of the MIM unit nearest 250 fF (11.03 µm square on SKY130, 12.86 µm on SG13G2) in groups of 4 and 12, in the pattern below, inside a ring of 20 dummy units |
| `shielded_route_100um` | 100 µm of shielded route with two bends. The wire is 0.5 µm wide, with 0.5 µm to each shield wire of 0.5 µm. An antenna diode to `VSS` at the far end (`diode_pw2nd_05v5` or `dantenna`, 0.45 µm square) stands for the protection that the sense line carries, and lets LVS see a device on the wire |

```
. . . . . .
. B B B B .
. A A B B .
. B B A A .
. B B B B .
. . . . . .
```

The project's rows in these configurations hold each mirror's output within 1 % of four times its reference (1 µA in, output at half the supply, cascode gates a sixth of the supply beyond the mirror gates), and the ratio of the array's two groups after extraction within 0.1 % of the drawn ratio, which is the bank's mismatch allocation. The `array` bench (`benches/array/measure.py`) runs the schematic and the extracted netlist in ngspice with the sign-off's models at each corner, and measures each group between its plates with every other port grounded.

The figures below come from `signoff run -v signoff/primitives_sky130.toml` and `signoff run -v signoff/primitives_sg13g2.toml`, run on 2026-12-20.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| `cascoded_mirror_1to4` area, wiring capacitance | 939.7 µm², 188.4 fF | 1078.2 µm², 84.4 fF |
| NMOS output error, worst corner | +0.034 % (fast_cold) | +0.418 % (fast_cold) |
| PMOS output error, worst corner | -0.011 % (slow_hot) | +0.036 % (fast_cold) |
| `mim_array_4x4` area, wiring capacitance | 9876.8 µm², 493.0 fF | 11716 µm², 317.8 fF |
| Group A (4 units), drawn and extracted at typical | 999.9 fF, 1048.9 fF (+4.90 %) | 1000.5 fF, 1007.6 fF (+0.71 %) |
| Group B (12 units), drawn and extracted at typical | 2999.8 fF, 3148.2 fF (+4.95 %) | 3001.5 fF, 3023.4 fF (+0.73 %) |
| Ratio of A to B after extraction against drawn, worst corner | -0.050 % (fast_cold) | -0.022 % (fast_cold) |
| `shielded_route_100um` area, wiring capacitance | 1866.3 µm², 35.7 fF | 1861.3 µm², 30.3 fF |

The route's wiring capacitance is all between `SIG` and its shield, because the cell holds no other net. A hand estimate from Magic's per-area, fringe and sidewall values for a 0.5 µm wire between the plates gives 47.5 fF on SKY130 and 41.2 fF on SG13G2. Magic's extraction comes out 25 % lower, because the shield wires beside the signal take part of its fringe to the plates. In a separate Magic run with other nets drawn over, under and beside the whole cell, `SIG` saw 0.15 fF to them on SKY130 and 0.13 fF on SG13G2, all through the unshielded 1 µm and 2.6 µm at its two ends.

On SKY130 most of each group's 4.9 % above its drawn value lies inside the generator's unit itself: Magic extracts 11.4 fF between the plates of a lone unit (1.25 fF on SG13G2). Whether the kit's model already counts that fringe in its perimeter term has not been checked. The ratio, which the reading depends on, moves by only 0.05 %.

## Cells

The comparator, the OTA and the bias generator of the front end are built so far. The other cells of the front end are rows of `signoff/pending`.

### strongarm_comparator

A StrongARM latch decides the sign of `V(INP) - V(INN)` while `CLK` is high, and its reset devices precharge every inner node while `CLK` is low. Two inverters turn the latch nodes into set and reset pulses, which are both low in reset, and a NOR latch holds `CMP` from one decision to the next. A control unit can therefore read `CMP` at any time before the next strobe.

| Port | Direction | Function |
|---|---|---|
| `CLK` | input | Low for reset, rising edge strobes |
| `INP`, `INN` | input | Held differential residue |
| `CMP` | output | High when `V(INP) > V(INN)`, held until the next decision |
| `VDD`, `VSS` | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |

The layout is drawn by one recipe on both kits and is mirrored about the middle of the cell. The set side (`latp`, `set`, `cmpb`) lies left of the axis and the reset side (`latn`, `rst`, `CMP`) right of it, each with its PMOS in an n-well ring of its own. The NMOS sit in the middle ring, an isolated p-well whose n-well ring is tied to `VDD`: over deep n-well on SKY130, and on SG13G2 over nBuLay in the kit's isolated-NMOS form described under Guard rings. A substrate ring tied to `VSS` encloses the whole cell. The input pair is drawn as four units in the order A B B A with a dummy at each end, and the two tail units lie between the middle units. Each unit is a card of its own in the schematic, so every unit draws its own mismatch in simulation as it does after extraction. The rings are declared in `cells/strongarm_comparator/guards.toml`, which the layout recipe reads for both kits.

The latch nodes are very sensitive to unequal coupling, because `CLK`, `set` and `rst` swing the full supply while the latch decides. An earlier floorplan with every NMOS in one ring left of every PMOS had -6.5 mV of offset without mismatch at the typical corner, in the typical run of the comparator bench in `signoff run signoff/cap_afe_sky130.toml`. The router therefore gives partner nets adjacent tracks beyond every net that is its own mirror image, with a free track on each side of each pair, so that both partners cross and neighbour the same nets.

The first SG13G2 drawing still had -3.0 mV to -4.3 mV of offset without mismatch (`signoff run signoff/cap_afe_sg13g2.toml` of 2026-12-21, before the two changes below). A study on that run's extracted netlist at fast_cold, with ngspice and the capacitors of chosen nets removed, gave -0.04 mV with no wiring capacitance at all and -4.8 mV with only the capacitors of `xp` and `xn`. In that drawing each unit of the pair had its drain on the same side, so the drain of A faced the tail source of B, and the drain of B faced a tail unit's `VSS` source: `xp` had 1.1 fF more to `tail` and `xn` 1.1 fF more to `VSS`. The pair's own nets, which are not mirror images of each other, also took single tracks, so `xn` ran beside `tail` and `INN` beside `CLK` (1.33 fF from `CLK` to `INN` against 0.29 fF to `INP`). The recipe now turns the B units, so that each drain of A faces a drain of B, and the router pairs `xp` with `xn` and `INP` with `INN` on adjacent tracks with a free track on each side, as it does mirrored partners. The offset without mismatch then fell to -0.45 mV to -0.81 mV on SG13G2, and moved from between -0.22 mV and 0.10 mV to between -0.34 mV and -0.69 mV on SKY130, within the row on both kits at every corner of the configurations and of the crossings below. The project's row `comparator_offset_systematic` keeps this offset within 1 mV at every corner, and its row `comparator_hold` keeps `hold_errors` at zero.

The `comparator` bench finds the offset by bisection over 14 strobes in one run, which is one mismatch sample. It drives each input through 10 kΩ with 1 pF at the pin, as the sample-and-hold does, and reports the largest input disturbance as the kickback. It also counts the strobes after which `CMP` did not hold through reset.

| Figure | Meaning |
|---|---|
| `offset_mv` | `V(INP) - V(INN)` at which the decision flips |
| `kickback_mv` | Largest disturbance of either input over a strobe |
| `hold_errors` | Wrong decisions, or decisions that `CMP` lost during reset, in two strobes 2 mV either side of the flip |

The bisection strobes are not judged for the hold, because a strobe within microvolts of the flip can leave the latch undecided when `CLK` falls.

The figures below come from `signoff run -v signoff/cap_afe_sky130.toml` and `signoff run -v signoff/cap_afe_sg13g2.toml` on the extracted layout, run on 2026-12-21. The mean is taken from the 40 sample logs of each run. Besides the three locked corners, both configurations hold the project's corner `fast_hot_resistors_low` (fast devices, 85 °C, the low supply, passives low).

| Figure | SKY130 | SG13G2 |
|---|---|---|
| Offset sigma, 40 samples at typical (limit 5 mV) | 1.90 mV | 2.35 mV |
| Offset mean, same samples | -0.21 mV | -0.86 mV |
| Offset without mismatch: typical, slow_hot, fast_cold, fast_hot_resistors_low | -0.45, -0.34, -0.42, -0.69 mV | -0.48, -0.45, -0.45, -0.81 mV |
| Kickback: typical, slow_hot, fast_cold, fast_hot_resistors_low | 19.8, 15.2, 24.4, 17.2 mV | 27.1, 20.6, 34.7, 28.1 mV |
| `hold_errors`, every corner | 0 | 0 |
| Area of the cell | 1450.7 µm² | 1396.7 µm² |
| Wiring capacitance | 244.2 fF | 193.1 fF |

The tracks that the pairing adds made the SKY130 cell 108.8 µm² larger.

#### Why the SKY130 sigma fell

The SKY130 sigma was 2.40 mV in the run of 2026-12-20, before the pair was turned and its nets paired, and 1.90 mV after (2.56 mV and 2.04 mV over seeds 1 to 300). The pair and its mismatch are not the reason. A study of 2026-12-21 ran the bench's bisection in ngspice, at typical, on the extracted netlists that `signoff sim signoff/cap_afe_sky130.toml comparator` wrote at commits fab0e2f and 4534635, and its first 40 samples gave exactly the sign-off's offsets. Both netlists list the same devices in the same order, so each seed draws the same thresholds, and the offset's sensitivities to the thresholds give 1.95 mV and 1.98 mV of sigma from the kit's mismatch.

What changed is how much the state held in `CMP` moves the trip point. Every strobe of the bench starts from an operating point, and there the NOR latch takes the state that the mismatch of its own devices favours. Of seeds 1 to 300, 195 start with `CMP` low, 77 with `CMP` high and 28 with both latch outputs near 0.85 V. While the latch decides, `set` and `rst` both rise and the NOR output that was high falls, which kicks `latp` or `latn` through the wiring between them. In the earlier routing `CMP` and `cmpb` ran on the track next to `latn` and `latp`, and the new track order puts the supplies or the `INP` and `INN` pair between them.

| Extracted netlist at typical | `latp` to `cmpb`, `latn` to `CMP` | Trip point with `CMP` high minus with `CMP` low, without mismatch | Sigma, seeds 1 to 300 | Sigma of the 195 samples that start with `CMP` low |
|---|---|---|---|---|
| fab0e2f | 4.49 fF, 2.23 fF | 2.09 mV | 2.56 mV | 1.95 mV |
| 4534635 | 1.30 fF, 0.54 fF | 0.48 mV | 2.04 mV | 1.98 mV |
| fab0e2f with the four capacitors between `latp`, `latn` and `CMP`, `cmpb` from 4534635 | | 0.46 mV | 2.03 mV | |
| 4534635 with those four from fab0e2f | | 2.21 mV | 2.48 mV | |

Within one starting state the sigma did not change. The spread between the states' mean offsets was 1.52 mV in the earlier netlist and is 0.30 mV now, and the 28 samples that start between the states carried most of it (5.05 mV mean offset before, 0.90 mV now). The starting state was forced with `.nodeset` for the step, and the study's scripts are not part of the project. Only SKY130 at typical was run, and consecutive strobes were not simulated.

Two open items follow from this. The bench measures the offset from a starting state that the mismatch picks, including a state between the two that can't persist in operation. In operation the NOR latch starts each strobe from the previous decision, so the step would move the trip point by 0.48 mV towards a change of the decision, against the sample-and-hold's hysteresis.

One sample of the bench took 18.5 s on one core on SKY130, of which 9.0 s is the loading of the SKY130 models (`tubcap.bench.standalone` on the extracted netlist, one ngspice thread, 2026-12-20).

### folded_cascode_ota

The charge amplifier's OTA is a folded cascode. A PMOS input pair sits in an n-well of its own tied to its common source `cs`, and folds into NMOS sinks with NMOS cascodes above them. PMOS top sources with PMOS cascodes feed the outputs from `VDD`. The tail and the top sources are biased from gate lines that their diodes refer to `VDD`, and each line carries a PMOS capacitor to `VDD` (`MCTAIL`, `MCTOP`), so that their source-gate voltage carries little of the supply's ripple. The common-mode feedback acts on the sinks, which are referred to `VSS`.

The pair, tail, sinks, cascodes and top sources are the devices of the hand sizing run that the OTA was drawn to. `cells/folded_cascode_ota/sizes.toml` names `cells/folded_cascode_ota/devices.toml`, which is the devices file that `make doc` wrote on 2026-12-21 with `res_xhigh_po` as the SKY130 bias resistor, and the template reads them from there. The bias legs, switches and capacitors are sized in `sizes.toml` itself. Since the bias moved to `res_high_po`, the hand sizing chooses other devices in `doc/sizing.toml` (see Hand sizing), and the OTA takes them when it is sized again.

| Port | Direction | Function |
|---|---|---|
| `INP`, `INN` | input | Summing nodes. `OUTP` follows `INP` |
| `OUTP`, `OUTN` | output | Outputs, each into `Cf` and its clamp capacitor |
| `VCMO` | input | Output common mode that the CMFB holds |
| `IBIAS` | input | Reference current, 0.1 µA into the pin from the bias generator's `IOTA` |
| `ON`, `FULL` | input | Bias mode: standby with both low, quarter bias with `ON`, full bias with both |
| `RST` | input | Refresh of the CMFB while high |
| `CMFB` | inout | The sinks' gate and the CMFB's common plate, brought out for the benches. The front end leaves it open |
| `VDD`, `VSS` | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |

#### Bias and modes

`IBIAS` flows into a diode. Mirror legs from it, each switched at its source by an NMOS on `ON` or `FULL`, feed a PMOS master diode: one unit with `ON` and three more with `FULL`, so that quarter bias draws a quarter of the full master current. A series stack of twelve units stays on in every mode and gives standby about 1 % of the full current. Every gate line of the core mirrors the master's current through legs of fixed ratio into its own diode. A diode is a series stack of units of the device that it biases, so that a few tenths of a microampere set the current of whole units. The cascode gates come from stacks of cascode units above units of the folding devices at their own gate lines.

#### Common-mode feedback

Two MIM capacitors run from the `CMFB` node, which is the sinks' gate, to plates `sa` and `sb`. While `RST` is high, transmission gates tie both outputs to `CMFB`, so that the sinks, diode-connected through the cascodes, carry exactly the current of the top sources and the pair, and the plates sit on `VCMO`. When `RST` falls the outputs are released from `CMFB` and the plates move to the outputs. `CMFB` then holds the sinks' balanced gate voltage when the outputs' common mode equals `VCMO`, whatever the mismatch of the diodes and the mirrors. The ties' NMOS opens on `RST` and their PMOS on the inverted `rstb` after it, so that the fall of `RST` reaches `CMFB` while the outputs still hold it. The refresh draws no static current.

During the refresh the outputs stand at the sinks' gate voltage, not at `VCMO`. The front end's reset must therefore tie `OUTP` to `OUTN` rather than each to `VCMO`, and `RST` must fall before the reset opens, so that the outputs' common mode has moved to `VCMO` while the summing nodes are still held at `VCMI`. The `ota` bench lets `RST` fall 0.5 µs before the reset opens.

#### Layout

The recipe draws the OTA from the primitives on both kits, in ten rings stacked upwards in the order of `cells/folded_cascode_ota/guards.toml`: four isolated NMOS rings (bias legs, cascode bias, the CMFB's switches, the folding sinks and n cascodes), the pair's n-well ring on `cs`, and five PMOS rings on `VDD` (tail, top sources with their cascodes, cascode bias, bias legs, the CMFB's switches), all inside a substrate ring on `VSS`. Each ring holds one or more rows, each routed in its own channels, and nets that rows share run on metal 2 columns right of the substrate ring. The outputs, the CMFB node and its plates take the first columns, mirrored about the CMFB node, and `VSS` and `VDD` keep them and the summing nodes away from the bias lines. The pair is drawn by `pair.py` in three rows of common-centroid units, with a dummy on `cs` at each end of every row, the drains of the two sides facing each other, and n-taps between the rows. The two MIM capacitors lie above the rings.

#### The ota bench

`benches/ota.sp.j2` holds the OTA in the front end's network and feeds its `IBIAS` from the bias generator's `IOTA`, on a supply of its own with the same ripple, so that every figure at a corner carries the bias generator's spread there and `i(vdd)` stays the OTA's own. The network has `Cf` of 2 pF a side, `Cx` of 12 pF against the bank at one unit below balance, the 2 pF sense parasitic, the negative-side dummy, and `Cc` of 4 pF into each CDS node with the ADC's 1 pF and the hold capacitor of 0.5 pF. Ideal switches reset the summing nodes to `VCMI`, tie the outputs to each other and clamp the CDS nodes to `VCMO`, as the front end will. `VCMI` and `VCMO` come from ideal sources, except in the step's second and third runs, which take them from the bias generator's own outputs on the switches, the clamps and the OTA's `VCMO` pin, as the front end will have them. With the bias generator's own `VCMI` and `VCMO` on the reset switches and clamps the one-unit step does not settle to 0.1 % within half of a 100 kHz clock at `fast_cold`. The bench runs at full bias through the reset phase, lets `RST` fall at 4.5 µs, opens the reset at 5 µs and the clamps at 10 µs, steps the excitation by `VREF` at 10.1 µs and holds the transfer state for 40 µs.

It first checks the state after reset opens: the summing nodes' common mode within 10 mV of `VCMI` and the outputs' within 10 mV of `VCMO`. The AC figures are printed only when both hold. For the AC runs the state at the end of reset is held at DC through inductors of 1e15 H, which are open at every frequency swept, and the `CMFB` port is held at its refreshed level through 10 MΩ.

| Figure | Meaning |
|---|---|
| `ibias_ua` | Reference current that the bias generator gives the OTA |
| `release_cm_mv`, `summing_cm_mv` | Outputs' and summing nodes' common mode 4.8 µs to 4.95 µs after reset opens, from `VCMO` and `VCMI` |
| `step_tau_ns`, `settle_ns`, `settle_clamp_ns` | Time constant of the one-unit step, from its error falling from 30 % to 3 %, and the time to 0.1 % from the excitation edge and from the clamp edge 0.1 µs before it. The error is taken against the step's value after the transfer state of 40 µs |
| `hold_edge_error_pct` | The step's error at the hold edge, 5 µs after the clamp edge, as a share of the step. It is negative while the step falls short |
| `..._generator_below`, `..._generator_above` | The same four figures with `VCMI` and `VCMO` from the bias generator, with the bank one unit below and one unit above balance |
| `loop_gain_db`, `phase_margin_deg`, `unity_loop_gain_khz` | Differential loop by Tian's two injections at both outputs in opposite senses, each taken from the two sides' difference, with the `CMFB` node held. The gain is the largest from 10 Hz to 300 Hz |
| `open_loop_gain_db` | Differential output over differential input in the same run |
| `cm_loop_gain_db`, `cm_phase_margin_deg`, `cm_unity_khz` | Common-mode loop by Blackman's formula, from the outputs' common-mode impedance with the `CMFB` node free and held |
| `idd_full_ua`, `idd_quarter_ua`, `idd_standby_ua` | `VDD` current in each mode, in the reset state. `IBIAS` comes on top |
| `cm_ripple_12p_mv`, `cm_ripple_2p_mv` | Amplitude of the 1 MHz sine in the outputs' common mode with 20 mV of 1 MHz on `VDD`, fitted over two periods after reset opens, at `Cx` = 12 pF and 2 pF |
| `bias_left_quarter_pct`, `bias_left_standby_pct` | The largest share of its move that a gate line has left 0.5 µs after quarter to full and after standby to full, in the reset state. Each line is read against its operating point at full bias, and lines that move by less than 10 mV are left out |
| `bias_settle_quarter_ns`, `bias_settle_standby_ns` | Time from the same change until every such line stays within 1 % of its move, in a run of 600 µs, and `bias_settle_MODE_LINE_ns` for each line. A line still outside 1 % at the end of the run prints nan. The run's steps of up to 1 µs time the first microsecond coarsely, so the rows take the share above |
| `release_cm_quarter_mv` | `release_cm_mv` with quarter bias until the reset-open edge, as the plan's timing has it |

The project's rows `ota_loop_gain` (at least 60 dB), `ota_phase_margin` and `ota_cm_phase_margin` (each at least 60 degrees), `ota_settle` with its two runs on the bias generator's references (at most 4500 ns from the clamp edge), `ota_hold_edge_error` with the same two (within 0.1 %) and `ota_bias_lines_quarter` and `ota_bias_lines_standby` (at most 1 % left) hold these figures in both front-end configurations. The SKY130 configuration also has the corner `slow_cold_low_supply` (ss, -40 °C, 1.62 V, passives high), where the bias is at its weakest and the settling row is tightest.

The step's and the gate lines' readings are Jinja macros in `benches/measure/settling.j2`, which `tests/test_ota_bench.py` also runs on synthetic waveforms with hand-calculated answers, tails and lines just either side of the rows, and missing or flat outputs.

#### Results

The figures below come from `signoff run -v signoff/cap_afe_sky130.toml` and `signoff run -v signoff/cap_afe_sg13g2.toml` of 2026-12-22, with the step and the gate lines read as above, on the extracted layout without mismatch, with the extracted bias generator's current as the reference. Both kits' OTAs pass DRC and LVS (637 devices and 12 ports on SKY130, 220 and 12 on SG13G2). The cell is 69,944 µm² on SKY130 and 41,877 µm² on SG13G2, with 8.0 pF and 3.1 pF of wiring capacitance.

| SKY130 | `typical` | `slow_hot` | `fast_cold` | `fast_hot_resistors_low` | `slow_cold_low_supply` |
|---|---|---|---|---|---|
| Reference current from the bias generator, µA | 0.1007 | 0.0883 | 0.1178 | 0.1102 | 0.0915 |
| Loop gain, dB | 67.5 | 64.7 | 68.1 | 62.9 | 63.9 |
| Phase margin, degrees | 87.7 | 88.3 | 87.4 | 87.3 | 89.0 |
| Unity-loop-gain frequency, kHz | 338 | 275 | 467 | 357 | 360 |
| Open-loop gain, dB | 91.4 | 89.3 | 92.7 | 88.0 | 91.2 |
| Common-mode loop gain, dB | 47.6 | 46.4 | 49.2 | 45.6 | 48.4 |
| Common-mode phase margin, degrees | 74.6 | 68.2 | 78.0 | 78.3 | 57.7 |
| Common-mode unity-gain frequency, kHz | 1788 | 1451 | 2306 | 1540 | 565 |
| Step time constant, ns | 453 | 560 | 325 | 424 | 975 |
| Settling to 0.1 % from the excitation edge, from the clamp edge, ns | 3183, 3283 | 3905, 4005 | 2306, 2406 | 2963, 3063 | does not settle to 0.1 % within half of a 100 kHz clock (7802, 7902) |
| Error at the hold edge, % | -0.007 | -0.018 | -0.010 | -0.001 | -0.883 |
| The same on the bias generator's `VCMI` and `VCMO`, one unit below, above balance: settling from the clamp edge, ns | 4458, 4459 | 3738, 4313 | 6561, 6232 | 2799, 3473 | 8003, 6008 |
| Error at the hold edge, % | +0.091, -0.083 | +0.031, -0.053 | +0.167, -0.151 | +0.053, -0.043 | -0.901, -0.279 |
| Current at full, quarter, standby bias, µA | 25.52, 6.06, 0.24 | 21.51, 5.12, 0.23 | 31.29, 7.60, 0.26 | 27.54, 6.59, 0.31 | 21.15, 5.05, 0.19 |
| Gate lines' move left 0.5 µs after quarter to full, standby to full, % | 100.2, 100.9 | 100.2, 100.6 | 100.3, 101.7 | 100.2, 100.7 | 100.2, 101.3 |
| Bias lines within 1 % after quarter to full, standby to full, µs | 301, 274 | 279, 230 | 265, 251 | 212, 181 | 270, 212 |
| Outputs' common mode after reset opens, mV | 7.9 | 7.7 | 8.1 | 9.3 | 9.3 |
| Output common-mode ripple at 12 pF, 2 pF, mV | 0.82, 0.82 | 0.71, 0.71 | 1.19, 1.19 | 0.71, 0.71 | 1.85, 1.84 |
| The same after quarter bias until reset opens, mV | 156 | 104 | 198 | 174 | 123 |

| SG13G2 | `typical` | `slow_hot` | `fast_cold` | `fast_hot_resistors_low` |
|---|---|---|---|---|
| Reference current from the bias generator, µA | 0.1007 | 0.0909 | 0.1124 | 0.1119 |
| Loop gain, dB | 38.2 | 36.1 | 40.2 | 35.9 |
| Phase margin, degrees | 92.4 | 96.9 | 91.1 | 91.7 |
| Unity-loop-gain frequency, kHz | 338 | 248 | 499 | 400 |
| Open-loop gain, dB | 62.1 | 59.9 | 64.2 | 59.8 |
| Common-mode loop gain, dB | 51.2 | 49.2 | 53.0 | 48.7 |
| Common-mode phase margin, degrees | 71.1 | 59.1 | 71.6 | 71.8 |
| Common-mode unity-gain frequency, kHz | 2498 | 1931 | 3439 | 2482 |
| Step time constant, ns | 464 | 706 | 295 | 330 |
| Settling to 0.1 % from the excitation edge, from the clamp edge, ns | does not settle to 0.1 % within half of a 100 kHz clock (25926, 26026) | 4511, 4611 | does not settle to 0.1 % within half of a 100 kHz clock (33829, 33929) | does not settle to 0.1 % within half of a 100 kHz clock (37615, 37715) |
| Error at the hold edge, % | +0.249 | -0.033 | +0.572 | +1.479 |
| The same on the bias generator's `VCMI` and `VCMO`, one unit below, above balance: settling from the clamp edge, ns | 27701, 27532 | 5362, 5038 | 34133, 34032 | 37684, 37841 |
| Error at the hold edge, % | +0.139, -0.149 | -0.140, -0.105 | +0.482, -0.476 | +1.372, -1.543 |
| Current at full, quarter, standby bias, µA | 32.05, 9.22, 0.59 | 27.08, 8.46, 1.42 | 39.18, 11.06, 0.33 | 46.52, 18.36, 7.70 |
| Gate lines' move left 0.5 µs after quarter to full, standby to full, % | 97.6, 100.3 | 99.0, 100.8 | 94.0, 100.5 | 95.0, 100.9 |
| Bias lines within 1 % after quarter to full, standby to full, µs | 25.7, 22.7 | 28.9, 25.1 | 21.1, 18.8 | 20.2, 18.4 |
| Outputs' common mode after reset opens, mV | -3.0 | -3.1 | -2.8 | -2.7 |
| Output common-mode ripple at 12 pF, 2 pF, mV | 2.61, 2.61 | 2.75, 2.75 | 3.08, 3.08 | 2.93, 2.93 |
| The same after quarter bias until reset opens, mV | 133 | 132 | 124 | 149 |

On SKY130 the loop gain and the phase margin hold at every corner. At `slow_cold_low_supply`, where the bias generator gives 9 % less current than at typical, the common-mode phase margin (57.7 degrees) misses its row, and the step misses the specification's settling row as well as the project's, because it is still moving at the hold edge. On the bias generator's `VCMI` and `VCMO` the step misses its rows at `fast_cold` too, because `VCMO` rises by 132 mV when `RST` falls with the clamps closed and still stands 123 mV high when they open (a run of the step alone on the sign-off's extraction, 2026-12-22). On SG13G2 the loop gain misses its row by about 22 dB, as the hand sizing expected, and the common-mode phase margin misses by 0.9 degrees at `slow_hot`. The SG13G2 outputs keep drifting after the step has settled, by about 8 µV/µs at typical and 47 µV/µs at `fast_hot_resistors_low` (runs of the step alone on the sign-off's extraction, 2026-12-22), so against its value after 40 µs the step misses `ota_settle` at every corner and `ota_hold_edge_error` at all but `slow_hot`. On both kits the gate lines have more than 94 % of their move left 0.5 µs after a change to full bias. Every miss stands in `signoff/pending`.

The slow test `test_bench_at_typical_against_hand_sizing` in `tests/test_against.py` holds gm (from the unity-loop-gain frequency through the hand sizing's load and feedback factor), the step's time constant, the full-bias current and the quarter-bias share against the hand sizing, each within 30 %. It simulates nothing itself. It reads `unity_loop_gain_khz`, `step_tau_ns`, `idd_full_ua` and `idd_quarter_ua` of the `ota` bench at `typical` on the extracted layout from the sign-off run of the same `make test`. The run's `report.json` keeps only the worst value of each row, so the test requires `build/signoff/cap_afe_KIT/report.json` to name its configuration and hold the spec check, and takes the four figures from the log that the same run left in `build/signoff/cap_afe_KIT/spec/ota/typical/run.log` (`tubcap.sizing.against.signoff_figures`). A missing or garbled report or log, an error line in the log, a missing figure and a log at another corner only each fail the test. On the sign-off runs above, which feed the OTA the bias generator's 0.1007 µA at typical, the four came within 3.0 %, 1.0 %, 3.3 % and 5.0 % on SKY130, and within 0.5 %, 1.9 %, 3.6 % and 15.0 % on SG13G2, against the devices that the OTA is drawn to. An earlier form of the test ran the bench on the schematic, and on 2026-12-21 it gave 8.1 %, 9.2 %, 2.6 % and 5.1 %, and 6.2 %, 4.1 %, 3.0 % and 15.0 %. The SG13G2 quarter-bias share is high because the mirrors' ratio grows at the lower current. The hand sizing counts the bias legs as drawn (`cascode_bias_ua`, 2.6 µA and 2.8 µA).

#### What the OTA showed of the plan

- The CMFB holds the sinks' gate at the voltage of its refresh. Refreshed at quarter bias and released into full bias, as the plan's timing has it, the outputs' common mode stands 119 mV to 172 mV from `VCMO` (the last row of the tables). The refresh must end at full bias.
- After a change to full bias the gate lines are still moving long after the plan's 0.5 µs. They take 181 µs to 301 µs on SKY130 and 18 µs to 29 µs on SG13G2 to settle to 1 % (the sign-off runs of the tables above), the n cascodes' line `vbnc` slowest. With full bias 15 µs before `RST` falls the step does not settle to 0.1 % within half of a 100 kHz clock at typical, a case that the `ota` bench does not run. With the refresh at full bias, full bias must therefore begin well before the reset phase ends, which the current budget of the quarter-bias lever does not allow.
- The outputs' common-mode ripple is 0.6 mV to 1.0 mV on SKY130 and 2.7 mV to 3.0 mV on SG13G2 with 20 mV on `VDD`, over the 0.33 mV that leaves the OTA its 55 dB.
- At ff and 85 °C the SG13G2 OTA draws 7.6 µA in standby, because its mirrors run in deep subthreshold there.
- On SG13G2 the pair's gate leakage takes the loop gain down below about 10 Hz, and the loop shows a peak near 3 kHz at `slow_hot`. Neither enters a 5 µs transfer, but the summing nodes' leakage does move them by a fraction of a millivolt over it.

### bias_generator

The bias generator gives the OTA its reference current and the front end its two common-mode references. A divider of `VREF` sets a fraction of it (`vfr`, an eighth on SKY130 and a tenth on SG13G2) and the input common mode's reference (`vcr`, 0.3 V on both kits). A small amplifier, its PMOS pair in a well of its own, holds the top of the bias resistor at `vfr` through an NMOS follower, and the follower's current flows from the PMOS master diode `vbp`. Every output is a copy of that diode's current, so the current is `VREF` times the fraction over the bias resistor and spreads only with the resistor and the mirrors. The amplifier's own tail, the followers' tails and the start-up's sense are copies from the same line, and a MOS capacitor on the follower's gate sets the loop's dominant pole. The master line carries a PMOS capacitor to `VDD`, so that the copies' source-gate voltage carries little of the supply's ripple. The generator runs continuously and has no modes.

| Port | Direction | Function |
|---|---|---|
| `VREF` | input | The node's reference, 1.2 V on SKY130 and 1.0 V on SG13G2 |
| `IOTA` | output | Reference current into the OTA's `IBIAS`, 0.1 µA at typical |
| `ICMP` | output | A quarter of it (25 nA), for the comparator's side of the front end |
| `VCMI` | output | Input common mode, 0.3 V |
| `VCMO` | output | Output common mode, half of `VDD` |
| `VDD`, `VSS` | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |

The bias resistor sets the current's temperature coefficient, so it is chosen for it. On SKY130 it is `res_high_po`, 15 segments of 0.35 µm by 100 µm, whose body card (tc1 0.514e-3/K about 30 °C) makes the current about 4 % stronger at -40 °C than at 85 °C, and ngspice applies that card. `res_xhigh_po` alone would make the current 15 % weaker at -40 °C and 16 % stronger at 85 °C by its card (tc1 -2.47e-3/K), which slows the OTA's settling at the cold crossing and raises the current at the hot one, and ngspice would show neither. On SG13G2 it is `rppd`, 13 segments of 0.5 µm by 150 µm, which is nearly flat (tc1 1.7e-4/K). The divider is drawn of the high-sheet resistor of each kit (`res_xhigh_po` in 40 segments of 100 µm and `rhigh` in 50 segments of 150 µm, 50 nA from `VREF`), whose coefficient cancels in its ratio, so that it takes little area. The segments are long because every segment adds nodes and coupling to the extracted netlist. With 50 µm segments the extracted SG13G2 cell carried about 2,000 coupling capacitors, and ngspice took 60.5 s for the first 3 µs of the `ota` bench at typical, against 5.9 s with 150 µm segments and 2.5 s without the bias generator (2026-12-21, one run each).

`VCMI` is a unity-gain follower of `vcr` with a PMOS input pair in a well of its own. `VCMO` is a follower with an NMOS pair of the midpoint of two equal PMOS diodes between `VDD` and `VSS`, each in a well of its own so that neither has body effect, and the midpoint is filtered by a MOS capacitor against the supply's ripple. Each follower runs on 25 nA.

The start-up has a kick line that a capacitor to `VDD` lifts with the supply and that a weak leg from `VREF` (its gate on `VSS`, its well on `VREF`) holds up. While it is high, an NMOS pulls the master line down. A copy of the master's current into an NMOS diode then turns on a device that pulls the kick line low, and the start device turns off. The leg runs from `VREF` because a leg from `VDD` with its gate at half the supply was so weak on SKY130 at the slow, hot corner that a few nanoamperes of copy in a half-started state turned the start-up off, and the current stayed below 1 nA after the 1 ms ramp (schematic, 2026-12-21). Its gate is on `VSS` because on SG13G2 the gate leakage of a leg whose gate sat on the divider's tap raised the tap by 2.2 % at ff and 85 °C, and the current with it.

#### The bias and bias_spread benches

`benches/bias.sp.j2` runs the generator with the OTA's reference diode (two `nmos` units of 5 µm by 4 µm) on `IOTA` and half of `VDD` on `ICMP`. A replica of the bias resistor with `VREF` times the divider's fraction across it gives the hand value of the current at the bench's corner and temperature, since the fraction comes from the cell's own segment counts. `benches/bias_spread.sp.j2` runs the operating point alone, for the mismatch samples. Both integrate with Gear, because the trapezoidal rule rang in `i(viota)` through the output's drain capacitance.

| Figure | Meaning |
|---|---|
| `iota_ua`, `icmp_ua` | Output currents at the operating point |
| `hand_ua`, `iota_error_pct` | `VREF` times the fraction over the replica resistor, and `IOTA` against it |
| `idd_total_ua`, `idd_ua` | Current from `VDD` and `VREF` with the outputs loaded, and the same without the outputs' currents |
| `vcmi_error_mv`, `vcmo_error_mv` | `VCMI` from 0.3 V and `VCMO` from half of `VDD` |
| `startup_failures` | Ramps of `VDD` (1 µs and 1 ms) after which `IOTA` does not end within 1 % of its operating point |
| `startup_fast_ns`, `startup_slow_ns` | The last time after each ramp's end that `IOTA` is below 99 % of its operating point |
| `vcmi_recovery_ns`, `vcmo_recovery_ns` | The last time that `VCMI` or `VCMO` is more than 1 mV from its level, after switches of 1 kΩ connect the summing nodes (31.75 pF and 26.75 pF, 20 mV above `VCMI`) and the CDS nodes (5.5 pF each, 50 mV above `VCMO`). 95000 ns means not within the run |
| `wander_pct` | Peak-to-peak of `IOTA` from 50 µs to 100 µs of that run, against its operating point |
| `ripple_pct` | Amplitude of the 1 MHz sine in `IOTA` with 20 mV of 1 MHz on `VDD`, fitted over four periods |

The project's rows hold in both front-end configurations: `bias_startup` (no failure), `bias_current` (`iota_error_pct` within 3 %), `bias_steady` (`wander_pct` at most 1 %), `bias_vcmi` and `bias_vcmo` (within 5 mV on SKY130 and 20 mV on SG13G2, the headroom that the hand sizing of the drawn OTA left above its 50 mV floor, 55 mV and 70 mV), `bias_supply` (0.4 µA at typical) and `bias_current_mismatch` (three sigma of `iota_error_pct` over 40 samples at most 5 %).

#### Layout

`cells/bias_generator/layout.py` draws the bias generator on both kits from the primitives, in the way of the OTA's recipe. The resistor chains lie at the bottom of the substrate ring, side by side in one block that is routed in shared channels. The rings of `cells/bias_generator/guards.toml` are stacked above them in its order: an isolated NMOS ring, an n-well ring on `ta` for the amplifier pair, one on `tci` for the follower pair, one on `vmid` for `MHALFLO`, a PMOS ring on `VDD` for the units and stacks on the gate line `vbp` and one for the other PMOS on `VDD`. The devices of each ring follow the recipe's `ORDER` and are split into rows about as wide as the resistor block, between devices and stacks where that can be done. A tap strip on the ring's net runs between every two rows and is joined to the ring by metal 1, because a PMOS ring of two rows without it put p-diffusion more than 15 µm from its n-tap (Magic's LU.3 on SKY130). The amplifier pair is drawn by `pair.py` as A B B A with a dummy on `ta` at each end, and the recipe's `dummies()` gives these two to the KLayout LVS. The MOS capacitors are units in the rings like any other, and the MIM capacitor lies above the substrate ring. Nets that rows share run on metal 2 bus columns right of the substrate ring, and every port is labelled on metal 3.

A device that the template gains must be named in a ring of `guards.toml`. `ORDER` places it, and a device that `ORDER` leaves out follows the others by name.

#### Resistor chains

`tubcap/layout/resistor.py` draws a chain of equal straight segments from the kit's own generator, and each segment is a device of its own that matches one card of the schematic. The segments stand side by side and run up and down in turn, so that neighbours in the series are joined by metal 1 across their heads at alternate ends. The first part of a chain (`RDTOP` in the divider) takes the middle columns. Each later part is split into two halves, one on each side of the parts before it, so that its centroid lies on the first part's and the taps `vcr` and `vfr` hold their fractions of `VREF` under a linear gradient. The series jumps once in each later part, from the outer end of its first half to the inner end of its second, on a routed track. The chain's ends and the nodes between its parts get pins for the channel router. No dummy segments are drawn.

A part of odd count puts its larger half on the side where it starts, and the recipe prints each part's centroid in columns from the first part's. With the sizes of 2026-12-21 the parts of 5 segments have odd counts: on SKY130 `RDMID` and `RDBOT` lie 3.5 columns either side of the centroid of `RDTOP`, and on SG13G2 `RDBOT` lies 5 columns from it, while `RDMID` lies on it.

The generators' options and the spacings, with the rules that set them, are in the `[resistor]` tables of the kit files. On SG13G2, Magic writes `rppd` and `rhigh` without EXTBlock (111/0) and `rhigh` without nSD (7/0), and Magic's own GDS reader then finds no resistor. The recipe therefore copies the pSD that Magic writes over each chain onto those layers (`resistor.add_layers`). It fails when that pSD reaches more than `copy_margin` past the chain, which would mean that it had merged with a neighbour's pSD.

On SKY130 a resistor's body is drawn on poly, so the ring and shield check cuts the bodies, which the `resistor` layer of the kit file's `[gds]` table marks, out of the poly before it follows nets. Otherwise it would join the two ends of every chain. The KLayout LVS writes each resistor card as an `R` card with its two ends and its body (`rppd` and `rhigh` in the kit file's `[lvs] cards`), and the deck joins series segments in both netlists.

#### Results

The figures below come from `signoff run -v signoff/cap_afe_sky130.toml` and `signoff run -v signoff/cap_afe_sg13g2.toml` of 2026-12-21, on the extracted layout without mismatch, and from `python3 -m tubcap.checks --cell bias_generator` on both kits and `python3 -m tubcap.lvs --kit sg13g2 --cell bias_generator` on the same drawing. DRC, LVS, the ring check and the KLayout LVS passed, and every row of the bias generator holds at every corner.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| Area | 46,969 µm² | 47,497 µm² |
| Wiring capacitance | 3234 fF | 3086 fF |
| Devices matched by Netgen, with 7 ports | 118 | 124 |
| Of which resistor segments (bias resistor, divider) | 55 (15, 40) | 63 (13, 50) |
| Devices matched by the KLayout deck, after it joins series and parallel devices | no deck | 47 |
| Rings passed by the ring check | 8 of 8 | 8 of 8 |
| `IOTA` over 40 mismatch samples at typical, mean and three sigma from the hand value | +1.11 %, 3.57 % | -0.24 %, 2.64 % |

| SKY130 | `typical` | `slow_hot` | `fast_cold` | `fast_hot_resistors_low` | `slow_cold_low_supply` |
|---|---|---|---|---|---|
| Output current `IOTA`, µA | 0.1007 | 0.0883 | 0.1178 | 0.1102 | 0.0915 |
| Hand value, µA | 0.0995 | 0.0875 | 0.1161 | 0.1092 | 0.0930 |
| `IOTA` against the hand value, % | +1.17 | +0.92 | +1.47 | +0.95 | -1.59 |
| `ICMP`, µA | 0.0269 | 0.0243 | 0.0299 | 0.0300 | 0.0240 |
| Current from `VDD` and `VREF`, with the outputs' and without, µA | 0.386, 0.259 | 0.357, 0.244 | 0.426, 0.278 | 0.446, 0.306 | 0.332, 0.217 |
| `VCMI` from 0.3 V, `VCMO` from half of `VDD`, mV | +1.04, -0.19 | +0.63, -0.11 | +1.46, -0.37 | +0.49, -0.08 | +1.65, -1.35 |
| Start-up after the 1 µs and 1 ms ramps, µs | 50.3, 0.0 | 59.7, 0.0 | 37.5, 0.0 | 49.4, 0.0 | 47.7, 0.0 |
| Start-up failures | 0 | 0 | 0 | 0 | 0 |
| Ripple of `IOTA` with 20 mV of 1 MHz on `VDD`, % | 1.62 | 1.86 | 1.43 | 1.46 | 1.88 |
| Wander of `IOTA` over 50 µs, % | 0.004 | 0.005 | 0.002 | 0.003 | 0.004 |

| SG13G2 | `typical` | `slow_hot` | `fast_cold` | `fast_hot_resistors_low` |
|---|---|---|---|---|
| Output current `IOTA`, µA | 0.1007 | 0.0909 | 0.1124 | 0.1119 |
| Hand value, µA | 0.1008 | 0.0906 | 0.1130 | 0.1108 |
| `IOTA` against the hand value, % | -0.13 | +0.33 | -0.57 | +1.08 |
| `ICMP`, µA | 0.0252 | 0.0229 | 0.0281 | 0.0281 |
| Current from `VDD` and `VREF`, with the outputs' and without, µA | 0.394, 0.268 | 0.345, 0.231 | 0.466, 0.325 | 0.459, 0.319 |
| `VCMI` from 0.3 V, `VCMO` from half of `VDD`, mV | -0.61, +0.15 | -0.77, +2.37 | -0.49, -4.74 | -1.41, -10.22 |
| Start-up after the 1 µs and 1 ms ramps, µs | 60.0, 0.0 | 72.1, 0.0 | 48.7, 0.0 | 59.1, 0.0 |
| Start-up failures | 0 | 0 | 0 | 0 |
| Ripple of `IOTA` with 20 mV of 1 MHz on `VDD`, % | 1.00 | 1.11 | 0.90 | 0.88 |
| Wander of `IOTA` over 50 µs, % | 0.021 | 0.021 | 0.021 | 0.024 |

The current follows its hand value within 1.6 % at every corner, so it spreads with the resistor's corner and little else: 0.088 µA to 0.118 µA on SKY130 and 0.091 µA to 0.112 µA on SG13G2. The start-up after the 1 µs ramp takes 38 µs to 72 µs, most of it the master line's settling with its decoupling, and after the 1 ms ramp the current is there when the ramp ends. The ripple of the reference current is 1.4 % to 1.9 % on SKY130 and about 1 % on SG13G2 after extraction, against 0.2 % to 0.6 % on the schematic, and no row holds it yet. `VCMI` and `VCMO` don't come back within 1 mV in the 95 µs of the recovery run at any corner, which `signoff/pending` lists.

The current over temperature, for the choice and for `res_xhigh_po` alone, was run once outside the configurations with the `bias_spread` bench on the schematic at each process and resistor corner (2026-12-21, at 1.8 V and 1.2 V). At tt with typical resistors SKY130 gives 0.1050 µA, 0.1032 µA and 0.1007 µA at -40 °C, 27 °C and 85 °C, and SG13G2 0.1010 µA, 0.1003 µA and 0.0999 µA. At the other process and resistor corners the current stays within 2.2 % of its hand value at each temperature, so it moves with the resistor's corner and keeps the slope. `res_xhigh_po` in place of `res_high_po` would give, by its body card, 0.849 and 1.155 times the current at 27 °C at -40 °C and 85 °C.

### Crossings

The locked corners put slow devices with the low supply and heat, and fast devices with the high supply and cold. `make crossings` runs the comparator bench once at typical and at each crossing of the specification's ranges that those corners leave out: slow devices at -40 °C with the passives high and fast devices at 85 °C with the passives low, both at the low supply (the design review's crossings for settling and for current), fast devices at 85 °C with the passives low at the high supply (where the supply current is at its worst), and the locked slow and fast corners with the passives of the other side. The fast, hot crossing is also the project's corner `fast_hot_resistors_low` in both front-end configurations, so CI runs it too. The target uses `signoff sim` on `signoff/crossings_sky130.toml` and `signoff/crossings_sg13g2.toml`, which hold those corners and the project's two comparator rows, on the extracted comparator. The extracted comparator holds no kit passive, so the passives don't change its figures. The target runs outside CI, fails on a missed row or on a figure that was not printed, and writes the table below. It also runs the `ota` and `bias` benches at the same corners and prints their figures to `build/crossings/KIT_ota.txt` and `build/crossings/KIT_bias.txt`, which the table does not hold yet. The slow, cold crossing at the low supply is also a corner of the SKY130 front-end configuration, where the OTA's common-mode phase margin and settling miss their rows (see folded_cascode_ota). In the target's run of 2026-12-21 the comparator missed its row for the offset without mismatch on SG13G2 at `fast_hot_high_supply` (the table below). The `ota` and `bias` figures at the crossings, which no row of the crossings configurations judges, missed the project's rows of the front-end configurations in these places: the SG13G2 OTA's common-mode phase margin (40.4 and 58.8 degrees), the SKY130 OTA's common mode after release (10.6 mV), the SKY130 bias current (3.1 % at `fast_hot_high_supply`) and the SG13G2 `VCMO` (22.6 mV at `fast_hot_high_supply`). The `ota` bench's runs at the crossings of 2026-12-22 (`signoff sim` of the target's `ota` step alone, after the step and the gate lines were read as described under folded_cascode_ota) add the SG13G2 step's settling and hold-edge error at four crossings and on the bias generator's references at a fifth, the SKY130 step's on the bias generator's references at `fast_cold_passives_slow` and `fast_hot_high_supply`, and the gate lines at every crossing. Each is a row of `signoff/pending`.

<!-- crossings table: written by python3 -m tubcap.crossings in make crossings; edit the generator, not the table -->
From `make crossings` of 2026-12-21: `signoff sim` of the `comparator` bench on the extracted comparator, one run a corner without mismatch.

| Kit | Corner | Devices, supply, temperature, passives | Offset without mismatch | Kickback | `hold_errors` | Rows missed |
|---|---|---|---|---|---|---|
| SKY130 | `typical` | tt, 1.8 V, 27 °C, typical | -0.45 mV | 19.8 mV | 0 | none |
| SKY130 | `slow_cold_low_supply` | ss, 1.62 V, -40 °C, res high, cap high | 0.25 mV | 12.6 mV | 0 | none |
| SKY130 | `fast_hot_low_supply` | ff, 1.62 V, 85 °C, res low, cap low | -0.69 mV | 17.2 mV | 0 | none |
| SKY130 | `fast_hot_high_supply` | ff, 1.98 V, 85 °C, res low, cap low | -0.16 mV | 25.6 mV | 0 | none |
| SKY130 | `slow_hot_passives_fast` | ss, 1.62 V, 85 °C, res low, cap low | -0.34 mV | 15.2 mV | 0 | none |
| SKY130 | `fast_cold_passives_slow` | ff, 1.98 V, -40 °C, res high, cap high | -0.42 mV | 24.4 mV | 0 | none |
| SG13G2 | `typical` | tt, 1.2 V, 27 °C, typical | -0.48 mV | 27.1 mV | 0 | none |
| SG13G2 | `slow_cold_low_supply` | ss, 1.08 V, -40 °C, res wcs, cap wcs, hbt wcs | -0.13 mV | 17.1 mV | 0 | none |
| SG13G2 | `fast_hot_low_supply` | ff, 1.08 V, 85 °C, res bcs, cap bcs, hbt bcs | -0.81 mV | 28.1 mV | 0 | none |
| SG13G2 | `fast_hot_high_supply` | ff, 1.32 V, 85 °C, res bcs, cap bcs, hbt bcs | -1.48 mV | 37.9 mV | 0 | comparator_offset_systematic |
| SG13G2 | `slow_hot_passives_fast` | ss, 1.08 V, 85 °C, res bcs, cap bcs, hbt bcs | -0.45 mV | 20.6 mV | 0 | none |
| SG13G2 | `fast_cold_passives_slow` | ff, 1.32 V, -40 °C, res wcs, cap wcs, hbt wcs | -0.45 mV | 34.7 mV | 0 | none |
<!-- end of crossings table -->

## Outputs

Everything that the build and the sign-off write goes under `build/`, and the Python environment that `make` fills goes in `.venv/`. None of it is committed.

| Path | Contents |
|---|---|
| `build/KIT/CELL/CELL.gds` | Layout written by Magic in batch |
| `build/sg13g2/CELL/klayout_lvs/` | The netlist in the SG13G2 deck's cards, and the kit's LVS run and report |
| `build/crossings/KIT.txt`, `KIT_ota.txt`, `KIT_bias.txt` | What `signoff sim` printed for the comparator, the OTA and the bias generator in the last `make crossings` |
| `build/KIT/` | Rendered cell netlists and benches |
| `build/signoff/NAME/` | The last sign-off run of a configuration: `report.json` and each tool's script, command line and log |
| `build/sizing/tables/KIT/` | The gm/ID tables, one CSV a device, process corner and temperature |
| `build/sizing/passives/` | The measured passives, `KIT.json`, and the runs behind them |

Each sign-off run also leaves its table of rows and values in `build/signoff/NAME/spec/` (`table.md` and `values.csv`).

## Repository

| Path | Contents |
|---|---|
| `tubcap/` | The library: kit descriptions, hand sizing, the independent model, netlist rendering, layout primitives, the ring and shield check, KLayout LVS with the kit's deck, the crossings table, bench runs and the build |
| `cells/` | One folder per cell with its template, layout recipe, guard declaration and per-kit sizes |
| `benches/` | Bench templates and their measurement scripts, with the sizing's sweeps in `benches/sizing/`, the model's comparisons in `benches/model/` and the MIM array's group measurement in `benches/array/` |
| `signoff/` | Sign-off configurations of the front end (`cap_afe_KIT.toml`) and of the primitive cells (`primitives_KIT.toml`), the comparator's crossings (`crossings_KIT.toml`, for `make crossings`), the locked limits and `pending` |
| `tests/` | pytest, with `cases/` for the project's own inputs, `fixtures/` for files taken from elsewhere and `faults/` for planted-fault patches |
| `doc/` | The design review table (`design_review.rst`) and the hand-sizing page (`sizing.rst`, generated) |
| `Makefile` | `make`, `make test` and the developers' targets |
| `.ci/run` | The CI script, which installs the system packages that it uses and runs `make test` |

## Open items

`signoff/pending` lists what is not met yet, one row a line: a key, then a plain reason of three words or more. Lines that start with `#` are comments. Keys that start with a configuration's name (`cap_afe_sky130`, `cap_afe_sg13g2`) are taken from the locked list and may be narrowed or dropped, never widened. The locked list names no primitives configuration, so those must pass whole. Keys that start with `tubcap:` are the project's own, such as the parts of the statement of work that are not built yet. A failure that is covered by a row turns SIGNOFF FAIL into SIGNOFF OPEN. Note that `signoff` refuses a row under which nothing fails, so you must remove a row as soon as its item is met.

## Locked files

The specification's limits (`signoff/cap_afe_sky130.limits.toml`, `signoff/cap_afe_sg13g2.limits.toml`) are locked. They must not be edited in this repository, and the sign-off's `lock` check compares them with the shared originals. If you are a developer, `make lock` copies the locked files from the shared folder beside your clone, leaving `signoff/pending` alone. CI uses the committed copies and does not run it.
