# meksc run times

## 1 Runs

The figures below come from two timing runs on 2026-12-22, each on a fresh clone of commit 8cafe37 with an empty HOME and PDK_ROOT=/opt/pdk. The run named "two cores" held every step to `taskset -c 0,1`. The run named "eight cores" held every step to `taskset -c 0-7`, which is the whole of this machine. The steps are those of `make` and `make test`, run one after another in the order below. Times are wall-clock seconds of each command, rounded to 0.1 s. The clones sat beside the project, not in it, so the lock check of sign-off had no locked table to compare and was not applicable. In a sign-off run in the project folder on the same day, the lock check printed 0 s.

## 2 Steps of make and make test

The table gives the time of each step of the two commands.

| Step            | Command                                               | Two cores (s) | Eight cores (s) |
|-----------------|-------------------------------------------------------|--------------:|----------------:|
| tools           | `make tools`                                          |           0.0 |             0.0 |
| venv            | `make venv`, first install from PyPI with no cache    |          21.0 |            22.1 |
| build           | `make build`, four SKY130 cells, netlist and GDS      |           1.4 |             1.4 |
| pytest          | `.venv/bin/python -m pytest -q`, 149 tests            |          15.1 |            16.2 |
| sign-off        | `signoff run signoff/tree_pump_sky130_ci.toml`        |          23.7 |            22.9 |
| total           |                                                       |          61.2 |            62.6 |

The venv step depends on the registry's speed more than on the cores. Pytest runs in one process, and its time did not grow on two cores.

## 3 Sign-off checks

The sign-off run prints the time of each check. The table lists them for both runs.

| Check   | Items                                   | Two cores (s) | Eight cores (s) |
|---------|-----------------------------------------|--------------:|----------------:|
| drc     | 4 cells, KLayout deck and Magic rules   |             6 |               5 |
| lvs     | 4 cells, Magic and Netgen               |             3 |               1 |
| pex     | 4 cells                                 |             3 |               1 |
| faults  | 3 faults, each a patched copy rebuilt   |            17 |              17 |
| spec    | no bench exists yet                     |             0 |               0 |

The three faults take most of the run, because each one rebuilds the cells in a copy of the project before its check.

## 4 Extraction of the MiM arrays

Each array was extracted three times with `signoff extract signoff/tree_pump_sky130_ci.toml CELL --out build/x`, in the same two runs, after the steps above. The table gives the three times of each.

| Cell             | Units and dummies | Two cores (s)   | Eight cores (s) |
|------------------|-------------------|-----------------|-----------------|
| meksc_mim_6x6    | 36 and 28         | 0.9, 0.9, 0.9   | 0.9, 0.9, 0.9   |
| meksc_mim_12x12  | 144 and 52        | 1.1, 1.1, 1.0   | 1.0, 1.2, 1.1   |

Extraction of the arrays is cheap. The CI budget of the plan goes to the converter benches, which do not exist yet.

## 5 Converter benches on the schematic

The converter's benches were timed in `taskset -c 2-7 signoff run signoff/tree_pump_sky130_ci.toml -v -j 6` in the project folder on 2026-12-22, at commit 50d8710. Each ngspice run used one thread, and at most six ran at once on the six cores, so each run had a core of its own. A run's time is taken from the times of its deck and its log in the run folder. The simulated time counts the blocks of 2 us that the bench printed, the 100 ns preset of the load bench and the cycle of the gap.

The table gives the time of each bench at each CI corner.

| Bench   | Corner      | Simulated (us) | Wall (s) | s per simulated us |
|---------|-------------|---------------:|---------:|-------------------:|
| load    | tt          |           16.1 |     40.5 |                2.5 |
| load    | ss_cold     |           18.1 |     42.1 |                2.3 |
| load    | ff_hot      |           18.1 |     35.8 |                2.0 |
| phases  | tt          |           10.2 |     25.6 |                2.5 |
| phases  | ss_cold     |            8.2 |     20.3 |                2.5 |
| phases  | ff_hot      |           10.2 |     24.4 |                2.4 |
| phases  | tt sample 1 |           10.2 |     25.6 |                2.5 |
| phases  | tt sample 2 |            8.2 |     20.9 |                2.5 |
| phases  | tt sample 3 |           10.2 |     26.0 |                2.5 |
| startup | tt          |           50.0 |     40.5 |               0.81 |
| startup | ss_cold     |           50.0 |     42.9 |               0.86 |
| startup | ff_hot      |           50.0 |     38.2 |               0.76 |

The startup bench runs at ngspice's default tolerances with a 5 ns step, so its rate is the cost of the converter schematic itself, 0.76 to 0.86 s of one core per simulated microsecond. The load bench sets reltol to 1e-4 and the phases bench sets trtol to 1, which costs about three times as much. At the default reltol, rout_kohm at ss_cold moved between 9.9 and 10.6 kOhm with the time step, and at 1e-4 it read 9.92 kOhm at steps of 0.5, 2 and 5 ns.

## 6 CI of commit 50d8710 on two cores

`git clone . /tmp/ci1 && cd /tmp/ci1 && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` took 533 s and ended in SIGNOFF OPEN with exit 0, on 2026-12-22. Another sign-off ran at the same time on the other six cores of the machine. The table lists the times that the run printed.

| Step                          | Time (s) |
|-------------------------------|---------:|
| pytest, 250 tests             |       79 |
| sign-off drc                  |       35 |
| sign-off lvs                  |        8 |
| sign-off pex                  |        8 |
| sign-off spec, 12 bench runs  |      199 |
| sign-off faults, 6 faults     |      228 |
| whole of .ci/run              |      533 |

The faults check runs the whole spec once on a clean copy with one core, then each fault's row on its patched copy. The pytest time includes one run each of the load and phases benches at tt for the hand comparisons.

## 7 Trim bench and device voltage check

The trim bench and the new startup run were timed in `taskset -c 2-7 signoff run signoff/tree_pump_sky130_ci.toml -v -j 6` in the project folder on 2026-12-22, at commit 21fcb21, with one core for each run. The trim bench runs ngspice once for each point, with default tolerances and a 5 ns step. The simulated time counts the blocks of 2 us that each point printed, the 1 us preset hold included. The wall time of a corner is that of the command, which adds the search and the device voltage check to the ngspice runs.

The table gives the trim bench at each CI corner and Monte Carlo sample.

| Corner      | Points | Simulated (us) | ngspice (s) | Command (s) | s per simulated us |
|-------------|-------:|---------------:|------------:|------------:|-------------------:|
| tt          |      6 |             26 |          33 |          35 |               1.27 |
| ss_cold     |      7 |             40 |          48 |          50 |               1.20 |
| ff_hot      |      6 |             38 |          42 |          51 |               1.11 |
| tt sample 1 |      6 |             26 |          36 |          37 |               1.38 |
| tt sample 2 |      6 |             26 |          37 |          39 |               1.42 |
| tt sample 3 |      6 |             26 |          33 |          34 |               1.27 |

A point costs about 1.5 to 2 s of ngspice more than its simulated time at the startup bench's rate, for reading the kit's models and finding the operating point. Each point starts from a VOUT predicted from the hand output resistance and holds it for 1 us, and most points settled in two or three blocks.

The startup bench now writes every node voltage and runs with xmu = 0.4. Its ngspice run took 45, 46 and 40 s at tt, ss_cold and ff_hot, against 40.5 to 42.9 s at commit 50d8710, and the device voltage check after it took 2 s at each corner. The raw file of a startup run is about 150 MB, and the check deletes it after a pass.

## 8 CI of commit 9142247 on two cores

`git clone . /tmp/ci-check && cd /tmp/ci-check && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` took 995 s and ended in SIGNOFF OPEN with exit 0, on 2026-12-22. A sign-off ran at the same time on the other six cores of the machine. The table lists the times that the run printed.

| Step                                      | Time (s) |
|-------------------------------------------|---------:|
| pytest, 370 tests and 2 listed misses     |      134 |
| sign-off drc                              |       58 |
| sign-off lvs                              |       50 |
| sign-off pex                              |       50 |
| sign-off spec, 18 bench runs              |      396 |
| sign-off faults, 9 faults                 |      427 |
| whole of .ci/run                          |      995 |

Against commit 50d8710, the spec check grew by the six trim runs and the faults check by the trim rows of the clean copy and the three new fault entries. The run stays within a third of the 60 minutes of the plan.

## 9 Converter on its extracted netlist

The converter and the reservoir have layouts from commit ade7da0 on. signoff extracts both with parasitics = "rc", and every bench runs on the extracted netlists. The figures below come from `taskset -c 2-7 signoff run signoff/tree_pump_sky130_ci.toml -v -j 6` in the project folder on 2026-12-22, at commit 53300d9, with one ngspice thread for each run and six runs at once.

The extraction of all six cells is the pex check, which took 12 s. The converter alone took 8.8 s in `taskset -c 0 signoff extract signoff/tree_pump_sky130_ci.toml meksc_tree_pump` at commit ade7da0. Its netlist then held 4,958 resistors, 6,930 capacitors and 1,708 resistor nodes. At commit 53300d9 the pex check reports 4,044 resistors and 8,733 fF of wiring on the converter.

The first benches on the extracted converter ran at ngspice's default sparse solver. A 4 us start-up run at tt took 175 s with it and 25.7 s with `.option klu`, with the factor time 17.1 s of the 24.6 s of analysis. The configuration sets `options = "klu"` for every run since. The table gives the wall time of each bench run at commit 53300d9 and its cost per simulated microsecond. The simulated time of the trim bench is the sum over its points, as each point printed it.

| Bench   | Corner      | Simulated (us) | Wall (s) | s per simulated us |
|---------|-------------|---------------:|---------:|-------------------:|
| startup | tt          |           50.0 |      270 |                5.4 |
| startup | ss_cold     |           50.0 |      297 |                5.9 |
| startup | ff_hot      |           50.0 |      258 |                5.2 |
| load    | tt          |           16.1 |      124 |                7.7 |
| load    | ss_cold     |           16.1 |      148 |                9.2 |
| load    | ff_hot      |           16.1 |      113 |                7.0 |
| phases  | tt          |            1.2 |       22 |               18   |
| trim    | tt          |           42.0 |      258 |                6.1 |

The phases run is short enough that reading the models and the operating point take most of it.

On the extracted netlist the benches of commit 9142247 would not fit the 60 minutes. At tt the load bench took 707 s, the phases bench 401 s and a trim corner about 600 s, each with six other runs on the machine. As plan 6.5 says, the benches were reworked before any fault entry was touched.
- The load bench runs at ngspice's default reltol. At tt it read 9.77 kOhm against 9.82 kOhm at reltol = 1e-4, in 222 s against 420 s.
- The phases bench reads the gap on the sixth cycle after VOUT starts at 1.57 V, instead of settling VOUT first. On the schematic at tt both forms read 4.37 ns.
- The trim search measures the middle code, guesses the code from the hand output resistance scaled to that point, and walks one code at a time from the guess (commit d98fe8c, after the run above, which still used the successive approximation). At tt on the schematic it took three points, where the successive approximation took four. The run above took four loaded points at tt.
No corner, sample or fault was dropped.

## 10 CI of commit ddf6d78 on two cores

`git clone . /tmp/ci-check && cd /tmp/ci-check && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` took 3,545 s and ended in SIGNOFF OPEN with exit 0, on 2026-12-22. In its first four minutes a build and 107 tests ran on another core. After that nothing else heavy ran on the machine. The table lists the times that the run printed.

| Step                                      | Time (s) |
|-------------------------------------------|---------:|
| pytest, 521 tests and 2 listed misses     |      214 |
| sign-off drc                              |       14 |
| sign-off lvs                              |       15 |
| sign-off pex                              |       23 |
| sign-off spec, 18 bench runs              |    1,856 |
| sign-off faults, 9 faults                 |    1,422 |
| whole of .ci/run                          |    3,545 |

The run ends 55 s inside the 60 minutes of the plan, so the next change to a bench or a fault must come with its own saving. In the spec check the startup bench took 271 to 371 s a corner, and a trim corner or sample took 267 to 477 s. Three fault entries still run their rows although those rows fail without the fault. They are flying_cap_halved and switches_minimum on the load bench, and flying_cap_halved_efficiency on the trim bench. Each stands in the pending list with its reason.

## 11 CI of commit 081f278 on two cores

Commit 081f278 sizes the converter at the slow crossing, with 176 flying units, switches about 1.6 times wider, and a start-up run that ends at 20 us. `git clone . /tmp/ci-check && cd /tmp/ci-check && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'` took 3,539 s (58 min 59 s) and ended in SIGNOFF OPEN with exit 0, on 2026-12-23. In its first 15 minutes `make study-crossings JOBS=4` ran on cores 2 to 5, and later a pytest run of 293 s ran on cores 6 and 7. The table lists the times that the run printed.

| Step                                      | Time (s) |
|-------------------------------------------|---------:|
| pytest, 566 tests and 2 listed misses     |      230 |
| sign-off drc                              |       14 |
| sign-off lvs                              |       16 |
| sign-off pex                              |       23 |
| sign-off spec, 18 bench runs              |    1,448 |
| sign-off faults, 9 faults                 |    1,816 |
| whole of .ci/run                          |    3,539 |

The extracted converter now holds 5,179 resistors, 3,869 capacitors and 486 devices, against 4,044 resistors at commit 53300d9, and 10,361 fF of wiring against 8,733 fF. The table gives the wall time of each bench run of that CI run, from the first to the last file that the run wrote. Two runs shared the two cores in the spec check, and up to four in the faults check, so a fault run's time is up to twice its cost.

| Bench and run                          | Wall (s) per corner or sample     |
|----------------------------------------|-----------------------------------|
| startup, 20 us                          | 152, 162 and 155 at tt, ss_cold, ff_hot |
| load                                    | 144, 157 and 129                  |
| phases                                  | 24 to 38                          |
| trim, four or five points               | 235, 306 and 344, samples 242 to 295 |
| fault flying_cap_halved, load           | 182 to 398                        |
| fault flying_cap_halved_trimmed, trim   | 367 to 661                        |
| fault flying_cap_halved_efficiency, trim| 386 to 781                        |
| fault switches_minimum, load            | 201 to 361                        |
| fault delay_chain_removed, phases       | 33 to 69                          |

Against commit ddf6d78 the spec check fell by 408 s, most of it from the start-up runs of 20 us in place of 50 us. The faults check grew by 394 s, because the two trim entries of the halved capacitance now calibrate every corner, where the search at ss_cold used to stop on a point that did not settle, and because the load bench of flying_cap_halved now settles at both loads and prints its figure. The run ends 61 s inside the 60 minutes. Every trim search took three loaded points at the CI corners, and its unloaded point took five blocks, because its preset of 3 VIN lies about 50 mV above the extracted output. The bench rework of the next issue is where the time is to be won.

## 12 CI of commit fec6cc9 on two cores

Commit fec6cc9 adds documents and three tests of the kit's corner tables to commit 081f278, and changes no bench or design. The same command on a clean clone took 3,864 s (64 min 24 s) and ended in SIGNOFF OPEN with exit 0, on 2026-12-23, with nothing else heavy on the machine. Every figure equals that of Section 11. The table compares the two runs.

| Step                                      | 081f278 (s) | fec6cc9 (s) |
|-------------------------------------------|------------:|------------:|
| pytest                                    |         230 |         290 |
| sign-off drc, lvs and pex                 |          53 |          56 |
| sign-off spec, 18 bench runs              |       1,448 |       1,872 |
| sign-off faults, 9 faults                 |       1,816 |       1,644 |
| whole of .ci/run                          |       3,539 |       3,864 |

The same bench runs took about 30 percent longer in the second run, for example the trim bench at tt 375 s against 235 s and the load bench at tt 194 s against 144 s, with the same points and blocks. The machine, not the work, differed. The 60 minutes of the plan therefore hold only on the faster of the two runs, and CI on two cores has no margin. The savings that remain lie in the benches (plan 6.5). Summed over the run folders of the second run, the twelve trim searches take 63 percent of the bench wall time, the nine load runs 27 percent, the start-up runs 6 percent and the phases runs 4 percent. The unloaded point of each search takes five blocks from a preset about 50 mV above the extracted output. The two trim entries of flying_cap_halved run the same search on the same build and take 63 percent of the fault runs' time.

## 13 CI of commit fa02e51 on two cores

Commit fa02e51 carries the phase generator of the schematic power round, with every logic and level-shifter PMOS at 0.25 um, the delay chain of 3.0 and 1.2 um limiters and the wider clock buffer. `git clone . /tmp/ci-check && cd /tmp/ci-check && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'` took 3,278 s (54 min 38 s) and ended in SIGNOFF OPEN with exit 0, on 2026-12-23. In its first 10 minutes `make` built the project folder at nice 10 on cores 4 to 7, and nothing else heavy ran. The table compares the run with that of Section 12.

| Step                                      | fec6cc9 (s) | fa02e51 (s) |
|-------------------------------------------|------------:|------------:|
| pytest, 654 tests and 2 listed misses now |         290 |         283 |
| sign-off drc, lvs and pex                 |          56 |          54 |
| sign-off spec, 18 bench runs              |       1,872 |       1,443 |
| sign-off faults, 9 faults                 |       1,644 |       1,502 |
| whole of .ci/run                          |       3,864 |       3,278 |

The extracted converter holds 5,184 resistors, 3,885 capacitors and 487 devices, with 10,415 fF of wiring, the same count of capacitors and the same sum that the wiring study of doc/power.rst, Section 6, read at commit 4466650. No source of the layout has changed since that commit. The table gives the wall time of each bench run, from the first to the last file that the run wrote.

| Bench and run                           | Wall (s) per corner or sample            |
|-----------------------------------------|------------------------------------------|
| startup, 20 us                          | 141, 135 and 146 at tt, ss_cold, ff_hot  |
| load                                    | 156, 127 and 129                         |
| phases                                  | 27 to 31, samples 27 to 35               |
| trim                                    | 279, 419 and 365, samples 242 to 251     |
| fault flying_cap_halved, load           | 500 for three corners                    |
| fault flying_cap_halved_trimmed, trim   | 928 for three corners                    |
| fault flying_cap_halved_efficiency, trim| 969 for three corners                    |
| fault switches_minimum, load            | 384 for three corners                    |
| fault delay_chain_removed, phases       | 82 for three corners                     |

The run ends 322 s inside the 60 minutes. The bench runs took about as long as in Section 11 and less than in Section 12, whose run that section found slowed by the machine. The trim searches still take most of the time, and the two trim entries of flying_cap_halved run the same search on the same build. The bench rework after the branch tiles is where the time is to be won.

## 14 CI of commit eae8ccc on two cores

Commit eae8ccc carries the converter drawn as two branch tiles with the phase drivers of 0.42/0.84 and 1.0 um. `git clone . /tmp/ci-check && cd /tmp/ci-check && HOME=$(mktemp -d) taskset -c 0,1 bash -c 'time bash .ci/run'` took 2,998 s (49 min 58 s) and ended in SIGNOFF OPEN with exit 0, on 2026-12-23. Nothing else ran on cores 0 and 1. The table compares the run with that of Section 13.

| Step                                      | fa02e51 (s) | eae8ccc (s) |
|-------------------------------------------|------------:|------------:|
| pytest, 669 tests and 2 listed misses now |         283 |         300 |
| sign-off drc, lvs and pex                 |          54 |          51 |
| sign-off spec, 18 bench runs              |       1,443 |       1,287 |
| sign-off faults, 9 faults                 |       1,502 |       1,360 |
| whole of .ci/run                          |       3,278 |       2,998 |

The extracted converter now holds 4,786 resistors, 2,556 capacitors and 523 devices (235 MOS devices and 288 MiM units with the dummies), with 9,550 fF of wiring, where the strip layout held 5,184 resistors, 3,885 capacitors and 487 devices with 10,415 fF. 2,727 of the resistors sit on VSS and VDD. Every figure of the spec rows and of the fault entries equals that of the signoff run of commit d60afbc in doc/tiles.rst, Section 5. The table gives the wall time of each bench run of this CI run, from the first to the last file that the run wrote.

| Bench and run                           | Wall (s) per corner or sample            |
|-----------------------------------------|------------------------------------------|
| startup, 20 us                          | 137, 174 and 154 at tt, ss_cold, ff_hot  |
| load                                    | 123, 121 and 120                         |
| phases                                  | 18 to 20, samples 31 to 43               |
| trim                                    | 202, 316 and 233, samples 234 to 253     |
| fault flying_cap_halved, load           | 645 for three corners                    |
| fault flying_cap_halved_trimmed, trim   | 867 for three corners                    |
| fault flying_cap_halved_efficiency, trim| 673 for three corners                    |
| fault switches_minimum, load            | 314 for three corners                    |
| fault delay_chain_removed, phases       | 87 for three corners                     |

The cost per simulated microsecond comes from `taskset -c 0-5 signoff run signoff/tree_pump_sky130_ci.toml` in the project folder at commit d60afbc, 2026-12-23, with one ngspice thread for each run and up to six runs at once, so that it compares with Section 9. The simulated time of the trim bench is the sum over its points, each point's last measured time.

| Bench   | Corner  | Simulated (us) | Wall (s) | s per simulated us |
|---------|---------|---------------:|---------:|-------------------:|
| startup | tt      |           20.0 |      121 |                6.0 |
| startup | ss_cold |           20.0 |      121 |                6.1 |
| startup | ff_hot  |           20.0 |      117 |                5.9 |
| load    | tt      |           16.1 |      121 |                7.5 |
| load    | ss_cold |           16.1 |      144 |                9.0 |
| load    | ff_hot  |           16.1 |      140 |                8.7 |
| phases  | tt      |            1.2 |       24 |               20   |
| trim    | tt      |           26.0 |      187 |                7.2 |
| trim    | ss_cold |           32.0 |      250 |                7.8 |
| trim    | ff_hot  |           32.0 |      246 |                7.7 |

The rate per simulated microsecond is about that of Section 9, where the start-up ran at 5.2 to 5.9 s and the load at 7.0 to 9.2 s, since the network has as many resistors and more devices. The run is shorter because each search settles in three to five points of 4 to 10 us. It ends 602 s inside the 60 minutes. The bench rework for two kits is to bring it to the 28 minutes of the meksc architecture, Section 6.5.

## 15 CI of commit 05d028d on two cores

Commit b39f867 reworks the load and trim benches into commands that step one ngspice transient through their settled points (README, Section 4), and commit 05d028d fails a point at once where its steady decay cannot meet the settling rule by block 16. `git clone . /tmp/ci-c && cd /tmp/ci-c && HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run` took 1,650 s (27 min 30 s) and ended in SIGNOFF OPEN on 2026-12-23, with every output line time-stamped on arrival. In its first 80 s the last fault runs of another CI run (commit e13157d, the same benches without the early failure) ran on cores 0 and 1. After that nothing else heavy ran on the machine. The table compares the steps with Section 14 and with the budget of the meksc architecture, Section 6.5.

| Step                                                 | eae8ccc (s) | 05d028d (s) | Budget (s) |
|------------------------------------------------------|------------:|------------:|-----------:|
| venv, build, ring and trim weight checks             | not recorded |         55 |            |
| sign-off drc, lvs and pex                            |          51 |          24 |            |
| the two steps above                                  |             |          79 |        120 |
| pytest, 746 tests and 3 listed misses now            |         300 |         191 |        180 |
| sign-off spec, 18 bench runs                         |       1,287 |         677 |        780 |
| sign-off faults, 9 faults                            |       1,360 |         725 |        600 |
| whole of .ci/run                                     |       2,998 |       1,650 |      1,680 |

The run of commit e13157d took 1,920 s, with pytest 181 s, the spec check 702 s and the faults check 968 s. A clean clone of commit b39f867, with study cases from an earlier run copied in, ran on cores 2 and 3 during its first 14 minutes. Its switches_minimum entry still ran every load point to block 16. Runs of the same commit have differed by up to 30 percent on this machine (Section 12), so the 30 s inside the budget are not a margin.

Every row's figure is within 0.7 mV, 0.15 points and 19 Ohm of the signoff run of commit d60afbc (doc/tiles.rst, Section 5), at the same codes 3, 2 and 5 and 3 at each sample. One row moved further. device_voltage at tt reads 1.894 V against 1.929 V before. The unloaded point of the old bench started with VOUT held at 3 VIN less 2 mV, 28 mV above its settled level, and the check read the overshoot while it settled. In a one-off run on 2026-12-23, a script outside the repository started the same point in the new bench from the ideal levels at 1.798 V, on the extracted netlist and header of the tt trim run of an earlier signoff run in the project folder. It read 1.913 V from its second block on and 1.894 V in its last block.

The table gives each bench run of the spec check, with its wall time from the first to the last file of its folder, the simulated time of its points as the command printed it, and the points with their blocks. Two runs shared the two cores, so the cost per simulated microsecond is that of one core.

| Bench   | Corner      | Wall (s) | Simulated (us) | s per us | Points, code at uA and blocks             |
|---------|-------------|---------:|---------------:|---------:|-------------------------------------------|
| startup | tt          |      125 |           20.0 |      6.2 |                                           |
| startup | ss_cold     |      127 |           20.0 |      6.4 |                                           |
| startup | ff_hot      |      103 |           20.0 |      5.2 |                                           |
| load    | tt          |       64 |            9.4 |      6.8 | 15 at 10 in 5, 15 at 30 in 4              |
| load    | ss_cold     |      100 |           12.4 |      8.0 | 15 at 10 in 5, 15 at 30 in 7              |
| load    | ff_hot      |       59 |            8.4 |      7.0 | 15 at 10 in 5, 15 at 30 in 3              |
| phases  | tt          |       30 |            1.2 |       25 |                                           |
| phases  | ss_cold     |       32 |            1.2 |       26 |                                           |
| phases  | ff_hot      |       24 |            1.2 |       20 |                                           |
| phases  | samples     | 23 to 26 |            1.2 | 19 to 22 |                                           |
| trim    | tt          |       64 |           11.5 |      5.6 | 3 in 5, 4 in 3, unloaded 3 in 3           |
| trim    | ss_cold     |      143 |           19.9 |      7.2 | 2 in 7, 3 in 3, 15 in 6, unloaded 2 in 3  |
| trim    | ff_hot      |      133 |           17.9 |      7.4 | 5 in 3, 4 in 5, 0 in 5, unloaded 5 in 4   |
| trim    | tt sample 1 |       77 |           11.5 |      6.7 | 3 in 5, 4 in 3, unloaded 3 in 3           |
| trim    | tt sample 2 |       64 |           11.5 |      5.5 | 3 in 5, 4 in 3, unloaded 3 in 3           |
| trim    | tt sample 3 |       79 |           11.5 |      6.9 | 3 in 5, 4 in 3, unloaded 3 in 3           |

Every search settles two loaded points, the code named by the hand model and its neighbour, where the bench of commit eae8ccc settled three to five. The spec check simulates 175 us in all, where Section 14 counted about 284 us. Each point's code and load change two cycles before its presets, which the simulated time includes. A point preset from a settled neighbour takes three blocks, the least that the rule allows. The first point of a run, preset from the ideal levels, takes five to seven. The phases bench spends most of its run reading the netlist and finding the operating point.

The table gives the fault entries that simulate, each summed over its three corners. Up to four runs shared the two cores here, so the wall time of a run is up to twice its cost.

| Fault and bench                          | Wall (s)        | Simulated (us)  | Points, code at uA and blocks, ff_hot          |
|------------------------------------------|-----------------|-----------------|------------------------------------------------|
| flying_cap_halved, load                  | 144, 87 and 127 | 9.4, 10.4, 11.4 | 15 at 10 in 4, 15 at 30 in 7                   |
| flying_cap_halved_trimmed, trim          | 227, 125 and 264 | 18.5, 19.9, 28.9 | 15 in 7, 14 in 5, 0 in 10, unloaded 15 in 6  |
| flying_cap_halved_efficiency, trim       | 104, 238 and 320 | 18.5, 19.9, 28.9 | the same                                      |
| switches_minimum, load                   | 23, 117 and 123 | none settled    | 15 at 10 not settled                           |
| delay_chain_removed, phases              | 29, 15 and 38   | 1.2 each        |                                                |

Both trim entries of the halved capacitance end in figures within the count at every corner, on codes 12, 11 and 15, where their searches used to run points to block 16. With switches_minimum the load point at 10 uA does not settle. At tt and ff_hot its fourth block shows a decay of 6 to 14 percent a block, which cannot meet the rule by block 16, and the point fails there. At ss_cold VOUT falls about 46 mV a block toward 0 V and runs to block 16. The row is left without its figure at every corner, so the fault is caught as before.

The slowest ten own tests of this run are listed below. The two slowest settle one point each, on the netlists that the build wrote.

| Test                                                                 | Phase | Time (s) |
|----------------------------------------------------------------------|-------|---------:|
| test_extracted_figures::test_extracted_vout_under_the_schematic      | setup |     25.9 |
| test_hand_figures::test_output_resistance_against_hand               | setup |     17.0 |
| test_leakage_study::test_running_supply_agrees_with_its_hierarchy    | call  |     14.7 |
| test_reservoir_layout::test_extracted_capacitance_against_hand       | call  |     12.0 |
| test_gap_study::test_schematic_gap_holds_at_ff_hot_under_mismatch    | call  |      9.5 |
| test_hand_figures::test_efficiency_against_loss_budget               | call  |      8.8 |
| test_device_voltage::test_output_node_against_hand[0.6-1.7-1.9]      | call  |      6.3 |
| test_hand_figures::test_mim_unit_against_hand                        | call  |      6.2 |
| test_hand_figures::test_gap_against_stage_delay                      | call  |      6.1 |
| test_device_voltage::test_output_node_against_hand[0.72-2.0-2.2]     | call  |      5.5 |

The run meets the 28 minutes of the plan with 30 s to spare, and the faults check lies 125 s over its line while the spec check lies 103 s under its own. The two trim entries of the halved capacitance run the same search on the same build and take 861 s of the 1,405 s that the nine fault folders span, counted from the first to the last file of each. The ff_hot point at code 0 of the halved pump takes 10 blocks, because its flying nodes are preset along a line drawn through codes 14 and 15. For SG13G2 the cost per simulated microsecond of this table, about 7 s of one core, is the figure that its first extraction is to be compared with.

## 16 CI of commit 7e205b4 on two cores, both kits

Commit 7e205b4 builds the SG13G2 primitives and reservoir beside SKY130 and runs their checks and sign-off in `make test` (README, Section 2). `git clone . /tmp/ci-b && cd /tmp/ci-b && HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run` took 2,450 s (40 min 50 s) on 2026-12-24 and ended with exit 0, SIGNOFF OPEN on both configurations, with every output line stamped with its second from the start. A clean-clone CI of the earlier commit 5720201 ran on cores 0 and 1 during its first 2,240 s, so the two runs shared the machine for nearly all of this one, and the SKY130 spec and fault checks ran about a third slower than in Section 15. The table gives each step, the new ones marked. The sign-off checks give their own times, and drc, lvs and pex overlap, so a row of them is the longest of the three.

| Step                                                        | Time (s) |
|-------------------------------------------------------------|---------:|
| venv                                                        |       40 |
| build, SKY130 then SG13G2 (SG13G2 about 2 s)                |       13 |
| ring check, both kits (SG13G2 6 s, new)                     |       18 |
| trim weight check                                           |       18 |
| kit's LVS on the six SG13G2 cells, 4.1 to 6.7 s a cell, new |       42 |
| reservoir AC checks, SKY130 21 s and SG13G2 35 s, new       |       56 |
| pytest, 1,154 tests and 3 listed misses                     |      234 |
| SKY130 sign-off, drc, lvs and pex                           |       29 |
| SKY130 sign-off, spec                                       |      901 |
| SKY130 sign-off, faults, 9 faults                           |      989 |
| SG13G2 sign-off, drc, lvs and pex, new                      |       40 |
| SG13G2 sign-off, faults, 4 faults, new                      |       96 |
| whole of .ci/run                                            |    2,450 |

The SG13G2 steps take 235 s in all, 196 s of them new checks outside signoff. Each reservoir check extracts its cell with `signoff extract`, which takes most of its time. pytest grew by 43 s over Section 15 with the SG13G2 tests, and stands over the plan's 180 s. The SG13G2 converter's benches, which the plan expects to cost about 2.5 times SKY130's per simulated microsecond, are not in this run.

The same command on a clean clone of commit c0dc6b0, which changes documents, one test and where the PCell library's messages go, ran alone on the machine on cores 0 and 1 on 2026-12-24. It took 1,718 s (28 min 38 s), exit 0, SIGNOFF OPEN on both configurations. The table gives its steps beside those above.

| Step                                           | 7e205b4, shared (s) | c0dc6b0, alone (s) |
|------------------------------------------------|--------------------:|-------------------:|
| venv and build of both kits                    |                  53 |                 32 |
| ring check, both kits                          |                  18 |                 11 |
| trim weight check                              |                  18 |                 10 |
| kit's LVS on the six SG13G2 cells              |                  42 |                 26 |
| reservoir AC checks, both kits                 |                  56 |                 44 |
| pytest                                         |                 234 |                172 |
| SKY130 sign-off, drc, lvs and pex              |                  29 |                 23 |
| SKY130 sign-off, spec                          |                 901 |                559 |
| SKY130 sign-off, faults                        |                 989 |                749 |
| SG13G2 sign-off, drc, lvs and pex              |                  40 |                 33 |
| SG13G2 sign-off, faults                        |                  96 |                 80 |
| whole of .ci/run                               |               2,450 |              1,718 |

Alone, the SG13G2 steps take 194 s. The whole run is 38 s over the plan's 28 minutes, which the meksc architecture, Section 6.5, set for SKY130 alone, and pytest at 172 s meets its 180 s.

## 17 SG13G2 converter benches on the schematic

The SG13G2 converter's benches were timed in `taskset -c 2-7 signoff run signoff/tree_pump_sg13g2_ci.toml -j 6 -v` in the project folder on 2026-12-24 at commit 09aaac9, with Gear's rule, a truncation error limit of 1 and the shield capacitance of the bottom plates. Each ngspice run used one thread on one of six cores. A run's time is taken from the times of its header and its log in the run folder, and the simulated time is what the bench printed, or 1.2 us for the phases bench and 20 us for the startup bench. A run that ended early on a step too small and ran again counts both runs.

The table gives each bench run.

| Bench   | Corner      | Simulated (us) | Wall (s) | s per simulated us | Runs |
|---------|-------------|---------------:|---------:|-------------------:|-----:|
| load    | tt          |          10.45 |      126 |               12.1 |    1 |
| load    | ss_cold     |          12.45 |      147 |               11.8 |    1 |
| load    | ff_hot      |          11.45 |      126 |               11.0 |    1 |
| phases  | tt          |            1.2 |       21 |               17.5 |    1 |
| phases  | ss_cold     |            1.2 |       23 |               19.2 |    1 |
| phases  | ff_hot      |            1.2 |       20 |               16.7 |    1 |
| phases  | tt sample 1 |            1.2 |       17 |               14.2 |    1 |
| phases  | tt sample 2 |            1.2 |       16 |               13.3 |    1 |
| phases  | tt sample 3 |            1.2 |       16 |               13.3 |    1 |
| startup | tt          |           20.0 |      259 |               13.0 |    1 |
| startup | ss_cold     |           20.0 |      247 |               12.4 |    1 |
| startup | ff_hot      |           20.0 |      228 |               11.4 |    1 |
| trim    | tt          |           13.5 |      176 |               13.0 |    1 |
| trim    | ss_cold     |           24.9 |      319 |               12.8 |    1 |
| trim    | ff_hot      |           28.9 |      351 |               12.1 |    1 |
| trim    | tt sample 1 |           13.5 |      286 |                    |    2 |
| trim    | tt sample 2 |           14.5 |      166 |               11.4 |    1 |
| trim    | tt sample 3 |           13.5 |      148 |               11.0 |    1 |

The SG13G2 schematic costs 11 to 13 s of one core per simulated microsecond in the load, startup and trim benches, against 0.8 to 1.4 s for the SKY130 schematic (Sections 5 and 7), about ten times as much, where the plan expected 2.5 times. In a phases run at tt, 18.3 s of the 22.7 s of analysis went to loading the matrix, that is to the PSP models' own evaluations, and the factor and solve took 3.3 s, so KLU gains little. The 18 runs took 2,692 s of one core, 520 s of wall time on six. The faults of the configuration took 81 s, since only delay_chain_removed simulates.

An earlier run of the same benches without the shield capacitance, at commit e3cb4c9's working tree, took 3,684 s of one core, with three runs that ran twice and 3 to 5 more blocks in each trim search, because the unloaded and first loaded points were preset 30 mV under 3 VIN where the schematic settled 5 mV under it. The presets from the kit's own drops of 19 mV and the shield capacitance took 27 percent off.

## 18 CI with the SG13G2 converter on two cores

Four clean-clone runs of `.ci/run` on cores 0 and 1 with an empty HOME were made on 2026-12-24 while the SG13G2 converter joined CI. Each output line was stamped with its second from the start. The first three were stopped before their end, because they showed that they would not end within the 60 minutes. The fourth ended within them, 2 minutes inside, so the next change to a bench must come with its own saving. The table gives what each showed.

| Commit  | make test                                         | Other load on the machine    | Seen when stopped                                                                 |
|---------|---------------------------------------------------|------------------------------|------------------------------------------------------------------------------------|
| 09aaac9 | sign-offs side by side after pytest               | studies on the other 6 cores | at 54 min: pytest 235 s, SKY130 spec ended after 1,742 s, SG13G2 at 13 of 18 runs |
| 68a2463 | the same                                          | none                          | at 23 min: pytest 250 s, SKY130 at 11 and SG13G2 at 3 of 18 runs                  |
| de7f711 | sign-offs side by side with pytest                | none                          | at 30 min: pytest 734 s, SKY130 at 13 and SG13G2 at 5 of 18 runs started          |
| 1ad5ae6 | sign-offs one after the other, after pytest       | none                          | ended at 3,480 s (58 min 0 s), exit 0, SIGNOFF OPEN on both; SKY130 spec 704 s and faults 751 s, SG13G2 spec 1,504 s and faults 141 s                                                                            |

With four ngspice runs on two cores the SKY130 spec check took 1,742 s, against 559 s with two runs alone (Section 16), about half as long again as the two cores' share would give. The runs of the extracted SKY130 converter hold about 790 MB each, and four of them on two cores lose more to each other than they gain from overlap. make test therefore runs the two sign-offs one after the other again.
