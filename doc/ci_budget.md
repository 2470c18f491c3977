# CI budget

CI (`.ci/run`) calls `make test`. It builds the gm/ID tables, the logic with its bench, the flow and the core's layout, checks the generated netlists, runs the unit tests, and then runs `signoff run` on signoff/capo_null.toml and signoff/opamp_core.toml. Most of its CPU time goes to the channel bench, where each run simulates the whole channel on transistors with the logic in Icarus for 16 us, and to the dc bench, whose runs include the gain over ten mismatch samples at every corner. With the fourth corner fs_hot the configuration asks for 80 channel runs, against 65 with three corners, and 52 dc runs, against 9.

## Measured CI runs

The last two runs were made on one 8-core machine on 2026-12-26, one after the other, each with `HOME` empty in a fresh clone under /tmp and timed by `/usr/bin/time -v bash .ci/run`. The CPU time is the user and system time of the whole run with its children. The runs of 2026-12-25 were made the same way on another 8-core machine, which ran the same work in about half the CPU time, so only runs on one machine are compared.

| Date | Commit | Corners | Wall time | CPU time | `make test` alone | Verdicts |
|---|---|---|---|---|---|---|
| 2026-12-25 | 9541134 (first release) | tt, ss_cold, ff_hot | 9 min 34 s | 47.4 min (2769 s user, 75 s system) | 560 s | SIGNOFF PASS on both configurations |
| 2026-12-25 | 9c35960 | tt, ss_cold, ff_hot, fs_hot | 8 min 46 s | 58.2 min (3398 s user, 96 s system) | 515 s | SIGNOFF PASS on both configurations |
| 2026-12-26 | 9541134 (first release) | tt, ss_cold, ff_hot | 20 min 31 s | 120.4 min (7139 s user, 85 s system) | | SIGNOFF PASS on capo_null; opamp_core failed its lock check alone |
| 2026-12-26 | 78c1fc2 | tt, ss_cold, ff_hot, fs_hot | 15 min 2 s | 103.3 min (6097 s user, 104 s system) | 886 s | SIGNOFF PASS on both configurations |
| 2026-12-26 | c65eedd (documents and pending list only) | tt, ss_cold, ff_hot, fs_hot | 14 min 55 s | 101.5 min (5989 s user, 103 s system) | 878 s | SIGNOFF PASS on both configurations |
| 2026-12-26 | fe2423f (pending list only) | tt, ss_cold, ff_hot, fs_hot | 18 min 7 s | 127.4 min (7513 s user, 129 s system) | 1070 s | SIGNOFF PASS on both configurations |
| 2026-12-26 | 9541134 (first release), run after fe2423f | tt, ss_cold, ff_hot | 22 min 12 s | 128.0 min (7589 s user, 91 s system) | | capo_null SIGNOFF FAIL on its lock check and on the model bench, whose channel run ended without DONE at every corner; opamp_core not run |
| 2026-12-26 | 7def78e (this release's circuit, EN falling over 20 ns in the channel bench) | tt, ss_cold, ff_hot, fs_hot | 19 min 35 s | 140.3 min (8306 s user, 109 s system) | | capo_null SIGNOFF FAIL: time reversal in d_cosim at EN's fall at every corner, and the model bench; opamp_core not run |
| 2026-12-26 | 210b8ef (EN falling over 2 ns again) | tt, ss_cold, ff_hot, fs_hot | 18 min 45 s | 135.2 min (8003 s user, 107 s system) | | capo_null SIGNOFF FAIL on the model bench alone, whose channel run lost its logic to the clone's upper-case folder name; opamp_core not run |
| 2026-12-26 | 28e587e (the model's lower-case link to the project) | tt, ss_cold, ff_hot, fs_hot | 23 min 13 s | 169.2 min (10021 s user, 134 s system) | 1378 s | SIGNOFF PASS on both configurations |
| 2026-12-26 | b70382b (every leaf drawn, eight configurations, logic output delay of 1 ns in d_cosim) | tt, ss_cold, ff_hot, fs_hot | 15 min 15 s | 99.7 min (5822 s user, 159 s system) | 901 s | SIGNOFF PASS on all eight configurations |
| 2026-12-26 | 85211dc (trim retention: channel runs of 20.5 us with a refresh, a third powerdown case, the KEEP cases of the logic bench) | tt, ss_cold, ff_hot, fs_hot | 16 min 49 s | 109.4 min (6401 s user, 164 s system) | 996 s | SIGNOFF PASS on all eight configurations |

The four-corner run of 78c1fc2 takes 17.1 CPU-minutes (14 %) less than the three-corner run of 9541134 on the same machine, and 5 min 29 s less wall time. The later run of c65eedd, started after both, came within 2 % of it. A second pair, fe2423f and then 9541134, ran about a quarter slower on the same machine, and there the four-corner run took 0.6 CPU-minutes less than the three-corner one, with 4 min 5 s less wall time. In that pair the run of 9541134 left out opamp_core (about 0.5 CPU-minutes), because make test stopped at its failed capo_null, so the two take about the same CPU time. The aim is met in both pairs, but by a margin that this machine's own variation from run to run can exceed. The longest single run in CI is the powerdown bench at ff_hot, 267 s of wall time packed (127.6 CPU-s alone), followed by the model bench at each corner (187 to 246 s). The opamp_core configuration of 9541134 failed only the lock check, because the locked limits now hold fs_hot, which that commit predates; its other checks passed. At 9541134 the powerdown bench at ff_hot, which then searched at gate level, set the critical path.

The run of b70382b simulates every leaf from its extracted layout and adds six configurations of kind analog, one for each newly drawn leaf: 8 more channel runs (the offset rows of trim_dac and latch at four corners), 12 more loop runs, 4 dc runs, 4 bias runs and their DRC, LVS and extraction, and the network's planted slip. It took 69.5 CPU-minutes less than the run of 28e587e, but that run was made in an earlier session on a machine that ran the same work more slowly, so the two are not compared. On this machine the nominal channel run at tt alone took 38 s with the logic's output delay of 0.1 ns and 39 s with 1 ns (2026-12-26), so the delay's change does not set the CPU time. The run stays within the 30-minute aim with 14 minutes to spare.

The run of 85211dc adds trim retention inside the existing runs: every channel run takes a third enable and runs to 20.5 us instead of 16 us, the powerdown bench runs a third preset state, and the logic bench 70 more cases. It took 9.7 CPU-minutes (10 %) and 1 min 34 s of wall time more than b70382b on the same machine, with no new run.

The runs of 7def78e, 210b8ef and 28e587e carry this release's circuit and benches: 44 bias runs for the bias rows over mismatch, a model bench that also runs 24 bias samples and three settle points, and channel runs without device bypass from each search's last decision (about 26 % more CPU time a run, design failures). The bench table below was timed on the circuit of commit 781ff09 and has not been timed again on this circuit.

## Four corners, bench by bench

The table was written by `python3 scripts/bench_runs.py table TIMES signoff/capo_null.toml` from runs timed alone on the same machine on 2026-12-26, on the circuit of commit 781ff09 (op-amp core extracted from its layout, other blocks as schematics). Each figure is the user and system time of one `signoff sim` command and its children, divided by the runs that it made, so the setup of each command is spread over its runs.

| Item | Runs | CPU s a run | CPU min |
|---|---|---|---|
| capo_null bias | 4 | 3.1 | 0.2 |
| capo_null channel | 80 | 27.2 | 36.3 |
| capo_null dc | 52 | 4.5 | 3.9 |
| capo_null flow | 1 | 3.6 | 0.1 |
| capo_null logic | 1 | 3.3 | 0.1 |
| capo_null loop | 20 | 5.0 | 1.7 |
| capo_null model | 4 | 115.0 | 7.7 |
| capo_null noise | 1 | 4.2 | 0.1 |
| capo_null powerdown | 1 | 127.6 | 2.1 |
| capo_null trim | 1 | 6.3 | 0.1 |
| capo_null bias (fault reruns) | 4 | 3.1 | 0.2 |
| capo_null logic (fault reruns) | 1 | 3.3 | 0.1 |
| capo_null loop (fault reruns) | 4 | 5.0 | 0.3 |
| flow | 1 | 127.2 | 2.1 |
| layout | 1 | 1.1 | 0.0 |
| logic | 1 | 1.9 | 0.0 |
| netlists | 1 | 0.1 | 0.0 |
| opamp_core | 1 | 32.5 | 0.5 |
| tables | 1 | 6.1 | 0.1 |
| unit | 1 | 16.5 | 0.3 |
| total | | | 55.8 |

The 80 channel runs are the nominal run and the four ends of the input and common-mode ranges at each corner (20), 10 mismatch samples of the offset row at each corner (40), and 10 samples at 0 and at 60 mV at tt for the row offset_input_ends (20). The 52 dc runs are the nominal run and both ends of the common mode at each corner (12) and 10 mismatch samples at each corner for the row gain_mismatch (40). The faults rerun their rows at every corner: startup_cut the bias bench, cc_quarter the loop bench after the core's layout is drawn again, and sar_polarity the logic bench. The opamp_core item is the whole `signoff run signoff/opamp_core.toml`, with its four loop runs, DRC, LVS and its fault.

The same work packed on the eight cores in CI took 103.3 CPU-minutes, 1.85 times the 55.8 of the table. On this machine every process runs slower while all eight cores are busy: 33 channel runs at tt, ss_cold and fs_hot took 66 CPU-s each with eight at a time, against 33 s for the nominal run at tt alone. The other machine showed no such loss (59.2 against 58.2). The budget for each bench is its line in the table, and the packed run stays within the 30-minute aim at 15 minutes of wall time.

## Where the time went

| Change | CPU time |
|---|---|
| Powerdown bench started from flip-flop presets (case E4 of the design review) | 474 to 91 s a run at ff_hot (other machine) |
| Channel bench with trtol 7 outside the latch's decisions (see the design failures) | 31 to 35 s before, 23 to 26 s after, a run (other machine) |
| Channel bench with device bypass outside the latch's decisions (see the design failures) | 22 % less on 33 runs at tt, ss_cold and fs_hot, packed eight at a time |
| dc bench's sweep as a slow transient ramp, where .dc solved every point from scratch (see the design failures) | 21.6 to 6.8 s for the nominal run at tt under `signoff sim`, 4.5 s a run in the table |
| Trim searches of the dc and loop benches and the model's offset samples without the failing direct Newton attempt, and without a reset in the offset samples | a sixth fewer iterations an operating point; 1.78 to 1.21 s an offset sample |
| Channel runs of the fourth corner | 15 more runs |
| dc bench with 10 mismatch samples at every corner (row gain_mismatch) | 40 more runs |
| Model bench at the fourth corner, and its larger circuit | 4 runs against 3 |

signoff runs ngspice in its HSPICE compatibility mode (`set ngbehavior=hsa`). In that mode ngspice solves every point of a .dc sweep as a new operating point from the devices' junction guesses rather than from the last solution, and the folded op-amp in its closed loop of about 90 dB never converges directly from there: each point took about 580 Newton iterations through gmin stepping. The dc bench therefore sweeps by a transient ramp of 1 mV a second, which continues each point from the last and agrees with the .dc sweep within 7e-7 in every step gain. The trim searches still take one operating point a trial.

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

The virtual environment that `.ci/run` installs is not counted.
