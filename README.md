# capo-null

capo-null is a gain-16 difference amplifier in SKY130 for the thermal-diode sense channels of a large digital die. At each enable it trims the offset of its own op-amp with a 6-bit successive-approximation search, then settles to REF + 16 (INP - INN) into 2 pF. It runs from 1.71 to 1.89 V over -20 to 110 C, with inputs at a common mode of 0.3 to 0.5 V and up to 60 mV between them.

```
 INP --Rs-- R1o --QP-- R1i --P----------------+--(+)\
                 |            \-- R2 || Cf -- REF      opamp ----+---- OUT (2 pF)
              S_sh (CAL)                 S_cm (AMP)   (-)/       |
                 |                              |      |         |
 INN --Rs-- R1o --QN-- R1i --FB--S_fb (!AMP)----+------M         |
                              \-- R2 || Cf -----------------------+

 bias ----------> op-amp tail, second-stage load, trim DAC leg
 trim DAC ------> first-stage nodes X and Y (TRIM[5:0], HALF)
 latch ---------> StrongARM compares OUT with REF, SR latch holds CMP
 logic (5 MHz) -> EN, CLK, CMP, KEEP in; TRIM, HALF, CAL, AMP, STROBE, DONE out
```

The network is built from res_high_po units of 2.85/34 (about 4 kOhm). R2 is 32 units in series. Each half of R1 (R1o and R1i) is two strings of two units in parallel, which keeps the value of one unit and spreads R1's mismatch over eight units on each side. R2/R1 is therefore exactly 16 in units. A feed-forward capacitor of about 250 fF (11 x 11 um) across each R2 cancels the lag of the distributed R2 line and of the pair's gate at the loop crossover.

The op-amp is a two-stage Miller design with a folded first stage. The pfet_01v8_lvt input pair (50/2, n-well on its common source) drains into the folding nodes FX and FY, which are the sources of two nfet_01v8_lvt cascodes (10/1) and the drains of the nfet_01v8_lvt mirror devices (80/4). The cascodes' drains are X, the mirror's gate, and Y, the second stage's gate, and two pfet_01v8 sources of 16/4 (about 6 uA) feed them. The cascodes' gate sits one res_high_po drop of 40 kOhm, carried by one bias unit, above a replica of the cascodes, so FX and FY stay near 0.14 V cold and 0.2 to 0.25 V hot. The pair's drain therefore no longer sits at the mirror's gate voltage, which left it no headroom at fs (fast PMOS, slow NMOS) and 110 C, where its threshold falls to 0.15 V. It keeps about 0.45 V there. The cascodes also give both mirror devices the same drain voltage, so the first stage has no systematic offset, and the open-loop gain is 87 to 95 dB over the output and common-mode ranges at every corner. The second stage is an nfet_01v8_lvt common source (300/1.5 at 60 uA) that stays saturated with OUT at REF. The Miller capacitor (cap_mim_m3_1, 13 x 13 um, bottom plate on OUT) carries a res_high_po nulling resistor of 3.5 kOhm (1.41 x 14 um) above 1/gm2, which places the zero in the left half plane and the loop crossover at 3 to 5.5 MHz, below the poles of the folding nodes.

The bias is a beta multiplier on res_high_po. Its pair is one nfet_01v8 of 12/3 against eight in parallel, its mirror two pfet_01v8 of 6/4 on each side near gm/ID 6, and it runs 10 uA a branch. The current is the pair's gate-voltage difference less its 1/(gm/ID) terms over the resistor, about 0.09 V, and the pair's unit of 36 um2 and a mirror of low gm/ID keep the threshold mismatch to a small share of it. Two copies of the pair's unit sink 20 uA into four channel units in parallel, which set PB for every current of the channel: the tail, the second stage and its load, the cascode bias, the clamp and the trim DAC's leg. The tail current's spread from mismatch alone is 2.3 to 3.8 % at one sigma over the sign-off corners (bias bench with the bias extracted, 30 samples a corner, doc/mismatch.md, commit 19a1cd0), where the first release's core of 2 and 4 um2 devices gave 9.8 to 14.9 % on the same seeds (commit 0bfe3d3). A start-up branch injects current while the loop rests at zero current, and power-down clamps hold the gates at the rails.

During the search a small anti-windup clamp in the op-amp (an nfet_01v8 of 5/1 from Y to OUT) takes current away from Y once OUT falls well below REF. Without it, a trial with a large negative residual parked OUT at the floor, Y wound up, and the next settle cycle started far from balance, so the latch could misread a small positive residual. A matched device from X to REF takes the clamp's own 30 nA at OUT = REF from the other side, so the search does not null that current as offset. Both gates are held at ground whenever CAL is low, so normal mode never sees them. As S_fb opens at each amplify start, half of its channel charge would land on M and move OUT by about 9 mV before the decision, a decision offset near -0.1 mV. A half-width dummy on M, switched on the opposite edge, takes that charge back. S_sh is twelve nfet_01v8_lvt of 10/0.15 in parallel, so that its drop at 60 mV between the pins adds only about 1.5 mV to OUT's start in the settle phase. The trim DAC's units (nfet_01v8, 2/10) copy a bias diode of 50 devices of 5/0.5. The short diode lets the unit current fall against the bias current from ss_cold to the hot corners, so the trim step grows only 1.13 times over the corners (0.211 mV at ss_cold to 0.238 mV at fs_hot) and the range is 6.54 mV each way at ss_cold (trim bench inside the model bench of the CI run of commit b70382b, every leaf extracted). After bit 0 the centring cell adds half a trim step, which centres the residual of the search.

Every leaf of the channel is drawn, each by its own gdstk script in layout/ on the few primitives of layout/draw.py, and every bench simulates the leaves' extracted netlists. Magic extracts each leaf with its wiring capacitance and netgen compares it with the schematic inside signoff. No top cell is drawn yet, so the wires between the leaves stay the estimated loads of spice/channel.spice (30 fF on OUT, 50 fF on PB, 20 fF on REF, 8 fF on P, M and FB, 5 fF on X and Y).

| Leaf | Layout | Matching |
|---|---|---|
| opamp_core | layout/opamp_core.py | every matched device of the first stage: the pair, the mirror devices, the cascodes and their sources, each pair of them a common-centroid array with dummies, and Cc and Rz |
| opamp_output | layout/opamp_output.py | tail and load units on one island with shared sources, the second stage in three islands of ten fingers, the clamps side by side, the cascode bias resistor |
| bias | layout/bias.py | the mirror crossed over two rows with dummies, the 1:8 pair as a 3 by 3 array with the single unit in the centre |
| network | layout/network.py | one row of 84 identical res_high_po units in hairpins, both sides and both R1 and R2 interleaved about the centre, two dummies at each end, a tap ring, the two Cf side by side |
| trim_dac | layout/trim_dac.py | the 64 units as one 8 by 8 common-centroid array in a border of dummies, every bit centred on the array, a VSS line beside every bus of the array, the bias diode beside it |
| latch | layout/latch.py | the input pair, both cross-coupled pairs and the reset devices mirrored about one axis, with their wiring |
| switches | layout/switches.py | S_sh as one row of twelve fingers, S_fb, its dummy and S_cm beside the risers so that M and P stay short |

![op-amp core layout](doc/opamp_core_layout.png)

## Results

The table is the one that `signoff run signoff/capo_null.toml` wrote to spec/table.md in the CI run of 2026-12-26 (`.ci/run` in a fresh clone with an empty HOME, commit 85211dc), which ended in SIGNOFF PASS for every configuration. Every locked row runs at the four sign-off corners tt, ss_cold, ff_hot and fs_hot. Every leaf (opamp_core, opamp_output, bias, network, trim_dac, latch and switches) is simulated from its extracted layout in every bench, and only the wires between the leaves are estimated loads. The power-down row says "on the schematic" because its logic is the routed netlist's kit cells, simulated from their SPICE models. The noise figure is an estimate from .noise in normal mode, and it includes the network, whose res_high_po units make their own thermal noise in this kit. The model rows come from the model bench, which takes its parameters from block runs at the same corner. The logic rows come from Icarus, and the flow rows from the stock OpenROAD flow on sky130hd with the slow and fast corners timed separately. The rows after the stretch rows are the project's own: the locked rows again at the ends of the input and common-mode ranges, the gain over mismatch on the transistors and in the model, the bias current over mismatch at each corner, the open-loop gain, the plan's bound on the trim step, and the refresh's wake-up, its offset over the mismatch samples and the power-down current with the trim held.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Op-amp input-referred offset after calibration | at least -0.6, at most 0.6 | 0.34219 | mV | fs_hot sample 4 | -0.25065 | 0.34219 | met |
| Wake-up, enable to output within 0.2% of its final value (extracted core) | at most 6 | 5.2871 | us | ss_cold | 5.2071 | 5.2871 | met |
| Closed-loop gain at the input pins | at least 15.84, at most 16.16 | 15.988 | V/V | ff_hot | 15.988 | 15.993 | met |
| Phase margin of the gain-16 loop with 2 pF (extracted core) | at least 60 | 66.474 | deg | ff_hot | 66.474 | 70.319 | met |
| Active supply current | at most 550 | 171.29 | uA | tt | 171.29 | 171.29 | met |
| Power-down supply current, logic held in reset with CLK running, input source excluded | at most 5 | 0.87764 | uA | ff_hot | 0.87764 | 0.87764 | met on the schematic |
| Output error after wake-up with 40 mV applied, against REF + 16 x the pin voltage (typical) | at least -16.6, at most 16.6 | -1.2512 | mV | tt | -1.2512 | -1.2512 | met |
| Output error after wake-up with 40 mV applied, against REF + 16 x the pin voltage | at least -16.6, at most 16.6 | -2.2591 | mV | ff_hot | -2.2591 | -1.0541 | met |
| Bias start-up from the zero-current state, enable to within 2% of the final current | at most 1 | 0.24386 | us | tt | 0.20884 | 0.24386 | met |
| Model wake-up time against the transistors at the same corner | at least -15, at most 15 | 0.92545 | % | tt | -0.88306 | 0.92545 | met |
| Failures of the self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Offset cases that the logic bench checks, one for each trim code at least | at least 64 | 175 |  | tt | 175 | 175 | met |
| Outputs of the logic that are unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC and routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| Setup slack at the slow corner | at least 0 | 16.034 | ns | tt | 16.034 | 16.034 | met |
| Hold slack at the slow corner | at least 0 | 0.6918 | ns | tt | 0.6918 | 0.6918 | met |
| Setup slack at the fast corner | at least 0 | 18.643 | ns | tt | 18.643 | 18.643 | met |
| Hold slack at the fast corner | at least 0 | 0.2064 | ns | tt | 0.2064 | 0.2064 | met |
| Input noise at 10 kHz with the network, estimated from .noise | at most 50 | 43.844 | nV/rtHz | tt temp=110 | 43.844 | 43.844 | met (stretch) |
| Calibration yield within 0.6 mV over 1000 model draws | at least 99 | 99.7 | % | ss_cold | 99.7 | 100 | met (stretch) |
| Op-amp offset after calibration with 0 and 60 mV at the pins | at least -0.6, at most 0.6 | -0.22094 | mV | tt vdiff=0.06 sample 8 | -0.22094 | 0.1584 | met |
| Op-amp offset after calibration at both ends of the input and common-mode ranges | at least -0.6, at most 0.6 | -0.14261 | mV | ff_hot vcm=0.3 vdiff=0.06 | -0.14261 | -0.047798 | met |
| Wake-up at both ends of the input and common-mode ranges (extracted core) | at most 6 | 5.3071 | us | ss_cold vcm=0.3 vdiff=0.06 | 5.1964 | 5.3071 | met |
| Output error after wake-up at both ends of the input and common-mode ranges | at least -16.6, at most 16.6 | -2.4262 | mV | ff_hot vcm=0.3 vdiff=0.06 | -2.4262 | -0.81224 | met |
| Closed-loop gain over 0 to 60 mV at the pins, common mode at both ends | at least 15.84, at most 16.16 | 15.988 | V/V | ff_hot vcm=0.3 | 15.988 | 15.993 | met |
| Closed-loop gain over 0 to 60 mV at the pins, over mismatch samples | at least 15.84, at most 16.16 | 15.959 | V/V | ff_hot sample 7 | 15.959 | 16.012 | met |
| Gain within 1 % over 0 to 60 mV, over 1000 model draws with the network's mismatch | at least 99.9 | 100 | % | tt | 100 | 100 | met |
| Bias current (mean of eight tail units) over mismatch samples, within 10 % of its nominal 4.94 uA | at least 4.45, at most 5.43 | 4.6589 | uA | tt sample 7 | 4.6589 | 5.1679 | met |
| Bias current (mean of eight tail units) over mismatch samples, within 10 % of its nominal 3.658 uA | at least 3.3, at most 4.02 | 3.4069 | uA | ss_cold sample 7 | 3.4069 | 3.8645 | met |
| Bias current (mean of eight tail units) over mismatch samples, within 10 % of its nominal 7.294 uA | at least 6.57, at most 8.02 | 6.9832 | uA | ff_hot sample 7 | 6.9832 | 7.5498 | met |
| Bias current (mean of eight tail units) over mismatch samples, within 10 % of its nominal 5.889 uA | at least 5.31, at most 6.47 | 5.6175 | uA | fs_hot sample 7 | 5.6175 | 6.1086 | met |
| Phase margin with OUT at both ends of its range and the common mode at both ends (extracted core) | at least 60 | 66.033 | deg | ff_hot vcm=0.3 vdiff=0.06 | 66.033 | 76.895 | met |
| Open-loop gain with the network as load, OUT at both ends of its range and the common mode at both ends (extracted core) | at least 76 | 86.272 | dB | ff_hot vcm=0.3 vdiff=0 | 86.272 | 93.148 | met |
| Mean trim step of the op-amp offset, op-amp input-referred | at most 0.25 | 0.23747 | mV | ff_hot | 0.23747 | 0.23747 | met |
| Wake-up after a refresh with KEEP high, enable to output within 0.2% of its final value | at most 3.2 | 2.8871 | us | ss_cold | 2.8071 | 2.8871 | met |
| Op-amp offset after a refresh, the offset moved by about a step in sleep | at least -0.6, at most 0.6 | -0.28649 | mV | ss_cold sample 2 | -0.28649 | 0.152 | met |
| Power-down supply current with KEEP high and the trim held, CLK running, input source excluded | at most 5 | 0.86057 | uA | ff_hot | 0.86057 | 0.86057 | met on the schematic |

The same run judged each drawn leaf in its own configuration, with every other block as a schematic, and each ended in SIGNOFF PASS with zero DRC errors and an LVS match. Every planted fault was caught (pair_finger and network_slip by LVS, cc_quarter by the phase margin, startup_cut by the start-up row, sar_polarity and keep_wrap by the logic bench).

| Leaf | Area (um2) | Wiring (fF) | Its row | Worst | Where |
|---|---|---|---|---|---|
| opamp_core | 6,915 | 454 | phase margin | 71.7 deg | ff_hot |
| opamp_output | 5,563 | 458 | phase margin | 77.1 deg | ff_hot |
| bias | 4,457 | 379 | start-up | 0.244 us | tt |
| network | 17,343 | 402 | gain | 15.988 V/V | ff_hot |
| trim_dac | 17,603 | 1,182 | offset | -0.132 mV | ff_hot |
| latch | 2,251 | 489 | offset | -0.132 mV | ff_hot |
| switches | 1,670 | 322 | phase margin | 76.9 deg | ff_hot |
| sum of the leaves | 55,802 | | | | |

No top cell is drawn, so the sum leaves out the routing between the leaves.

The CI run took 23 min 13 s of wall time and 169.2 CPU-minutes (10021 s user and 134 s system) on an 8-core machine, of which `make test` took 1378 s. It runs more than the CI of the first release's circuit: 44 bias runs for the bias rows over mismatch, a model bench that also samples the bias, and channel runs without device bypass after each search. doc/ci_budget.md gives the earlier runs on the same machine and the CPU time of each bench.

The crossings of the specification's ranges, with the skewed points sf and fs at -20 and 110 C, 1.71 and 1.89 V and both ends of the common mode, are in doc/crossings.md (make crossings, commit d9c2d97, every leaf extracted). Every locked row held there, but the project's row phase_margin_ranges did not: at slow_cold_rc_low (ss, resistors and capacitors low, 1.71 V, -20 C) the phase margin is 60.07 deg at the nominal output and 59.39 deg with OUT at the top of its range, and that item stands in signoff/pending. The model's 100,000-draw records are in doc/model_yield.md (make yield, commit 85211dc, this circuit): the calibration yield within 0.6 mV is 99.87 to 99.97 %, the offset after a refresh with a drift of -2 to +2 steps within 0.6 mV 99.86 to 99.97 %, and every draw keeps its gain within 1 %. doc/mismatch.md records the 30-sample run of this circuit (make mismatch, commit 19a1cd0) at the four corners with 0, 40 and 60 mV at the pins: trimmed offsets of -0.548 to +0.368 mV, no void run, a bias current within 6.9 % of its nominal, and a worst wake-up of 5.33 us. The two fs_hot samples with the most negative untrimmed offsets trim to -0.54 and -0.47 mV, and the cause of that is open (design review L6). The datasheet (doc/datasheet.md) is generated from the CI run above.

## Use

These commands serve a fresh clone:

```
make tables
make sim CORNER=tt
make layout
make model CORNER=tt
make yield
make logic
make flow
make datasheet
make test
```

`make tables` writes the gm/ID tables of doc/gmid_tables.md. `make sim CORNER=tt` builds the logic and the leaves' layouts and runs the nominal run of the channel bench at one corner. scripts/bench_runs.py holds the parameters that the rows sweep at the corner's or the deck's own values, so signoff makes that run alone. The pins carry 40 mV from 1 kOhm sources before EN rises. The channel enables, calibrates, sleeps and enables again, and settles into 2 pF. KEEP rises in the first sleep, so the second search sets VALID, and after a second sleep, in which the bench draws 40 nA more from Y, the third enable runs a refresh. The run leaves build/sim/channel_tt.png with OUT, CAL, AMP, STROBE and the TRIM code.

`make layout` draws every leaf to build/layout/LEAF.gds, has signoff extract each with Magic and compare it with netgen (build/extracted/LEAF.spice), and redraws the plots of the leaves whose matching matters (doc/opamp_core_layout.png, doc/network_layout.png, doc/trim_dac_layout.png and doc/latch_layout.png).

`make model CORNER=tt` runs the model bench at one corner (`signoff sim signoff/capo_null.toml model`). It simulates the blocks at that corner through signoff's header and netlist, with every leaf extracted: 24 mismatch samples of the untrimmed offset and the DAC's msb transition, the trim bench, the loop bench at both ends of the output range, the settle phase's start error with 0 and 60 mV between the sources and the offset's common-mode slope, a hand-over step for slew and settling, the op-amp's noise, 100 network samples and 24 mismatch samples of the bias bench's tail current. From these the model computes the wake-up, draws 1000 calibrations, each with its own bias current, which scales the amplify gain K and the settling time constant as gm1 (I^0.6), the slew as I and the trim step as I^0.4, and prints the calibration yield, the wake-up at the lowest drawn bias current, the trimmed mean at 0, 40 and 60 mV, the trimmed op-amp offset, the channel offset with the network's mismatch, the gain error over 0 to 60 mV and the input noise. It also runs the transistor channel at the same corner, and model.wakeup_error_pct compares the two wake-ups. `make yield` runs the same bench at every corner with 100,000 draws and writes doc/model_yield.md with the run that made it.

`make logic` builds the d_cosim model of the logic and runs the logic bench: a self-checking SystemVerilog testbench in Icarus around behavioural models of the op-amp and latch (one case for each trim code, and the KEEP cases: edges and runt pulses of KEEP and EN in every state, a search interrupted with KEEP high, refreshes at held codes 0, 1, 62 and 63 with drifts of -2 to +1 steps of code, power-up with KEEP low), and the reset test from the unknown state on the RTL and on the Yosys netlist. `make flow` takes the logic through the stock OpenROAD flow on sky130hd (flow/run.sh) and converts the routed netlist with its buffers to SPICE for the powerdown bench. The SPICE file also holds a copy of the netlist whose flip-flops start from initial conditions, in one of three states that Icarus reads off the same routed netlist (scripts/logic_states.py): the trim held after DONE, the settle cycle of the second trial of a search, and the trim held after DONE with KEEP high and VALID set. The powerdown bench runs each state in turn, lets EN fall with CLK running, and averages the supply current over five clock periods in sleep. It prints no supply figure unless DONE (first and third states) or CAL (second state) was high just before EN fell and both were low in sleep, and in the third state VALID must stay set through sleep; that state's current is supply_keep_ua.

`make datasheet` writes doc/datasheet.md and its plots in doc/datasheet/ from a `signoff run` of the channel (RUN, by default build/signoff/capo_null, which it runs first if it has no report) and from doc/model_yield.md.

`make test` builds everything from source (gm/ID tables, logic, the flow, the generated netlists, the leaves' layouts), runs the project's own unit tests, and then runs `signoff run` on each configuration in signoff/. CI runs `.ci/run`, which installs what the project uses and calls `make test`. The CI budget counts the CPU time of that run, bench by bench.

Three longer runs stay outside CI, and each writes its record with the date and commit of the run: `make yield` above, and the two below. `make crossings` runs the bias, dc, loop, powerdown, noise and channel benches at the crossings of the specification's ranges (crossings/crossings.toml) and at both ends of the common mode, and writes doc/crossings.md. `make mismatch SAMPLES=30` runs the channel bench on 30 mismatch samples at each sign-off corner with 0, 40 and 60 mV at the pins, and the bias bench on the same seeds, and writes doc/mismatch.md with the untrimmed and trimmed offsets, the shift of the trimmed offset between 0 and 60 mV, the spread of the bias and active currents, and the worst wake-up.

The project needs the `signoff` command, which is installed on the design machines, with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Yosys, Magic, netgen, KLayout, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, and the sky130A kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row that is not met yet and every part that is not built yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | in | channel inputs, 0.3 to 0.5 V common mode |
| REF | in | output reference and latch threshold, 0.2 V |
| OUT | out | REF + 16 (INP - INN) into 2 pF from the end of the wake-up time; when DONE rises it is still settling, and between EN and DONE it swings between about 0.02 and 1.75 V |
| EN | in | high runs the channel, low powers it down and clears the logic or, with KEEP, keeps the trim; must be low while VDD ramps |
| KEEP | in | high keeps the trim of a completed search through sleep, and the next enable refreshes it in two decisions; must be low while VDD ramps |
| CLK | in | 5 MHz logic clock |
| DONE | out | high once the trim is applied; OUT settles about 0.3 us later |

## Calibration

EN passes through a two-flop synchroniser on the free-running CLK. The synchronised enable opens the kit clock gate (sky130_fd_sc_hd__dlclkp) for the rest of the logic and, while low, clears those flip-flops asynchronously, so sleep always returns them to reset. After four wait cycles each bit takes three cycles. In the settle cycle S_sh shorts the taps and the loop closes through S_fb. In the amplify cycle S_fb opens and S_cm ties M to P, so the op-amp integrates its residual offset. In the decide cycle the latch compares OUT with REF while AMP falls at the falling clock edge. A high CMP clears the trial bit. After bit 0 the centring cell turns on with DONE (HALF). It adds half a trim step in the direction of a higher code, which centres the residual of the search. DONE rises as CAL falls. OUT then settles, and it is within 0.2 % of its final value 0.21 to 0.31 us later, inside the wake-up time (channel bench with 40 and 60 mV between the pins at the sign-off corners and both ends of the common mode, CI run of commit 85211dc, every leaf extracted).

| State | Cycles | CAL | AMP | STROBE | TRIM, HALF |
|---|---|---|---|---|---|
| Reset (EN low) | | 0 | 0 | 0 | 100000, 0 |
| Wait | 4 | 1 | 0 | 0 | 100000, 0 |
| Bit k settle | 1 | 1 | 0 | 0 | trial, 0 |
| Bit k amplify | 1 | 1 | 1 | 0 | trial, 0 |
| Bit k decide | 1 | 1 | 1, then 0 at the falling edge | 1 | trial, 0 |
| Done | | 0 | 0 | 0 | result, 1 |

## Trim retention

KEEP high keeps the trim through sleep. A flag, VALID, is set when a full search completes with KEEP high, and a refresh, which clears it while it runs, sets it back when it completes. While EN is low with KEEP high and VALID set, the analog blocks are off, the clock gate stays closed, and the trim code and VALID are held. The next enable then runs a refresh: the four wait cycles for the bias, then two decisions of three cycles each. The first decision reads the held code and moves it one step down when CMP is high, or one step up. The second reads the new code and lowers it by one when CMP is high, as the search's last bit does. The code saturates at 0 and 63, and HALF and DONE follow as after a search. The trim clears only while EN is low and VALID is clear, KEEP low clears VALID alone, and each search and each refresh clears VALID when it starts, so an interrupted one leaves no VALID and the next enable runs a full search.

| KEEP while EN is low | Sleep | Next enable |
|---|---|---|
| low | analog off, logic cleared | full search |
| high, VALID clear | analog off, logic cleared | full search |
| high, VALID set | analog off, TRIM and VALID held, clock gated | refresh |

A refresh ends on the code that a full search would find when the offset has drifted by -1 to +2 steps since the last enable, which moves the code by +1 to -2. Its wake-up is about 0.6 + 0.8 + 1.2 + 0.4 = 3.0 us, against 5.4 us for a search. The channel bench's third enable runs a refresh after 40 nA more is drawn from Y in sleep (about what one step of the code moves from X to Y at tt), and the powerdown bench measures the sleep current with the trim held.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a leaf: bias, opamp_core, opamp_output, trim_dac, latch, switches, network, and the parents opamp, channel and capo_null |
| rtl/capo_null_cal.sv | calibration logic |
| benches/ | ngspice decks of the sign-off rows, their measurement scripts in benches/measure, the channel bench's post-processor, and the logic testbench and reset test in benches/logic with their runner |
| model/ | the Python model of errors, noise and wake-up, its block decks, its command bench and the long yield runs |
| flow/ | the design configuration, constraints and run script of the logic through the stock OpenROAD flow |
| layout/ | one layout script a leaf, their shared drawing primitives (draw.py) and the plotter |
| crossings/ | the configuration of the crossing corners, outside CI |
| scripts/ | gm/ID tables, netlist generators, synthesis, the flow's figures, plotting, the crossing and mismatch runs, the datasheet, and the count and timing of a sign-off's bench runs |
| signoff/ | the channel's configuration (kind models), one configuration of kind analog for each drawn leaf, their locked limits and the pending list |
| doc/ | datasheet, gm/ID tables, design review, design failures, crossing, mismatch and model-yield records, the CI budget, plots |
| tests/ | unit tests, test decks in tests/cases, and the planted faults in tests/faults |

spice/network.spice and spice/trim_dac.spice are generated by scripts/gen_network.py and scripts/gen_trim_dac.py and committed; `make check-netlists` fails when either is stale.
