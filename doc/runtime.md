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
