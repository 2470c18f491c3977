# Design failures

Each entry gives what failed while the first cut was built, its cause and its fix. Figures come from schematic runs at the corner named.

## The trim DAC had no effect during the search

At tt the search cleared every bit, because the trim DAC did not respond within the search. The unit gates (node NG, about 7 pF of long devices) were charged by a bias leg of about 0.5 uA through a 25-unit diode, so NG settled with a time constant of microseconds after enable. The leg now takes two bias units (10 uA) into a diode of W/L 280, so NG settles within a few hundred nanoseconds and a unit carries about 20 nA (step 0.17 mV at tt).

## Digital and analog nets merged in the top level

The digital outputs of d_cosim and the analog outputs of the DAC bridges differed only in case (cal_d and CAL_D), and ngspice node names ignore case, so each bridge drove its own input. The digital nets now carry the prefix dig_.

## Logic PMOS leaked in power-down

A pfet_01v8 at L = 0.15 um leaks about 0.1 uA per um of width at ff, 110 C. Every PMOS of the inverters in the trim DAC, the op-amp and the DONE buffer now has L = 0.25 um.

## The input pair left saturation at ff_hot

At ff, 1.89 V and 110 C with the input common mode at 0.3 V, the first cut (loads 26/4, second stage 60/1) held the mirror gate at 0.565 V while the pair sources sat at 0.79 V, so the pair had 0.23 V against a saturation voltage of 0.27 V. The effective open-loop gain fell to 49 dB and the closed-loop gain to 15.05. The loads are now 40/4 (gate near 0.52 V there) and the second stage 180/1.5, which keeps its gate matched to the loads. The gain is then 16.02 at ff_hot, 15.95 at tt and 15.95 at ss_cold.

## Bridge thresholds doubled the clock

With in_low at 0.4 vdd and in_high at 0.6 vdd the adc_bridge passed each clock edge through the unknown state, and Verilog counted 0 to x to 1 as two rising edges, so the search ran twice as fast. Both thresholds are now vdd/2.

## Yosys merged the HALF and DONE flip-flops

The two identical flip-flops were merged, and a SPICE subcircuit cannot put two ports on one net. DONE is now a sticky flag and HALF is decoded from the next state, which keeps two flip-flops with the same waveforms.

## The bias did not start at ss_cold

The first start-up kick pulled the core PMOS gate down and released after about 3 ns, before the NMOS gate node had charged, so the loop fell back to zero current. The kick now injects into the NMOS gate node and is released by a long detector device on that node.

## StrongARM decisions depended on the time step

Decisions at plus or minus 2 mV came out wrong at 0.5 to 1 ns steps, because the core resolved within about 1 ns and the default tolerance swamped the input. The tail is now long (about 10 ns of integration), and every bench runs with reltol = 1e-4. A held decision also flipped when STROBE fell, because the outputs were reset while the losing internal node was still high. The internal nodes now reset first and the latch inputs are gated with the clock.

## The loop-gain measurement had the current ratio on the wrong sign

The first loop bench combined the voltage and current injection runs with the current ratio negated, which read 68.5 degrees of phase margin at tt where the loop had 62.3. The known-answer case tests/cases/loop_known.sp (an integrator and one pole behind a loaded return path) showed the error, 44.1 degrees against 36.5. With the sign corrected the case agrees within 0.5 degrees, and the feed-forward capacitors were then enlarged from about 65 fF to about 100 fF (7 x 7 um), which gives 70.5 degrees at tt, 73.9 at ss_cold and 70.5 at ff_hot.

## The pair lost its gain at ff_hot with the common mode at 0.3 V

The loop bench at ff, 1.89 V and 110 C read an open-loop gain of 48.9 dB with OUT near REF and 60.3 dB at 1.0 V, against 70 to 74 dB at tt and ss_cold. The pair's source-drain voltage was 0.26 V, equal to its saturation voltage, and its output conductance was 20 to 28 uS against a transconductance of 191 uS. Two effects meet at that corner. The lvt threshold falls to 0.20 V (0.45 V at tt), and the constant-gm bias raises the pair current by 45 %, so the margin P + |Vtp| - X is only about 0.08 V. The loads are now 80/4 (W/L 20), which lowers their gate to 0.46 V and gives the pair 0.32 V. The pair at L = 2 um still runs in moderate inversion there, with a saturation voltage near 0.3 V, so its gain recovers only in part. A 50/3 pair gave 0.45 V but was given up, as the note on the search below explains. The open-loop gain at ff_hot is then 58.9 dB at OUT = REF and 64.9 dB at 1.16 V with the common mode at 0.3 V (48.9 and 60.3 dB before), and 66.8 to 70.3 dB at 0.5 V, on the extracted core. The plan's 76 dB is not reached there, and the attempts are recorded with the open-loop gain below.

## The second stage left saturation at OUT = REF

With the channel trimmed, the incremental gain near 0 mV at the pins was 14.04 at ff_hot and 0.3 V (OUT 0.16 V), because the second stage (180/1.5 at 175 uA) had 0.2 V across it against a saturation voltage near 0.13 V and an output conductance of 170 uS. The dc bench read its gain between 10 and 50 mV and never saw the bottom of the range. The second stage is now 300/1.5 on 12 load units (60 uA at tt), close to weak inversion, and the dc bench reads the worst incremental gain over 0 to 60 mV on an op-amp trimmed at 0 mV. The worst gain lies between 15.900 (ff_hot, 0.5 V) and 16.026 (ff_hot, 0.3 V), on the extracted core. A 450/1.5 stage on 16 units, tried first, recovered too slowly in the search (see below).

## The dc bench's open-loop gain was a secant through the common-mode shift

The dc bench divided the output change between 10 and 50 mV by the change of V(P) - V(M). The common mode at P moves with INP, and at ff_hot the pair's offset moves with it, so the ratio read 81 dB where the op-amp had about 60 dB. The same common-mode dependence is what lifted the closed-loop gain at ff_hot above the value that its loop gain allows. The figure is dropped from the dc bench. The loop bench reads the open-loop gain from its series injection at M, where P carries no signal.

## The phase margin fell with the larger pair

A 50/3 pair, tried first, added about 0.3 pF at M behind R1 and R2, and 16 load units lower gm2. With the feed-forward capacitors at 7 x 7 um the loop bench read 60 to 62 degrees at tt and ff_hot. A longer Rz moved the margin by less than half a degree. The feed-forward capacitors are now 11 x 11 um and Cc is 10 x 10 um, which gives 68.4 to 74.5 degrees on the extracted core with the final pair and second stage, and at least 66.3 degrees at both ends of the output and common-mode ranges.

## The trimmed offset drifted with the input

With the first resized op-amp (50/3 pair, 450/1.5 second stage) the offset after the search was -0.11 mV at 0 mV, -0.24 mV at 40 mV and -0.31 mV at 60 mV (tt, nominal), and -0.01 to -0.37 mV at ss_cold. The search's own residual was within half a step at 0 mV and HALF had the right sign. The drift is the finite-gain term -(OUT - REF)/A0, which the channel bench reads because OUT is away from REF in use. The cell that DONE turns on now carries two units, one trim step, so that the expected offset is centred over the input range at tt and ss_cold. On the final circuit the nominal offsets at both ends of the input and common-mode ranges lie between -0.34 and +0.10 mV (row offset_ranges in the last CI run, extracted core), and over 30 samples at tt the mean is +0.01, -0.16 and -0.26 mV at 0, 40 and 60 mV (make mismatch).

## The plan's open-loop gain is out of reach at ff_hot

Three changes were tried beside the resizing above, with the gain read on the loop bench and the worst incremental gain on the dc bench. Loads of 120/4 and 160/4 balanced Y with X but lowered the worst gain at ff_hot to 15.78 to 15.84. A second stage of 600/2 or 750/2.5 added about 1 dB at tt and lifted the ff_hot gain to 16.04 to 16.08. Twelve load units in place of 16 changed nothing. The open-loop gain stays at 62 to 73 dB against the plan's 76 dB, and it stands in signoff/pending as an unmet plan figure. The gain and offset rows are met.

## The search misread a small residual after a large negative one

With the 50/3 pair, 8 of 20 mismatch runs at ff_hot (samples 1 to 10 at 0 and 40 mV) trimmed to +0.7 to +1.4 mV, and one run in 30 at tt did at 0 mV. In the settle phase OUT sits at REF + 33 Vres, so a residual of -2 mV or more parks OUT within 0.1 V of ground, and the amplify phase takes it to about 60 mV. There the second stage is in triode with a gain below 1, and the first stage winds Y up with nothing to oppose it. When the next trial code had a small positive residual, OUT had not left the floor by the end of its 200 ns settle cycle (0.15 V against 0.22 V), so the latch read the residual as negative and kept a bit that should have been cleared. A planted pair mismatch reproduced it on the nominal circuit. The second stage at 360/1.2, 300/1 or 300/1.5 on 12 units narrowed the failing window but did not close it, an ungated output clamp ruined the gain at OUT = REF, and an ideal reset of OUT to REF in the second half of each decide cycle did not help because the wound-up state is inside the op-amp. The first channel had the same systematic offset at ff_hot and no such runs. Bisecting the changes showed that the 50/2 pair, with its higher gm1, narrows the failures, but with the trim unit enlarged by 18 % (step 0.238 mV at ff_hot) the 30-sample run still found two samples at ff_hot at +0.80 and +0.86 mV. The second stage is now 300/1.5 on 12 units, which takes a third of the gate capacitance off Y. The 30-sample run of the final circuit (doc/mismatch.md, extracted core) is clean at tt and ss_cold over 0, 40 and 60 mV, but 3 of 30 samples at ff_hot still trim to +0.63 to +0.78 mV at 40 mV. The case stayed open until the clamp of the next note. A second stage wide enough to stay saturated at OUT = REF loads Y, and the systematic offset of -1.9 mV at ff_hot, which comes from the same second stage, puts the typical code beside the failing case. Nulling that offset, or limiting how far Y winds up while OUT is at the floor, are the next things to try.

## The second-stage gate wound up at the output floor at ff_hot

The search of the previous note still misread trials at ff_hot. A hand-edited copy of the channel bench deck, with a voltage source in series with the op-amp's non-inverting input, swept the total op-amp offset of the nominal circuit from -5.6 to -1.3 mV in steps of 0.1 mV (ff_hot, 40 mV at the pins, ngspice 45 run outside signoff on the circuit of commit a04b30a, 2026-12-25, extracted core). The trimmed offset stayed on one code for total offsets between -3.9 and -3.3 mV and rose to +0.72 mV. In those runs the trial before the misread one left OUT below 0.06 V for its amplify and decide cycles, Y rose by about 25 mV, and the next settle cycle ended with OUT at 0.14 V where 0.22 V was due. A behavioural current source of 1 mS that held Y below a fixed 0.425 to 0.44 V, placed in the same deck for this test only, removed the whole window. The winding up of Y, not the output floor itself, is therefore the cause.

The op-amp now carries an anti-windup clamp while CAL is high. xclamp (nfet_01v8, 5/1) runs from Y to OUT with its gate on a diode-connected nfet_01v8 of 10/1 that one bias unit feeds. Its source is OUT and its body is VSS, so its current falls e-fold for every 45 mV that OUT rises at ff_hot: 3.4 uA with OUT at ground, 0.4 uA at 0.1 V and 30 nA at REF. It takes the first stage's current away from Y before the second stage leaves saturation, and it lifts the settle phase's floor. Outside calibration its gate is held at ground, so the benches that run in normal mode do not see it.

| Clamp | Gated by | Trimmed offset in the window (nominal, ff_hot) | Outcome |
|---|---|---|---|
| none | | up to +0.72 mV at 40 mV | one code kept for 0.6 mV of offset |
| 1/1 | CAL | +0.42 mV at 40 mV | one code kept for 0.3 mV of offset |
| 2/1 | CAL | clean at 40 mV, +0.31 mV at 0 mV | one code kept at 0 mV |
| 5/1 | AMP | +0.31 mV at 0 and 40 mV | Y still winds up in the settle cycle |
| 5/1 | CAL | -0.23 to +0.03 mV at 0, 40 and 60 mV | kept |

The table comes from the same hand-edited decks. The rows below come from `signoff sim signoff/capo_null.toml BENCH` runs of 2026-12-25 on the circuit of commit a644462, with the op-amp core extracted from its layout and the other blocks as schematics.

| Run | Result |
|---|---|
| channel, ff_hot, 30 samples, 0, 40 and 60 mV | -0.347 to +0.150 mV, means -0.13, -0.11 and -0.08 mV (-0.13 to +0.78 mV before) |
| channel, tt and ss_cold, 10 samples, 40 mV | -0.21 to -0.09 mV and -0.27 to -0.07 mV |
| channel, nominal, both ends of the common mode at each corner run above | -0.47 to -0.02 mV, the worst at ff_hot, 0.5 V and 60 mV |
| loop, every corner, 0 and 60 mV, both ends of the common mode | 66.2 to 81.1 degrees |
| dc, every corner and both ends of the common mode | 15.900 to 15.937 |
| trim, ff_hot | 0.238 mV a step |
| noise, tt at 110 C | 39.1 nV/rtHz |
| powerdown, ff_hot | 0.598 uA |

The phase margin at ff_hot, 0.5 V and 60 mV moved from 66.29 to 66.25 degrees with the clamp's off-state capacitance, and the gain, trim step, noise and power-down figures did not change. Two effects remain. The 30 nA that the clamp still carries at OUT = REF is nulled by the search as if it were offset and is gone in normal mode, which moves the trimmed offset at ff_hot by about -0.2 mV. A device matched to xclamp from X to REF would cancel that current at OUT = REF, and it was not tried. The untrimmed offset is read in the wait phase with CAL high, so the clamp also lifts OUT there, and at ff_hot the reading falls short of the true offset once that is below about -1 mV (-1.69 mV read for the nominal -2.26 mV, and -2.3 mV for -3.3 mV in the sweep above, against -3.1 mV without the clamp). The 30-sample run of the circuit with the clamp and the DAC bias of the next note (doc/mismatch.md, commit af33bc3) gives -0.43 to +0.17 mV over the three corners at 0, 40 and 60 mV.

## The trim range fell short of the plan at ss_cold

With a fixed share of the bias current in each unit, the trim step grew 1.62 times from ss_cold to ff_hot (0.147 to 0.238 mV on the trim bench), so a unit that kept the step within 0.25 mV at ff_hot left a range of 4.56 mV each way at ss_cold against the plan's 5.3 mV. The DAC's bias diode had l=1 against the units' l=10. Trim-bench runs of diodes of other lengths, with the same total w/l of 270, gave a growth of 1.84 at l=4, 1.48 at l=2 and 1.20 at l=0.5 (the unit current then falls against the bias current as the corner goes from ss_cold to ff_hot). The diode is now 48 copies of 5/0.5 (w/l 480), which sets the step at 0.197 mV at ss_cold, 0.207 mV at tt and 0.233 mV at ff_hot, and the range at 6.05 to 6.10 mV each way at ss_cold over both ends of the common mode (`signoff sim signoff/capo_null.toml trim --at vcm=0.3,0.5`, 2026-12-25, commit 6d32105). The crossing corners give steps of 0.198 to 0.217 mV and ranges of 6.1 to 6.7 mV.

## The gain leaves its limit over the network's mismatch

The model bench shows that the network's ratio mismatch of 0.18 % at one sigma (units of 2.85/34), on top of the finite-gain error of 0.5 to 0.7 %, puts 0.6 % of its draws at tt and 4.4 % at ff_hot outside the 1 % gain limit somewhere over 0 to 60 mV (1000 draws, CI run of commit c00ebeb). The gain row itself is judged on the nominal circuit and is met. Units of 5.73/68 have four times the area and the same resistance, which halves the ratio mismatch, but they also carry four times the substrate capacitance. Three attempts were made with them (`signoff sim signoff/capo_null.toml loop` and `model` on scratch copies of commit 77c5d30, and `.ci/run` in a fresh clone of commit 0dce2ac, 2026-12-25).

| Feed-forward capacitors | Phase margin | Hand-over time constant, ff_hot | Outcome |
|---|---|---|---|
| 11 x 11 um, as before | 53.6 degrees at ff_hot and 60 mV, 55.3 at tt | | fails the phase margin |
| 18 x 18 um | 70.0 degrees or more, loop crossover 7 to 10 MHz | 42 ns, wake-up 5.29 us | not kept |
| 15 x 15 um | 80.7 to 100.8 degrees, crossover 4.3 to 6.1 MHz | 25 ns, wake-up 5.25 us | every row met in CI, but not kept |

With 15 x 15 um the model put the ratio mismatch at 0.086 % and 99.9 % of its draws at ff_hot within the gain limit, and the CI run met all 26 spec items. Its planted fault cc_quarter was no longer caught: with Cc at a quarter of its area the phase margin stayed at 66.7 to 68.4 degrees. The large feed-forward capacitors set the loop crossover nearly alone, the loop gain runs close to 0 dB over a wide band, and the crossover jumps from 4 to 9 MHz between 15 x 15 and 18 x 18 um, so the compensation no longer depended on Cc in a way that a bench could see. That change was reverted, and the network keeps its units of 2.85/34 with capacitors of 11 x 11 um. The gain yield stays in signoff/pending. A network of wider units needs its lag cancelled without a lead that hides the Miller capacitor, for example by splitting R2 into sections with their own small capacitors, or the plan's open-loop gain of 76 dB.

## The model's untrimmed offset read short beside the clamp

The model first read the untrimmed offset of its mismatch samples in the settle phase, with CAL high. Once the anti-windup clamp was added, a sample with a large negative offset sets OUT well below REF there, the clamp lifts it, and the reading falls short in the same way as the channel bench's wait-phase reading does. The model now reads the untrimmed offset in normal mode with no input, where OUT rests near REF + 17 times the offset and the clamp is off. It reads the settle phase's start error and the offset's common-mode slope at a code near balance, found from that reading and the trim step. The first run after the change also failed because the op-amp noise deck had not been given the new CAL port. The model bench stopped with an error, as it should.

## The model's trim step read low at ff_hot

The first model took the trim step from the offset at codes 0 and 63 in the settle phase, where OUT sits at REF + 33 times the residual. At the end codes the residual is near 5 mV, so OUT ran into the floor near ground and the offset stopped following the code. The step read 0.165 mV at ff_hot against 0.238 mV on the trim bench, and 0.170 mV against 0.182 mV at tt. The model now takes the step and the centring cell from the trim bench, which holds OUT near 0.68 V in normal mode, and uses the settle phase only at the reset code.

## The model's gain error ignored the common-mode slope of the offset

With the open-loop gain alone, the model put the gain at ff_hot 2.6 % low, while the dc bench read 15.90 to 16.03. P rises with the input, and at ff_hot with the common mode at 0.3 V the op-amp's offset moves by about 24 mV per volt of its input common mode, which adds to the gain and offsets the finite-gain term of the offset read at 40 mV. A probe of the transistor channel at ff_hot (normal mode, trim code 42, 3.5 mV between the pins, ngspice with the model bench's corner header, 2026-12-25) gave an incremental gain of 15.953, with P rising 0.531 of the pins' voltage rather than 8/17, because the pins' common mode follows P through the 1 kOhm sources, and with the slope 0.0215 over a 20 mV common-mode step but 0.0245 over 4 mV. The model now takes the slope over a 4 mV step at a balancing code and P's share from R1 and the source, (8/17) (R1 + Rs)/(R1 + Rs/17), which puts its gain at ff_hot within about 0.3 % of the dc bench.

## The routed clock tree drew current in power-down

The first netlist through the stock OpenROAD flow drew 6.6 uA in the powerdown bench at ff_hot, against 0.60 uA for the plain synthesis and the limit of 5 uA. CLK keeps running while the channel sleeps, so every buffer ahead of the clock gate switches in sleep, and the stock tree placed twelve clkbuf_16 and balancing delay buffers there. The flow now builds the tree from clkbuf_2 without insertion-delay balancing, and hold repair covers the skew. The routed netlist draws 0.85 uA, and both corners keep positive setup and hold slack (`signoff sim signoff/capo_null.toml powerdown --corner ff_hot` and the flow bench, 2026-12-25, commit 7d6cbea).

## The input pair lost its headroom at fs_hot

At fs (fast PMOS, slow NMOS), 1.71 V and 110 C with the common mode at 0.3 V the pair of the first release had 0.21 V across it against a saturation voltage of 0.25 V, and its output conductance rose to 39 uS against a transconductance of 150 uS. The pair's source sits at P + |VGS,p| and its drain at the mirror's gate voltage, so its margin is P + |Vtp| - VGS,n of the loads. The lvt threshold of the pair falls to 0.15 V there while the loads' gate stays at 0.48 V, so the margin was negative. Single-device runs at fs_hot (ngspice with the kit's fs models, 2026-12-25) showed why sizing alone cannot help: in strong inversion the pair's saturation voltage grows with its overdrive, so the margin does not depend on the pair's size, and the loads would need a W/L near 500 to pull their gate down by the missing 0.14 V. A forward body bias of 0.3 V on the loads in an isolated p-well lowered their gate by 0.07 V only, with 0.17 uA of junction current at 110 C. The loads and the second stage are the same device, so a lower gate voltage on X alone would have left Y, and with it the Y side of the pair, where it was.

The first stage is now folded. The pair's drains go to the folding nodes FX and FY, which are the sources of two nfet_01v8_lvt cascodes of 10/1 and the drains of the mirror devices (80/4). The cascodes' gate VC comes from one bias unit through 40 kOhm of res_high_po onto a diode-connected replica of the cascodes, so FX and FY sit near the resistor's drop, 0.14 V at ss_cold and 0.20 to 0.25 V hot, and the pair keeps 0.45 V at fs_hot. Two pfet_01v8 sources of 16/4 feed the cascodes' drains, X (the mirror's gate) and Y (the second stage's gate). With the cascodes the two mirror devices see the same drain voltage whatever X and Y are, so the systematic offset of the first release (-2.3 mV at ff_hot, code 62 at fs_hot) is gone and the dc bench's search ends on code 31 at every corner. The open-loop gain rises to 87 to 95 dB over the output and common-mode ranges (loop bench, extracted core).

Five things failed on the way, each on `signoff sim` runs of the loop, trim and channel benches or on make crossings (schematic first, then the extracted core):

| Change | Result | Outcome |
|---|---|---|
| Cascode sources of 8/4 (3 uA), Cc of 10 x 10 um | phase margin 60.4 degrees at ff_hot with OUT at 1.16 V, because the folding nodes' pole (cascode gm over about 0.3 pF) sat near 25 MHz | sources of 16/4 (6 uA) |
| sources of 16/4, Cc of 10 x 10 um | 62.0 degrees worst | Cc of 12 x 12 um: 71.7 degrees on the schematic, 66.6 on the extracted core, whose wiring adds 68 fF to each folding node |
| Cc of 12 x 12 um | 59.6 degrees at the crossing of ss, 1.71 V and -20 C with low resistors and capacitors, common mode 0.3 V and OUT at 1.16 V (make crossings), where the first release had 62.8 | Cc of 13 x 13 um: 64.6 degrees there, 70.8 to 81.4 degrees at the sign-off corners with the common mode at 0.3 V (extracted core) |
| trim DAC unchanged | step 0.245 mV at fs_hot against the row's 0.25 mV, 8 % larger than before at every corner | the DAC's bias diode of 50 copies in place of 48: 0.207 to 0.235 mV, and a range of 6.43 mV each way at ss_cold, 3.4 times the untrimmed sigma of 1.86 mV that the model's block runs give |
| anti-windup clamp alone | trimmed offset -0.31 mV at fs_hot (nominal), because the clamp's leakage at OUT = REF is nulled by the search as offset and gone in normal mode | a device matched to the clamp from X to REF cancels it at OUT = REF: -0.09 mV |

The centring cell stays at one trim step, but for another reason. With the open-loop gain near 90 dB the finite-gain term is below 0.03 mV. A series source at the op-amp's input, swept in a copy of the channel bench's deck (nominal circuit, 2026-12-25, ngspice outside signoff), showed that the transient search decides as if its comparator threshold sat near -0.1 mV of residual at tt, ss_cold and ff_hot (wrap points between -0.16 and -0.07 mV), while the ideal dc search of the dc bench ends within half a step of zero. Half a step centres the ideal residual and the other half this decision offset. Its cause was not found.

## A looser step bound flipped the search's closest decisions

The channel bench was made cheaper by relaxing its step control. ngspice lowers trtol from 7 to 1 for the whole run when the circuit holds XSPICE devices, and every bench runs with reltol = 1e-4 from the configuration. The settings below were first tried on copies of the decks that `signoff sim signoff/capo_null.toml channel` wrote for the circuit of commit a72b957 (extracted core), run with ngspice 45 outside signoff on 2026-12-25. Time points are those of the nominal run at tt.

| reltol | trtol | Time points | Outcome |
|---|---|---|---|
| 1e-4 | 1 | 12735 | reference |
| 1e-3 | 1 | 6980 | same codes at tt and ss_cold, wake-up 3.5 ns longer, not run on samples |
| 1e-4 | 7 | 7621 | tt sample 2 trims to code 35 (-0.075 mV) in place of 34 (-0.269 mV) |
| 1e-3 | 7 | 4491 | ss_cold nominal trims to code 33 (+0.060 mV) in place of 32 (-0.137 mV) |
| 1e-4 | 1 for 50 ns from each rise of STROBE, 50 elsewhere | 6878 | tt nominal trims to code 32 (-0.297 mV) in place of 33 (-0.090 mV) |
| 1e-4 | 1 for 50 ns from each rise of STROBE, 7 elsewhere | 8943 | kept |

Three effects were found. In tt sample 2 the last decision had OUT 1.65 mV above REF, close to that sample's latch offset, and the latch took 14.5 ns to resolve against 7 to 9 ns for the other decisions. With trtol 7 it resolved the other way. A run at reltol = 1e-5 and trtol 1 gave code 34, as the reference did, so the tight bound is needed while the latch resolves. At ss_cold with both settings loosened, the latch's tail node, which floats while the clock is low, was left at -0.35 to -0.67 V after a decision where the reference holds about 0.72 V, and a later decision, with OUT 17 mV above REF, came out low. With either setting alone the tail stayed within 10 mV of the reference. Outside the decisions the bound sets how well OUT is integrated up to the strobe. On the decisions within 30 mV of REF in tt sample 2, OUT - REF at the strobe differed from the run at reltol = 1e-5 by at most 0.022 mV in the reference and 0.030 mV at trtol 7, but by up to 0.1 mV at 20. At 50 it moved by 0.52 mV in the tt nominal run and turned its last decision, which the reference takes 0.55 mV below REF.

The bench now runs at trtol 7 and holds trtol 1 for 50 ns from each rise of STROBE, by stopping and resuming the transient, and reltol stays at 1e-4. The tests of the step control run it on a stand-in strobe. On the 42 runs of `signoff sim signoff/capo_null.toml channel --corner C --samples 3` at tt, ss_cold and ff_hot (nominal, both ends of the input and common-mode ranges, and samples 1 to 3 at 0, 40 and 60 mV), before and after the change, both searches end on the same code in every run, the trimmed offset agrees within 1e-6 mV, the output error and the active current agree in all six printed digits, and the wake-up moves by at most 7.8 ns, which is within the 10 ns step bound of the deck. A run costs 24.3 to 26.1 CPU s in place of 35.9 to 38.7 CPU s on the design machine.

## The dc bench's sweep lost its direct convergence

With the folded first stage, a dc run at tt took 15.7 CPU-s under `signoff sim`, against 5.7 s with the first release's op-amp, and the four-corner CI took 58.2 CPU-minutes against 47.4 for the three-corner CI of commit 9541134. signoff runs ngspice with `set ngbehavior=hsa`, and in that mode each of the 39 points of the closed-loop sweep failed its direct Newton iteration and went through dynamic gmin stepping. The same deck without the compatibility mode converged directly in 4 s. The failure did not move with tighter or looser tolerances, an iteration limit of 1000, KLU, sweep steps down to 0.1 mV, a 1 MOhm load on Y, a cascode of another length or type, or ideal stand-ins for the cascode bias, the cascode sources, the clamps, the trim DAC, the latch and the switches (copies of the dc deck of the tt run, 2026-12-25).

The cause lies in ngspice and in the loop's gain together. In HSPICE compatibility mode, ngspice's .dc does not continue each point from the last one, as it does by default, but solves it as a new operating point from the devices' junction guesses. From those guesses the folded op-amp in its closed loop of about 90 dB never converges directly: an operating point took 580 Newton iterations, against 36 with the loop opened at M, and 37 with nodesets on X and Y within a few millivolts of the solution (nodesets 30 mV off did not help). The first release's op-amp, at about 70 dB, converged directly from the same guesses, so its sweep was cheap in either mode. The cause was isolated on copies of the tt dc deck outside signoff on 2026-12-26, with signoff's start-up file.

The sweep is now a transient ramp of the source difference at 1 mV a second, read every 2 mV, so that each point starts from the last one. At that rate the 2 pF load carries 32 pA. Against the .dc sweep of the same deck, OUT agreed within 2 nV and every step gain within 7e-7, and a dc run at tt costs 6.8 CPU-s in place of 21.6 on the same machine. A first try held each level for 1.9 ms after a 0.1 ms step, and its points differed from the .dc sweep by up to 1.2 uV. A ramp of 1 mV a millisecond lagged by a constant 0.93 uV, which spoiled the first step's gain by 6e-4. The trim search stays a series of operating points. A transient that counted through the 64 codes at one code a second was tried for it: it found the same code, but the DAC's bit buffers switch within millivolts of their input, so each code change cost hundreds of rejected steps and the run took 200 s. The searches of the dc and loop benches and the model's offset samples now set `option noopiter`, which skips the direct attempt and goes straight to gmin stepping: the same solutions to all ten printed digits in a sixth fewer iterations. The search no longer runs an operating point just to read the supply, and the model's offset samples alter the trim sources in place of a reset (1.78 to 1.21 CPU-s a sample, the same offsets).

## Device bypass in the channel bench

After the dc bench, the channel bench's 80 runs were most of CI's CPU time. Their device evaluations take about three quarters of each run, and most devices (the DAC's units, the bias, the network) move little between steps. The channel bench now runs with ngspice's device bypass outside the latch's decisions and without it through them, in the same windows as trtol. On the 33 runs of `signoff sim signoff/capo_null.toml channel --corner tt,ss_cold,fs_hot --samples 2` (nominal, both ends of the input and common-mode ranges, and two samples at 0, 40 and 60 mV), both searches ended on the same code in every run, the trimmed offset moved by at most 5.3 uV, the output error by at most 0.07 mV, the wake-up by at most 20 ns (two steps of the deck's step bound) and the active current by 0.012 uA, for 22 % less CPU time. Bypass is an approximation: at reltol = 1e-5 the tt nominal run without it reads the same figures as at 1e-4, and with it the output error moves by 5.3 uV in place of 30 uV. Bypass through the whole run, decisions included, was not run on samples.

## The bias current followed the threshold mismatch of its core

The first-release beta multiplier had a mirror of two pfet_01v8 of 2/1 and a pair of one nfet_01v8 of 2/2 against four, with about 40 mV between their gate voltages. One unit's current on the bias bench over 20 mismatch samples (`signoff sim signoff/capo_null.toml bias --samples 20`, schematic, 2026-12-26) had a sigma of 13.0 % at tt, 15.5 % at ss_cold, 10.2 % at ff_hot and 10.6 % at fs_hot. With the project's bias rows added, the same bias put 4, 5, 3 and 2 of 10 samples outside 10 % of the corner's nominal tail current.

A threshold error dV in the pair moves the current by dI/I = dV / (dVGS - 1/(gm/ID)1 + 1/(gm/ID)2), and a mirror ratio error e adds e/(gm/ID)1 to dV. The denominator is near the gate-voltage difference in weak inversion and half of it in strong inversion, so the fix is area and a mirror of low gm/ID rather than a deeper inversion. The output path (two copies of the diode into one channel unit) added the mismatch of two more small devices.

The core now runs 10 uA a branch. The pair is one nfet_01v8 of 12/3 against eight (ratio 1:8, 36 um2 each), the mirror two pfet_01v8 of 6/4 a side near gm/ID 6, and the resistor res_high_po 1.41 x 39 um. Two copies of the pair's unit sink 20 uA into four channel units in parallel, which set PB. Over 20 samples the tail current's sigma is 1.9 % at tt, 2.3 % at ss_cold, 1.4 % at ff_hot and 1.5 % at fs_hot, and no sample is more than 5 % from its nominal. A resistor of 1.41 x 40 um, tried first, left the nominal 2 to 4 % below the first release's at the cold corners. The start-up takes 0.27 to 0.42 us from EN (0.07 to 0.12 us before), because the pair's gates now carry about 3 pF, and the channel draws about 34 uA more (171 against 137 uA at tt).

## The charge of S_fb moved OUT before each decision

The cause of the search's decision offset, which the centring cell had absorbed, was found with a deck of one search bit: a long settle cycle at code 32, a preceding amplify and decide, then the bit's settle, amplify and decide, with CAL, AMP and STROBE from sources, a series source at the op-amp's non-inverting input to set the residual, and nothing else of the channel changed. Each point was found by bisection on the series source (ngspice outside signoff, tt, 0 mV, netlists that `signoff sim` wrote, 2026-12-26). After a preceding bit with a residual of -1 mV, OUT read 0.2075 V at the decision with the transistor switches and 0.1983 V with ideal switches, and the threshold moved by about -0.13 mV of residual. An ideal comparator in place of the latch read the same OUT as the StrongARM. As S_fb opens at each amplify start, half of its channel charge lands on M, which the gate capacitance holds until S_cm closes, and the op-amp integrates the dip.

A half-width dummy (nfet_01v8_lvt, 0.5/0.15) with drain and source on M, switched by its own inverter on the opposite edge, takes that charge back. With it OUT read 0.1986 V, within 0.3 mV of the ideal switches. With the offset gone, the centring cell is one unit (half a step) again.

What stays is the memory of the previous bit. The settle cycle lasts three of its time constants (33 over 2 pi GBW), so OUT keeps a few percent of the previous bit's excursion. After a residual of -0.3 mV the bit read high above +0.040 mV, and after +0.3 mV above -0.017 mV, about +0.01 mV on average. A longer settle costs 0.2 us of wake-up for each bit that gets it, against 0.7 us of margin at ss_cold, for an error a tenth of the old offset, so the memory stays and the model leaves it out.

S_sh carried 6 uA at 60 mV between the pins, and its drop added 50.6 mV of start error D for every volt between the sources (model settle runs, tt), 3 mV at 60 mV, which moved the decision by D/(33 + K), about -0.03 mV. Twelve devices in place of six halve it, and the dc bench read the same gain with either at ff_hot and fs_hot (15.988 and 15.991). The model now takes D at no input and its slope, so its search sees the input's share.

## OUT swings before DONE

At each enable OUT rises to 1.4 to 1.75 V and falls to 0.02 to 0.14 V before the search (channel bench, every run of CI at commit 210b8ef). The second stage's load units turn on with the bias while Y still sits near ground from its power-down clamp, and the first stage lifts Y only once the tail and the cascode gate have come up, about 0.2 us later (tt, waveforms of the channel deck). When CAL rises, the loop pulls OUT towards REF and it undershoots to near ground. It was left as it is, because the load and the tail share PB, so delaying the load needs a bias path of its own, and a clamp on OUT would have to stay out of normal mode. OUT is specified from DONE on, and the channel bench prints OUT's extremes between each enable and its DONE.

## Device bypass moved OUT across the settling band

The first 30-sample record of this release's circuit read a wake-up of 6.26 us at ff_hot, 0 mV, sample 20, and 5.75 and 5.35 us at samples 21 and 16, where every other run took 5.1 to 5.3 us. OUT had settled within 50 ns of DONE and then wandered by 0.46 mV peak to peak, and one excursion at 14.55 us left the band of 0.2 % of 0.2 V. The same deck rerun outside signoff with device bypass off wandered by 0.005 mV, and with trtol at 1 and bypass on still by 0.49 mV, so bypass alone made it: a device that skips its evaluation carries its last current until its terminal voltages move past the tolerance, and the closed loop, 17 times the op-amp's input, shows the jump at OUT. The first release's record, run without bypass, had no such run, and the check of bypass on 33 runs had not met one.

Bypass now stays off from the last decision of each search until the next search's first decision, so the offset windows and the settling after DONE run without it. A channel run took 44.5 CPU-s against 35.4 with bypass through the settling and 50.8 with none (that deck, alone), and the record was run again on the fixed bench.

## Runs voided when the logic answers an edge

In the 30-sample record of this release's circuit, 9 of the 90 runs at ss_cold (samples 1, 20 and 30 at 0 and 60 mV, and sample 27 at 0, 40 and 60 mV) stopped with "time reversal in Icarus Shim VPI" about 1 ns after the first fall of EN (7.201 us). ngspice rejected an analog step after d_cosim had already run Icarus to the step's end, and d_cosim cannot take Icarus back, so signoff voids the run. The first release's bias gave none in 360 runs, and the same deck with that bias in place of the new one ran clean, so the new bias's power-down sets the step that is rejected. EN falling over 20 ns instead of 2 ns cleared the nine runs, but in CI it moved the rejection to runs at every corner, and was taken back. The samples stay in doc/mismatch.md as failed, with their reason. No run of CI meets it (the offset rows sample ss_cold at 40 mV only, on seeds 1 to 10), and it is open.

The cause was the logic's output delay in the d_cosim model, 0.1 ns. d_cosim runs Icarus only once an analog step has converged, and an output that Icarus makes inside that step is posted at once if the step ends within the output delay of it. Otherwise d_cosim cuts the step back to just after the output and ngspice solves it again. At 0.1 ns nearly every output event that followed an input edge cut its step, and where the shorter step then failed to converge at a busy edge (EN's fall with the bias powering down, and CAL's rise once the trim DAC was drawn), ngspice retried it from before the time that Icarus had reached. The drawn trim DAC made the nominal channel run at tt fail this way at CAL's first rise (1.5 us), and the nominal run at tt with only the op-amp and the bias drawn failed at EN's fall. The output delay is now 1 ns, the d_cosim default and below the routed netlist's clock-to-output of 2.3 to 3.0 ns at the flow's slow corner, so an output lands in the step that carries its input, and the nominal run at tt and ss_cold sample 1 at 0 mV, each voided before, ran clean (`signoff sim`, 2026-12-26).

## The model's channel run lost its logic in one clone

In a fresh-clone CI run in /tmp/ci.30WHfn, the model bench's channel run at every corner ended without DONE, and its log read "/tmp/ci.30whfn/main/build/logic/capo_null_cal.vvp: Unable to open input file". ngspice lowers the case of the d_cosim model's path, and the model's decks carried the project's absolute path in place of $ROOT, so any clone under a folder name with capitals lost its logic. Earlier CI runs had drawn lower-case folder names. The model now links the project into each run folder under the lower-case name project and writes that relative path, as signoff does for the channel bench.

## The latch's buffered enable drove EN

SPICE does not tell case apart, so the net en that the latch's second enable inverter drives was the port EN itself, and that inverter fought the channel's enable pin through the whole first release. It came to light when the drawn latch had one net fewer than the schematic in LVS. The buffered enable is now the net enl, in the schematic and in the layout.

## The first latch layout decided 0.8 mV off

The first drawing of the latch moved the trimmed offset to 0.80 mV at tt (code 35), because its trip point sat at +65 mV at OUT. The clock and reset buses ran from the core to the shared risers past ob more closely than past oa (clkb 2.0 fF on ob against 0.2 fF on oa, rst 1.7 fF against 0.1 fF), and each femtofarad of imbalance moves the trip point by about 15 mV. The core's own nets now run on tracks mirrored about the axis and rise on metal3 at mirrored places, and the trimmed offset is -0.074 mV at tt (channel bench, signoff/latch.toml).

## First drawings of the leaves broke the kit's rules

The shared row primitive placed the contacts of narrow strips 0.06 um from the ends of their local interconnect, where the kit asks for 0.08 um on two adjacent sides, and a res_high_po of 0.35 um drew its rpm and metal1 heads narrower than the kit allows. The second stage (30 fingers of 10 um) and the trim DAC's diode (50 fingers) left n-diffusion more than 15 um from a substrate tap (LU.2). The contacts now sit 0.08 um in, narrow resistors get the minimum rpm and pad, and both long devices are split into islands of ten fingers with taps between them.

## The trim DAC's drain buses moved the search's decisions

With every leaf drawn, the trimmed offset of 30 samples at ss_cold with 0 mV at the pins ran from -0.02 to +0.52 mV, about 0.17 mV above the same samples with the DAC as a schematic, and the nominal run at tt ended one code higher (+0.142 mV against -0.074 mV). Removing groups of the DAC's extracted capacitors from that run found the cause in the coupling between the drain buses of different bits (about 250 fF in all, 69 fF from D5 to D4 alone), which ran side by side 0.3 um apart along every row of the array. As a trial bit moves its drain node from X to Y, that coupling carries charge into the other side through the drain nodes parked there, and it shifted the decision threshold by most of a step; at half the coupling the nominal run already returned to the schematic's code. Every bus of the unit array now has a VSS line beside it and the drain risers are spread out, which brings the coupling between drain buses to 52 fF and the nominal offset back to -0.074 mV (`signoff sim signoff/trim_dac.toml channel --corner tt`). The array grew from 11,126 to 17,603 um2.

That change alone left the 30 samples at ss_cold 0.145 mV above the schematic's on average. Ten samples at ss_cold with one leaf drawn at a time (the others as schematics) put it on the switches, whose leaf alone raised the mean by 0.25 mV, and removing the extracted capacitors of the switches one group at a time found a single one: 0.28 fF from the dummy's gate drive gfbn to M. The dummy sat at the end of its row nearest the gate track, which ran along M's strap. Each amplify start then put about 0.5 fC more on M than the dummy's own channel takes back, which pushed every search one step high. With the dummy at the far end of the row the coupling is 0.024 fF, and the nominal run at ss_cold with 0 mV returns to the schematic's -0.048 mV.


## The channel bench's drift moved the offset by half a step

The channel bench's third enable refreshes the code after a current drawn from Y in sleep moves the op-amp's offset. The first source drew 20 nA, taken as one unit of the trim DAC, and the refresh at tt kept its code: the offset after it read +0.036 mV against -0.074 mV after the search, half a step higher. One step of the code moves one unit from X to Y, and the first stage's mirror carries the unit taken from X over to Y as well, so a step is about two units at Y. The source now draws 40 nA, and the refresh at tt lowers the code by one and ends at -0.073 mV (`signoff sim signoff/capo_null.toml channel --corner tt`, 2026-12-26).

## CTS hung a dummy load on the free-running clock

With the named ports and KEEP, the rerun flow's netlist drew 1.26 uA in the powerdown bench at ff_hot, against 0.80 uA before (`signoff sim` of the powerdown bench, 2026-12-26). CTS had hung a dummy bufinv_8 on the part of the clock tree ahead of the clock gate, which toggles in sleep, and it drew 0.36 uA of the logic's 0.98 uA in a deck of the gate netlist alone at tt and 110 C. The flow now builds the tree with `-dont_use_dummy_load`, and the bench reads 0.878 uA with the logic cleared and 0.861 uA with the trim held at ff_hot.

## The phase margin at a cold crossing with low passives

With every leaf extracted, the crossings record puts the phase margin at the crossing slow_cold_rc_low (ss, resistors and capacitors low, 1.71 V, -20 C) at 60.07 deg with OUT at REF + 0.64 V, and at 59.39 deg with 60 mV at the pins and the common mode at 0.3 V (59.85 deg at 0.5 V), against 60 deg for the project's row phase_margin_ranges (make crossings, 2026-12-26). The extracted leaves cost about 10 degrees against the schematic leaves at every corner, half of it the core and half the wiring of the other leaves on P, M, FB and OUT, and low passives at the slow, cold corner leave the least margin. It stands in signoff/pending; no change has been tried yet. A larger Cc or Rz would restore the margin at the cost of crossover frequency, which the search's amplify gain and the wake-up depend on.
