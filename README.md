# meksc

meksc generates on-chip switched-capacitor step-up converters for harvesting sensor nodes. One set of Hdl21 generators and klayout.db drawings gives the schematic netlist and the layout of each cell from the same parameters. The first block is the two-stage tree pump `meksc_tree_pump`, which raises the 0.6 V of a micro-scale PV cell towards 1.8 V at a 5 MHz clock.

## 1 Setting up

Two commands set up and check the project from a clean clone.

| Command     | What it does |
|-------------|--------------|
| `make`      | Checks the tools and kits, creates the venv `.venv` if it is missing (hdl21 7.0.0, sky130-hdl21, ihp-hdl21 and klayout from PyPI), and builds every layout and netlist from source into `build/KIT/gds` and `build/KIT/spice`. |
| `make test` | Runs the project's own checks and the pytest suite, then `signoff run` on `signoff/tree_pump_sky130_ci.toml` and then on `signoff/tree_pump_sg13g2_ci.toml` on what was just built, and fails when either sign-off fails. |

`make` stops with an error that names a missing tool, or a kit that is not under `PDK_ROOT`. The cells of a kit are built in a staging folder and replace the old files only when all of them are whole. When one cell fails, the old files of every cell in that build are removed, so that no stale cell looks finished. `make build KITS=sg13g2` builds one kit alone.

The converter `meksc_tree_pump` is laid out whole from the netlist of its own schematic generator. Each flying capacitor has 14 main units and a 4-bit trim bank of 2, 4, 8 and 16 units, so the four capacitors hold 176 units at code 15 and 56 at code 0. The switches are sized at the slow crossing of Section 6, where the flying capacitance is least and the switches slowest. Every PMOS of the phase generator and the level shifters is 0.25 um long, because a minimum-length PMOS leaks about 160 nA/um at ff and 125 C, and the delay chain gives about 3 ns of non-overlap at tt on the schematic. The reservoir `meksc_reservoir` is a cell of its own. A parameter set that cannot be drawn, such as a trim bank larger than the array or a switch under the kit's least width, stops the build with an error that names the parameter, and no GDS is left.

Until the bottom-plate clamp exists, the SKY130 converter is rated to VIN = 0.65 V. Above it, devices pass the 1.95 V rating both unloaded and under load (VIN = 0.72 V at code 15 and 20 uA fails). VDD must be 1.8 V. At 1.89 V, 5 percent high, devices of the phase generator pass the 1.95 V rating.

The converter is drawn as two branch tiles with the phase generator and the TRIM level shifters in a middle row between them. Branch B stands above the middle row and branch A below it, mirrored, so that both switch rows face the middle. Each tile holds its C1 and C2 side by side as arrays of four rows of 11 units under one ring of narrow dummy units on VSS, with the li shield below. Each capacitor fills its columns from its outer edge, trim groups first and the main group toward the middle of the tile, so that every group has a unit on the row next to the switches and reaches its switch by a straight met2 landing. The branch's switches, bulk switches, bottom-plate drivers, plate loads and trim switches stand in guard-ringed groups along that row, with a met3 channel of their own between them and the array. Only the phases, EN and ENB and the supplies cross from the middle row to the tiles, each on a met2 column of its own, and no net of one branch enters the other tile. In every channel the static nets (TRIM, EN, ENB and the shifters' nodes) run between the VSS and VDD tracks, and each delay-stage node has a VSS shield track against any other net beside it. `make picture` draws the floorplan from the built GDS into build/sky130/meksc_tree_pump.png with KLayout (`meksc.layout.picture`).

`make check-rings` runs the ring rule check of `meksc.checks.rings` on the built MiM arrays and guard ring of both kits and on the SKY130 converter, with each kit's layers from its adapter. It fails when a MiM array lacks a complete dummy ring on VSS or a device group lacks a closed guard ring tied to its net.

`make check-trim` extracts the converter with `signoff extract` and runs the trim weight check of `meksc.checks.trim_weight` on the extracted netlist, where a parasitic resistor joins the pieces of a net. It follows each TRIM bit from its port through the level shifter to the switches it gates, counts the unit MiMs on every plate that those switches connect, and fails unless bit k switches lsb_units x 2^k units on each plate, with lsb_units = 2 from the generator's trim bank. A netlist named on the command line, as in `make check-trim TRIM_NETLIST=path`, is checked as it stands without an extraction. `make test` runs these checks and the two of Section 2 before pytest.

The device voltage check `meksc.checks.voltage` holds every terminal pair of every MOS device of a bench run to its kit's rating, 1.95 V for the SKY130 01v8 devices. It reads the node voltages that the run wrote and prints vdevice_max, which the rows device_voltage and device_voltage_startup of the configuration hold to the rating. It fails when anything cannot be read. signoff runs it after each run of the startup bench, and the trim bench runs it on its unloaded point.

## 2 Kits

Both kits are built from the same generator calls. `meksc.primitives.params.cells(kit)` gives each primitive's parameters from one call, and the kit adapter (`meksc.kits.sky130`, `meksc.kits.sg13g2`) supplies every value that differs, as the table below lists. No file outside the adapters names a kit's layer or device, which tests/test_kit_names.py holds.

| Value                     | SKY130                                  | SG13G2                                        |
|---------------------------|-----------------------------------------|-----------------------------------------------|
| Process under PDK_ROOT    | sky130A                                 | ihp-sg13g2                                    |
| Devices, low class        | nfet_01v8, pfet_01v8                    | sg13_lv_nmos, sg13_lv_pmos                    |
| Devices, high class       | nfet_01v8, pfet_01v8                    | sg13_hv_nmos, sg13_hv_pmos                    |
| MiM capacitor             | cap_mim_m3_1                            | cap_cmim                                      |
| Device ratings            | 1.95 V                                  | 1.32 V low class, 3.6 V high class            |
| Logic supply              | 1.8 V                                   | 1.2 V                                         |
| Unit side, pitch, dummy   | 18.1, 18.94, 3.0 um                     | 21.0, 22.8, 2.4 um                            |
| Shield under the arrays   | li                                      | Metal1                                        |
| Sizes in the netlist      | um                                      | metres                                        |
| Device drawings           | the project's own                       | the kit's SG13_dev PCells                     |

The devices come from the Hdl21 PDK package of each kit (sky130-hdl21, ihp-hdl21) through its own device modules. When a package does not import, the adapter falls back to its own SPICE wrappers, and the build report says which path was taken. ihp-hdl21 writes the number it is given, while the SG13G2 models read metres, so the SG13G2 adapter passes metres. tests/test_device_sizes.py reads every device size back from the netlists of both kits and compares it with the size the generator meant.

The SG13G2 cells are drawn with the kit's SG13_dev PCells (nmos, pmos, nmosHV, pmosHV, cmim, ptap1, ntap1), which `meksc.layout.pcell` loads into klayout.db from the kit's Python library under `PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python`, with the kit's pycell4klayout-api and pypreprocessor packages put on the path. The pya module comes from the klayout wheel of the venv. Each process loads the library with a temporary folder of its own, because the library writes its preprocessed modules under fixed names there. When the library cannot load, the build stops with an error that names the missing folder or package, and no GDS is left.

The SG13G2 converter `meksc_tree_pump` is built from the same generator call as SKY130's, as a schematic only, with `converter_params(kit)` in `meksc.blocks.tree_pump` giving its sizes. Its stage, trim and tie switches are of the high class, and its bottom-plate drivers and logic of the low class. The PMOS switches need gates at 2 VDD to turn off, so a cross-coupled doubler `meksc_drive_rail` makes VHI = 2.4 V from VDD, and each branch lifts its two phases to VHI and drives its own switch gates. The SG13G2 converter note (doc/sg13g2_converter.md) gives its design, sizing and figures, and its layout rows stand on the pending list.

The SG13G2 cells are listed below with their areas from `signoff run signoff/tree_pump_sg13g2_ci.toml` at commit 31079fa.

| Cell              | Contents                                                                   | Area (um2) |
|-------------------|----------------------------------------------------------------------------|-----------:|
| meksc_switch      | sg13_lv_nmos 2 x 2 um and sg13_lv_pmos 4 x 2 um, L 0.13 um, taps           | 69.1       |
| meksc_switch_hv   | the same in sg13_hv_nmos and sg13_hv_pmos, L 0.45 um                      | 82.8       |
| meksc_guard_ring  | meksc_switch in a p+ ring on VSS inside an n-well ring on VDD              | 265.2      |
| meksc_mim_6x6     | 36 units of 21 um at 22.8 um, 28 dummies of 2.4 um, Metal1 shield          | 22,082     |
| meksc_mim_12x12   | 144 units, 52 dummies                                                      | 81,453     |
| meksc_reservoir   | 91 sg13_hv_nmos of 20 x 10 um under 36 units of 21 um                      | 22,323     |

The specification also names the kit's own KLayout LVS deck on SG13G2, which signoff does not run. `make check-kit-lvs` runs the kit's run_lvs.py on every SG13G2 cell's GDS against its netlist with `meksc.checks.kit_lvs`, one run folder a cell under build/kit_lvs/, and fails unless the kit's report matches every circuit, net, device and pin.

`make check-reservoir` extracts the reservoir of each kit with `signoff extract`, copies the netlist to build/KIT/extracted/, and runs `meksc.checks.reservoir` on it. The check holds the capacitance of an AC run at tt, with VOUT at 1.5 V, within 10 percent of the hand figure from the model's oxide capacitance under every gate and the plates of every MiM unit.

## 3 Tools

The project needs the tools below on `PATH`, and the process kits under `PDK_ROOT` (default `/opt/pdk`).

| Tool      | Used for |
|-----------|----------|
| python3   | 3.11, for the venv |
| magic     | extraction, Magic's DRC rules |
| netgen    | LVS |
| klayout   | the kits' DRC decks, and the SG13G2 kit's LVS deck |
| ngspice   | benches |
| signoff   | the project's sign-off |
| patch     | applying the fault patches in a copy |

## 4 Sign-off

Sign-off is the command `signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, with its reason. The limits are the specification's, in `signoff/*.limits.toml`, which are copies of the locked tables and must not be edited.

## 5 Benches

The benches run on the extracted netlists of the converter `meksc_tree_pump` and of the reservoir `meksc_reservoir` on VOUT, at each corner of the table, with ngspice's KLU solver. VIN comes from the corner's supply and VDD is 1.8 V. The phases and startup benches are plain ngspice decks. The load and trim benches are `command` benches that step one transient of the deck benches/converter.sp through their settled points. The benches of the converter are listed below.

| Bench   | Source                                 | Conditions                                            | Prints                          |
|---------|----------------------------------------|-------------------------------------------------------|---------------------------------|
| load    | `meksc.load` on benches/converter.sp    | code 15, 10 uA then 30 uA in one transient            | vout_10u, vout_30u, rout_kohm   |
| phases  | benches/phases.sp                      | code 8, 20 uA, the sixth cycle from VOUT at 1.57 V    | gap_ns                          |
| startup | benches/startup.sp                     | all nodes at 0 V, code 0, no load, 20 us              | vout_end, t90_us                |
| trim    | `meksc.calibrate` on benches/converter.sp | calibration search at 20 uA, then no load at the code | code, vout_nl, vout_20u, eta_20u_pct, ripple_mv, rout_trim_kohm |

`meksc.settle` runs ngspice once in pipe mode on a deck made of the run's header, the cells and benches/converter.sp, and steps its transient from point to point. Each point changes the code and the load, runs two cycles, then closes 1 Ohm presets on VOUT and the four flying nodes X1 and X2 of both branches for 20 ns. The preset levels come from the points already settled in the same run. The mean output is the hand output resistance of `meksc.blocks.sizing` scaled to the nearest settled point, and each flying node follows the output along a line through the two nearest settled points, or along the ideal slope while there is only one. The first point of a run, which has no settled point, starts from the ideal levels of the pump.

A point is taken on the mean VOUT of blocks of five cycles. The last two differences between successive means must both lie under 0.1 mV, or else fall with one sign, the last under 0.5 mV, and leave less than 0.5 mV still to come when read as a decaying exponential. At least three blocks are needed, because one difference can pass through zero where a fast decay meets a slow drift. A point that is not taken within sixteen blocks fails, and so does a point whose last three differences close at one steady ratio too slowly to meet the rule by the sixteenth block, as soon as that shows. The load command then prints the message and no output resistance, so its row fails. The trim command exits with an error.

The trim command `python -m meksc.calibrate benches/converter.sp` runs once for each corner and Monte Carlo sample and searches TRIM[3:0] for 1.50 V at 20 uA. It keeps the highest code measured at or under 1.50 V and the lowest over it, and measures the code that the scaled hand model names between the two until they are neighbours. It ends on whichever of the two lies nearer, and prints a `note:` line when the target lies outside the trim range. At the slow and fast corners the same run then settles code 15 or code 0. The unloaded point at the calibrated code runs apart, with the trapezoidal rule damped for the device voltage check, since damping moves IIN by 1.7 percent. The command prints search_points, the loaded points of the search, and simulated_us, the simulated time of all its points, and one `point:` line for each point. `signoff sim signoff/tree_pump_sky130_ci.toml BENCH --corner tt --schematic` runs one bench while designing.

`make study-settling` compares the search with a walk over all sixteen codes on the same extracted netlist at tt, and runs every point of the trim bench on for 40 us to show how far its figure would still move. tests/cases/study_walk_tt.txt and tests/cases/study_long_tt.txt hold the output of one such run, and tests/test_settling_study.py holds them to one trim step and 1 mV.

On SG13G2 every bench is a command, and runs on the converter's schematic until its layout exists. The kit's MiM model carries no capacitance from a bottom plate to the shield under it, so `make build` writes build/sg13g2/prelayout.sp with a capacitor from each flying bottom plate to ground, 7.642 fF for each unit on it from `meksc.studies.shield`, and the SG13G2 configurations include it. The shield line is then part of IIN, and the extraction will give it once the layout exists. The kit's bench options, which `make build` writes to build/sg13g2/supplies.sp with the logic supply, set Gear's rule with a truncation error limit of 1, since the trapezoidal rule stopped on steps too small at the phase generator's clock nodes. A run that still stops so runs again from the start with a slightly tighter reltol, and then with the backward Euler rule, in a folder retryN of its own, and the bench prints a `note:` line for each retry. `meksc.startup` runs benches/startup.sp that way and then the device voltage check.

The decks under benches/hand/ are not sign-off benches. The tests in tests/test_hand_figures.py run them in ngspice to compare bench figures with hand calculations.

## 6 Passives crossings

The CI corner ss_cold pairs slow transistors with high capacitance, and ff_hot fast transistors with low capacitance. The specification's ranges also allow the two crossings below, which `signoff/tree_pump_sky130_crossings.toml` adds as corners of a study outside CI.

| Corner      | Process | Temperature | res, cap | Why it is kept |
|-------------|---------|------------:|----------|----------------|
| ss_cold_low | ss      | -40 C       | low      | least flying capacitance on the slowest switches, the sizing corner |
| ff_hot_high | ff      | 125 C       | high     | most flying capacitance on the fastest switches, the lowest code |

On SG13G2, `signoff/tree_pump_sg13g2_crossings.toml` holds the four crossings of the sizing: ss_cold_bcs and ss_hot_bcs (slow transistors, low capacitance, at -40 C and 125 C) and ff_cold_wcs and ff_hot_wcs (fast transistors, high capacitance). `make study-crossings-sg13g2` runs the load and trim benches there on the schematic and writes build/study/sg13g2_crossings.txt.

`make study-crossings` runs the load and trim benches at these two corners and the three CI corners, first on the schematic and then on the extracted netlists, and writes build/study/crossings_schematic.txt and build/study/crossings_extracted.txt. `JOBS=N` sets the cores. signoff sim exits 1 when a row misses, so the target fails only where a corner printed no output resistance or calibrated code, which `make check-study-crossings` checks in the two files. doc/design_review.rst, Section 3, keeps the figures with their run.

## 7 Power studies

Three studies of `meksc.studies` look at where the converter's power goes. They run outside CI. doc/power.rst keeps their figures for the strip layout and doc/tiles.rst for the branch tiles, each with its runs.

| Command | Study |
|---------|-------|
| `make study-power` | The static VDD current at ff_hot with the clock held at either level (`meksc.studies.leakage`), the VDD current of every block with the clock running at tt (`--running`), and the non-overlap gap of the phases bench at the three CI corners with three mismatch samples each (`meksc.studies.gap`), all on the schematic. |
| `make study-power-sg13g2` | The same three studies on the SG13G2 schematic, where the static current of VHI is what its loads draw with VHI held at its running level. |
| `make study-wiring` | One trim point of the extracted converter at tt, 20 uA and a fixed code (`WIRING_CODE`, 4 by default) for each class of wiring capacitance removed (`meksc.studies.wiring`), with IIN, IDD and the efficiency. `make check-study-wiring` fails when a class printed no efficiency. |

The leakage study flattens the schematic netlist and feeds every VDD pin of every MOS device through its own 0 V source, so that each block's share comes from the same operating point. It fails when the sources do not add up to the supply within 1 percent. The wiring study finds its classes from the generator's own nets: bottom plates are the nets under the main MiM units, trim plates the nets under the bank units, and logic nets every net of the phase generator and the level shifters but the supplies. Each study writes its runs under build/study/ and starts ngspice with signoff's settings.

## 8 Layout of the repository

The repository holds the sources below.

| Path            | Contents |
|-----------------|----------|
| meksc/          | the library: kits, primitives, blocks, layout, checks, studies, build |
| benches/        | ngspice decks |
| signoff/        | sign-off configurations, locked limits, pending list |
| tests/          | pytest, with tests/cases/ and tests/fixtures/ |
| tests/faults/   | the fault patches |
| doc/            | design review table, power studies, branch tiles, run times, the SG13G2 converter note with its generated sizing and area sheets |
| benches/hand/   | decks behind the hand calculations of the tests |
| benches/studies/ | study decks of the plan review, not signed off |
