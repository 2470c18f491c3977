# CI budget

CI (`.ci/run`) calls `make test`. It builds the gm/ID tables, the logic with its bench, the flow and the core's layout, checks the generated netlists, runs the unit tests, and then runs `signoff run` on signoff/capo_null.toml and signoff/opamp_core.toml. Most of its CPU time goes to the channel bench, where each run simulates the whole channel on transistors with the logic in Icarus for 16 us. With the fourth corner fs_hot the configuration asks for 80 channel runs, against 65 with three corners, and the model bench adds one channel run of its own at each corner. The four-corner run must take no more CPU time than the three-corner run did.

Every figure below is in CPU seconds on the design machine. Each is the user and system time of a `signoff sim` command and its children, divided by the runs that the command made, with the op-amp core extracted from its layout and the other blocks as schematics (2026-12-25). The channel and model benches were timed side by side before and after the channel bench's step control was changed (commits a72b957 and 5894340), and the other benches and steps once. A run's CPU time rises by up to a third while the machine's other cores are busy, so two variants are compared only when they were timed together.

## Four corners

The table was written by `python3 scripts/bench_runs.py table TIMES signoff/capo_null.toml` from the times of the last section, with the channel deck of commit 5894340.

| Item | Runs | CPU s a run | CPU min |
|---|---|---|---|
| capo_null bias | 4 | 2.2 | 0.1 |
| capo_null channel | 80 | 24.5 | 32.7 |
| capo_null dc | 12 | 5.7 | 1.1 |
| capo_null flow | 1 | 2.6 | 0.0 |
| capo_null logic | 1 | 2.9 | 0.0 |
| capo_null loop | 20 | 4.0 | 1.3 |
| capo_null model | 4 | 90.9 | 6.1 |
| capo_null noise | 1 | 2.4 | 0.0 |
| capo_null powerdown | 1 | 489.2 | 8.2 |
| capo_null trim | 1 | 3.6 | 0.1 |
| capo_null bias (fault reruns) | 4 | 2.2 | 0.1 |
| capo_null logic (fault reruns) | 1 | 2.9 | 0.0 |
| capo_null loop (fault reruns) | 4 | 4.0 | 0.3 |
| flow | 1 | 92.2 | 1.5 |
| layout | 1 | 0.8 | 0.0 |
| logic | 1 | 1.6 | 0.0 |
| netlists | 1 | 0.1 | 0.0 |
| opamp_core | 1 | 25.1 | 0.4 |
| tables | 1 | 5.3 | 0.1 |
| unit | 1 | 9.9 | 0.2 |
| total | | | 52.5 |

The 80 channel runs are the nominal run and the four ends of the input and common-mode ranges at each corner (20), 10 mismatch samples of the offset row at each corner (40), and 10 samples at 0 and at 60 mV at tt for the row offset_input_ends (20). A mismatch sample is counted at the time of a nominal run. The faults rerun their rows at every corner: startup_cut the bias bench, cc_quarter the loop bench after the core's layout is drawn again, and sar_polarity the logic bench. The opamp_core item is the whole `signoff run signoff/opamp_core.toml`, with its four loop runs, DRC, LVS and its fault.

## Three corners, before the step control

The same table with `--drop-corner fs_hot` and the channel and model times of commit a72b957 comes to 52.8 CPU-minutes.

| Item | Runs | CPU s a run | CPU min |
|---|---|---|---|
| capo_null channel | 65 | 32.3 | 35.0 |
| capo_null model | 3 | 97.3 | 4.9 |
| capo_null dc | 9 | 5.7 | 0.9 |
| capo_null loop, with 3 fault reruns | 18 | 4.0 | 1.2 |
| capo_null bias, with 3 fault reruns | 6 | 2.2 | 0.2 |
| every other item, as above | | | 10.6 |
| total | | | 52.8 |

The four-corner run therefore fits, but with 0.3 CPU-minutes to spare, which is less than the spread of the timing. The channel runs take 32.7 CPU-minutes against 35.0, and the model, loop, dc and bias benches grow by 2.0 CPU-minutes with the fourth corner.

## Channel run

| Corner | Before (CPU s a run) | After (CPU s a run) |
|---|---|---|
| tt | 31.3 | 23.3 |
| ss_cold | 35.3 | 26.2 |
| ff_hot | 33.1 | 24.5 |
| fs_hot | 29.6 | 24.2 |

Each line is one `signoff sim signoff/capo_null.toml channel --corner C --samples 0 -j 1` of five runs on each side, timed together. By ngspice's own count (`rusage all` in a copy of the deck that signoff wrote), the nominal run at tt takes 8943 time points in place of 12735 and 31502 Newton iterations in place of 42248. The change to the step control, and the runs that show that it leaves the figures where they were, are in the design failures.

## Method

`scripts/bench_runs.py` counts the runs from the configuration and times them.

```
python3 scripts/bench_runs.py count signoff/capo_null.toml [--drop-corner fs_hot]
python3 scripts/bench_runs.py time TIMES signoff/capo_null.toml BENCH --corner tt,ss_cold,ff_hot,fs_hot
python3 scripts/bench_runs.py step TIMES NAME "COMMAND"
python3 scripts/bench_runs.py table TIMES signoff/capo_null.toml [--drop-corner fs_hot]
```

A bench makes one run for each corner, at-point and sample of its rows, and rows that agree on all three share a run. A sampled row runs at the typical corner unless it names its corners, a bench with no_corners runs once, and a fault reruns every run of its row. `time` runs `signoff sim CONFIG BENCH --corner C --samples 0 -j 1` at each corner given, and appends the CPU time and the number of runs that it made to TIMES. The CPU seconds a run of a bench are pooled over its lines. `step` times a build command once, and `table` multiplies the counts by the times and fails for a bench that has no time.

| Item | Timed with | Corners |
|---|---|---|
| channel | `time ... channel` | tt, ss_cold, ff_hot, fs_hot |
| model | `time ... model` | tt, ff_hot |
| loop, dc, bias | `time ... BENCH` | tt, ss_cold, ff_hot |
| noise | `time ... noise` | tt |
| trim, powerdown | `time ... BENCH` | ff_hot |
| logic, flow | `time ... BENCH` | tt (no corners) |
| flow | `step TIMES flow "make flow"` on an empty build/flow | |
| tables | `step TIMES tables "make tables"` | |
| logic | `step TIMES logic "rm -rf build/logic && make logic"` | |
| layout | `step TIMES layout "make layout-gds"` | |
| netlists | `step TIMES netlists "make check-netlists"` | |
| unit | `step TIMES unit "make unit"` | |
| opamp_core | `step TIMES opamp_core "signoff run signoff/opamp_core.toml"` | |

The flow runs OpenROAD on three threads, and was held to one core while it was timed. The virtual environment that `.ci/run` installs is not counted.
