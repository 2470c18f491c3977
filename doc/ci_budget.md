# CI budget

CI (`.ci/run`) calls `make test`. It builds the gm/ID tables, the logic with its bench, the flow and the core's layout, checks the generated netlists, runs the unit tests, and then runs `signoff run` on signoff/capo_null.toml and signoff/opamp_core.toml. Most of its CPU time goes to the channel bench, where each run simulates the whole channel on transistors with the logic in Icarus for 16 us, and to the dc bench, whose runs include the gain over ten mismatch samples at every corner. With the fourth corner fs_hot the configuration asks for 80 channel runs, against 65 with three corners, and 52 dc runs, against 9.

## Measured CI runs

Both runs were made on the same 8-core design machine on 2026-12-25, one after the other, each with `HOME` empty in a fresh clone under /tmp and timed by `/usr/bin/time -v bash .ci/run`. The CPU time is the user and system time of the whole run with its children.

| Commit | Corners | Wall time | CPU time | `make test` alone | Verdicts |
|---|---|---|---|---|---|
| 9541134 (first release) | tt, ss_cold, ff_hot | 9 min 34 s | 47.4 min (2769 s user, 75 s system) | 560 s | SIGNOFF PASS on both configurations |
| 9c35960 (second release) | tt, ss_cold, ff_hot, fs_hot | 8 min 46 s | 58.2 min (3398 s user, 96 s system) | 515 s | SIGNOFF PASS on both configurations |

A few short single-core ngspice runs shared the machine with the first run. The four-corner run is 1 min 12 s shorter in wall time, because the powerdown bench (474 CPU-s alone at ff_hot before, 91 CPU-s now) no longer sets the critical path, and it fits the specification's 30-minute aim with room for the drawn leaves. It takes 10.8 CPU-minutes more than the three-corner run, so the aim that the four-corner run take no more CPU time than the three-corner one is not met. The excess lies almost entirely in the dc bench (see below).

## Four corners, bench by bench

The table was written by `python3 scripts/bench_runs.py table TIMES signoff/capo_null.toml` from runs timed alone on the same machine on 2026-12-25, on the circuit of commit 9c35960 (op-amp core extracted from its layout, other blocks as schematics). Each figure is the user and system time of one `signoff sim` command and its children, divided by the runs that it made, so the setup of each command is spread over its runs. The table adds up to 59.2 CPU-minutes, within 2 % of the measured CI run. Packed on 8 cores it took 8 min 46 s of wall time.

| Item | Runs | CPU s a run | CPU min |
|---|---|---|---|
| capo_null bias | 4 | 2.5 | 0.2 |
| capo_null channel | 80 | 23.9 | 31.9 |
| capo_null dc | 52 | 15.7 | 13.6 |
| capo_null flow | 1 | 2.6 | 0.0 |
| capo_null logic | 1 | 3.0 | 0.0 |
| capo_null loop | 20 | 4.8 | 1.6 |
| capo_null model | 4 | 109.9 | 7.3 |
| capo_null noise | 1 | 3.4 | 0.1 |
| capo_null powerdown | 1 | 90.6 | 1.5 |
| capo_null trim | 1 | 4.9 | 0.1 |
| capo_null bias (fault reruns) | 4 | 2.5 | 0.2 |
| capo_null logic (fault reruns) | 1 | 3.0 | 0.0 |
| capo_null loop (fault reruns) | 4 | 4.8 | 0.3 |
| flow | 1 | 86.0 | 1.4 |
| layout | 1 | 0.7 | 0.0 |
| logic | 1 | 1.6 | 0.0 |
| netlists | 1 | 0.1 | 0.0 |
| opamp_core | 1 | 29.9 | 0.5 |
| tables | 1 | 4.5 | 0.1 |
| unit | 1 | 13.5 | 0.2 |
| total | | | 59.2 |

The 80 channel runs are the nominal run and the four ends of the input and common-mode ranges at each corner (20), 10 mismatch samples of the offset row at each corner (40), and 10 samples at 0 and at 60 mV at tt for the row offset_input_ends (20). The 52 dc runs are the nominal run and both ends of the common mode at each corner (12) and 10 mismatch samples at each corner for the row gain_mismatch (40). The faults rerun their rows at every corner: startup_cut the bias bench, cc_quarter the loop bench after the core's layout is drawn again, and sar_polarity the logic bench. The opamp_core item is the whole `signoff run signoff/opamp_core.toml`, with its four loop runs, DRC, LVS and its fault.

## Where the time went

| Change | CPU time |
|---|---|
| Powerdown bench started from flip-flop presets (case E4 of the design review) | 474 to 91 s a run at ff_hot |
| Channel bench with trtol 7 outside the latch's decisions (see the design failures) | 31 to 35 s before, 23 to 26 s after, a run (first-release circuit, timed side by side) |
| Channel runs of the fourth corner | 15 more runs |
| Model bench at the fourth corner, and its larger circuit | 4 runs of 110 s against 3 of 97 s |
| dc bench with 10 mismatch samples at every corner (row gain_mismatch) | 40 more runs |
| dc runs of the folded first stage | 15.7 s a run against 5.7 s with the first release's op-amp |

signoff runs ngspice in its HSPICE compatibility mode (`set ngbehavior=hsa`). In that mode every point of the dc bench's closed-loop sweep (39 points, reltol 1e-6) fails its direct Newton iteration with the folded first stage and goes through dynamic gmin stepping, which costs about 0.3 s a point. The same deck without the compatibility mode converges directly and runs in 4 s, and so does a short sweep of the same deck with the first release's op-amp. Tighter or looser tolerances, more iterations, KLU, smaller sweep steps, and ideal stand-ins for the cascode bias, the cascode sources, the clamps, the trim DAC, the latch and the switches did not change it (dc deck of the tt run, 2026-12-25). The trim search of the dc and loop benches now alters the trim sources in place rather than resetting the deck for each trial, which takes its eight operating points from 3.9 to 2.6 CPU-s in that mode with the same figures. A sweep whose points converge directly would bring the dc bench near 4 s a run and the CI near 48 CPU-minutes, still above the three-corner run. The figure stands in signoff/pending as ci_cpu.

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
