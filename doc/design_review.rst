Design review
=============

The plan of capo-null was reviewed before any circuit was designed, and a second review of the plan followed. A review of the first channel's schematic found the cases D1 to D5, and S1 was found while closing them. F1 was found while taking the logic through the OpenROAD flow, and M1 and M2 while building the model. A review of the first release, run at corners and mismatch samples beyond the sign-off set, found E1 to E4. A review of the folded first stage, run on mismatch draws that CI does not use, found H1 to H5. Drawing the other leaves found L1 to L5. P2 and P3 come from the review of the plan for trim retention, L6 and L7 from the 30-sample record of the drawn channel, L8 from its crossings record, and L9 from a review of the documents. The table keeps each failing case that held, its severity, the fix and the run that covers it. Figures are from ``signoff sim`` runs of the benches in benches/ on 2026-12-25, with the op-amp core extracted from its layout and the other blocks as schematics with junction areas and estimated wire loads, unless a row names the schematic of the first cut. Runs that do not exist yet are named as later work, and the part that they need stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - The distributed poly-to-substrate capacitance of R2 (about 0.35 pF on 128 kOhm), the 1 kOhm source and S_fb in series with the gate at M take the loop down to 45 to 55 degrees of phase margin.
     - serious
     - A cap_mim_m3_1 of about 250 fF (11 x 11 um) across each R2 (OUT to FB and P to REF), sized on the loop bench. Compensation is sized for the feedback factor with the 1 kOhm source.
     - Loop bench with the 1 kOhm sources, the switches block and the substrate terminal of every unit, on the extracted core. Phase margin 70.7 degrees at tt, 74.5 at ss_cold and 68.4 at ff_hot, at least 66.3 over 0 and 60 mV and both ends of the common mode, and the crossings of doc/crossings.md. signoff/opamp_core.toml judges the core alone. The measurement is tested on the known loop in tests/cases/loop_known.sp.
   * - R2
     - With a pfet_01v8 pair the tail has no headroom at ss_cold (P at 0.54 V, 1.71 V), and loads with a high gate voltage leave the pair out of saturation at ff_hot.
     - serious
     - pfet_01v8_lvt pair with its n-well on the common source, and nfet_01v8_lvt loads of W/L 10 with a second stage of the same type. The first cut with loads of W/L 6.5 did lose the pair at ff_hot (closed-loop gain 15.05), which is recorded in the design failures.
     - dc and channel benches at every corner and both ends of the common mode (project rows gain_cm_ends and function_ranges), and the crossings of doc/crossings.md at 1.71 V, -20 C with INP at 0.53 V and at ff, 1.71 V and 110 C with 0.3 V. At ff_hot the pair now has 0.45 V across it with the common mode at 0.3 V (see D2).
   * - R3
     - A short input pair gives 63 to 73 dB of open-loop gain, which adds 0.2 to 0.3 mV to the offset read at OUT = 0.84 V.
     - serious
     - Long devices from the gm/ID tables (pair 50/2, mirror 80/4, second stage 300/1.5) gave 59 to 72 dB in the first release, short of the plan's 76 dB. The folded first stage of case E1 raises it to 87 to 95 dB over the output and common-mode ranges at every corner, on the extracted core, so the term falls below 0.03 mV.
     - Project row open_loop_gain (loop bench, a0_db at least 76 dB at 0 and 60 mV and both ends of the common mode, every corner); the offset rows on the channel bench at 0, 40 and 60 mV.
   * - R4
     - About 20 flip-flops on the running 5 MHz clock, logic leakage at 110 C and a d_cosim that draws no current would hide a power-down current near 5.3 uA.
     - serious
     - The kit clock gate sky130_fd_sc_hd__dlclkp enabled by the synchronised EN. The powerdown bench holds the logic as its gate-level netlist of kit cells beside the analog blocks.
     - Powerdown bench at ff_hot, 0.60 uA with the clock running, in sleep after DONE and in sleep entered in the middle of a search, and at most 0.60 uA at every crossing.
   * - R5
     - A symmetric SR latch rests at its metastable point in simulation with EN low and draws tens of microamps.
     - serious
     - The SR latch is forced to CMP = 0 while EN is low, and the StrongARM is clocked by STROBE and EN together.
     - Powerdown bench at ff_hot (0.60 uA in all).
   * - R6
     - The offset budget closed only on paper: noise gain 33 in the settle phase, the latch offset, a short amplify phase, the residue of the code change and a step that grows with temperature.
     - moderate
     - Three cycles a bit, S_sh of 15 to 21 Ohm, latch input devices of 6.4 um2. The trim bench reads a step of 0.182 mV at tt, 0.147 mV at ss_cold and 0.238 mV at ff_hot (at most 0.25 mV, project row trim_step), and a range of 4.56 mV each way at ss_cold, short of the plan's 5.3 mV and listed in signoff/pending.
     - Offset rows with 10 samples at each corner and at 0 and 60 mV, the 30-sample run of doc/mismatch.md, and the trim bench. cal_yield comes with the model.
   * - R7
     - With EN as the only reset, a runt EN pulse can reset some flip-flops and not others, and a supply ramp with EN high leaves a random state.
     - moderate
     - Only the two synchroniser flip-flops take EN. The others are cleared from the synchronised EN (see C1). EN must be low while VDD ramps.
     - tests/cases/cosim_smoke.sp runs a sleep after DONE and a sleep in the middle of a search followed by a fresh search. The logic bench (rows logic_bench, logic_cases and logic_reset) runs the RTL in Icarus around behavioural models of the op-amp and latch, with power-up under EN high from the unknown state and from four seeded states, EN dropped at seven points of a search, nine low and five high runt pulses on EN, and the reset test on the RTL and on the Yosys netlist. ``signoff sim signoff/capo_null.toml logic --corner tt`` on 2026-12-25 at commit 38dad94 gave 0 failures in 105 cases and no unknown output after reset, from the RTL and the gate netlist.
   * - R8
     - Load flicker at L = 2 um refers 38 to 45 nV/rtHz at 10 kHz, which takes the total to 46 to 53 nV/rtHz.
     - moderate
     - Loads of L = 4 um.
     - Noise bench at tt and 110 C, 39.1 nV/rtHz with the network's own noise (see D3). The loop bench carries the mirror pole.
   * - R9
     - No planted circuit fault moved a figure of the model.
     - moderate
     - The Cc-area slip is aimed at the loop bench and at the GBW and settling that the model takes from its block runs. It is a patch to the layout script's size table and the schematic (tests/faults/cc_quarter.patch), so the extracted core carries it.
     - [[fault]] cc_quarter on phase_margin: 51.3 to 55.1 degrees with the patch. The model bench with the patch applied to a copy (``signoff sim signoff/capo_null.toml model --corner ff_hot,tt``, 2026-12-25, commit 48ec435 with the patch, extracted core) moves the GBW from 67.6 to 98.3 MHz at ff_hot and from 72.3 to 116.5 MHz at tt, the settling time constant of the hand-over step from 13.5 to 43.9 ns at ff_hot (28.2 ns at tt either way), the model's wake-up from 5.101 to 5.255 us at ff_hot and from 5.178 to 5.172 us at tt, and the model's loop phase margin from 67.5 to 47.0 degrees at ff_hot. The transistor wake-up moves with it (5.126 to 5.217 us at ff_hot), so model_agreement still holds (+0.73 %) and no second fault entry is needed.
   * - C1
     - The clock gate stops the clock that a synchronous reset from the synchronised EN would need, so sleep never resets the sequencer and a later enable finds DONE high or resumes a search.
     - serious
     - Every gated flip-flop is cleared asynchronously while the synchronised EN is low. That enable only changes at a clock edge, so the release is synchronous.
     - Channel bench: second enable after a sleep from DONE, whose figures fail unless DONE falls in sleep and a whole search runs again. Powerdown bench: sleep after DONE and from the middle of a search, with DONE and CAL read low in sleep. tests/cases/cosim_smoke.sp: mid-search sleep and a fresh search.
   * - C2
     - With a two-cycle wait the MSB can be decided before the bias and op-amp settle when EN rises just before a clock edge at ss_cold, and later bits cannot undo it.
     - moderate
     - Four wait cycles, so the MSB settle starts at least 1.2 us after EN (the bias settles within 0.13 us at every corner) and the wake-up budget becomes 5.4 us.
     - Channel bench: offset from an enable 10 ns before a clock edge, wake-up from an enable 5 ns after one (5.22 us worst, at ss_cold).
   * - D1
     - Trimmed and held at ff_hot, a step of the pins from 0 to 4 mV gave an incremental gain of 15.52 (14.04 near 0 mV at 0.3 V common mode), because the second stage was in triode with OUT near REF. The dc bench read its gain between 10 and 50 mV and missed it.
     - serious
     - Second stage 300/1.5 on 12 load units (60 uA at tt), near weak inversion, so it stays saturated at OUT = REF. It is no wider, because its gate at Y slows the recovery of the search from the output floor (see the design failures). The dc bench trims the op-amp at 0 mV (OUT within 1.7 mV of REF) and reads the worst incremental gain over every 2 mV step of 0 to 60 mV at the pins, both ends included.
     - dc bench, gain row at every corner and the project row gain_cm_ends at 0.3 and 0.5 V: 15.900 (ff_hot, 0.5 V) to 16.026 (ff_hot, 0.3 V) on the extracted core. The measurement is tested on a stand-in channel with a known curved output in tests/cases/gain_known.sp.
   * - D2
     - At ff_hot with 0.3 V common mode the op-amp lost about 14 dB of gain, and the dc bench's a0_db (81 dB) did not measure it. The pair had 0.26 V across it, equal to its saturation voltage, because the lvt threshold falls to 0.20 V and the constant-gm bias raises the current by 45 %. The extra closed-loop gain came from the pair's offset moving with the common mode at P, which the secant read as gain.
     - serious
     - Loads 80/4, which hold their gate near 0.46 V and give the pair 0.32 V at ff_hot and 0.3 V (a 50/3 pair gave more, but recovered too slowly in the search, see the design failures). a0_db is dropped from the dc bench, and the loop bench reads the open-loop gain from its series injection at M, where P is quiet, trimmed, at 0 and 60 mV and at both ends of the common mode. On the extracted core it reads 58.9 dB at ff_hot and 0.3 V with OUT at REF (48.9 dB before) and 64.9 dB at 1.16 V, 66.8 to 70.3 dB at ff_hot and 0.5 V, and 68.6 to 71.8 dB at tt and ss_cold. The common-mode dependence that lifted the closed-loop gain remains at ff_hot and 0.3 V (16.026, within the row). The plan's 76 dB stays out of reach and is listed in signoff/pending.
     - Loop bench with the vdiff and vcm sweeps (project row phase_margin_ranges), a0_db printed at every point. The measurement is tested on the known loop with a finite dc gain.
   * - D3
     - The noise figure was thought to leave out the network, because the kit's res_high_po would be noiseless in ngspice.
     - serious
     - None needed. In the installed kit the noiseless model lines of res_high_po are commented out, and each unit makes its thermal noise in .noise. The noise bench's breakdown at tt and 110 C showed R1 at 16.9 nV/rtHz and R2 at 4.7 nV/rtHz, R1 within 0.1 % of sqrt(4kT 2 R1) referred to the pins. Adding noise resistors would count it twice. The figure is 39.1 nV/rtHz with the final 50/2 pair.
     - tests/cases/unit_noise_known.sp: one kit unit reads sqrt(4kTR) at 27 and 110 C within 1e-6, two units read sqrt(2) higher, and a missing kit fails. It fails if a kit update makes the unit noiseless.
   * - D4
     - The trimmed offset was shifted: -0.30 mV nominal at tt, 30 samples between -0.03 and -0.42 mV.
     - moderate
     - The channel bench now runs at 0, 40 and 60 mV. At 0 mV the search leaves -0.11 mV at tt and -0.01 mV at ss_cold, within half a step, and HALF moves the offset the way a higher code does (trim bench). The shift grows with the input to -0.31 mV at 60 mV, which is the finite-gain term -(OUT - REF)/A0. The cell that DONE turns on now carries one step, so the expected offset is centred over 0 to 60 mV at tt and ss_cold. Over 30 samples the trimmed mean is +0.01 mV at 0 mV and -0.26 mV at 60 mV at tt (-0.16 mV at 40 mV, -0.28 mV before), and the untrimmed offset is printed beside the trimmed one (sigma 1.83 mV at tt). ff_hot has outliers from case S1. With the folded first stage of case E1 the finite-gain term falls below 0.03 mV, and the same cell of one step now centres the search's own decision offset of about -0.1 mV (see E1).
     - Channel bench: offset row (10 samples), offset_input_ends (10 samples at 0 and 60 mV), offset_ranges; the 30-sample run of make mismatch.
   * - D5
     - Rz was res_high_po at w = 1 um, which is not a kit width, so Magic could not draw or extract it as drawn.
     - moderate
     - Rz is a 1.41 x 14 um bar (3.5 kOhm), drawn straight in the core's layout.
     - LVS of the drawn core in signoff/opamp_core.toml (match).
   * - S1
     - Found while closing D1 and D2. After a trial code with a residual of -2 mV or more, the settle phase parks OUT near ground and the second stage is in triode, so the op-amp does not leave the floor within the next 200 ns settle cycle, and a small positive residual of the next trial is read as negative. The bit is kept and the trimmed offset lands two or three steps high.
     - serious
     - Fixed by an anti-windup clamp in the op-amp, active only while CAL is high. An nfet_01v8 of 5/1 from Y to OUT, with its gate on a diode of 10/1 fed by one bias unit, takes the first stage's current away from Y once OUT falls well below REF (3.4 uA with OUT at ground, 0.4 uA at 0.1 V and 30 nA at REF, ff_hot). An ideal clamp on Y removed the failure first, which showed that the cause is the winding up of Y. With the clamp and the trim DAC's bias diode of l=0.5 (see the design failures), the 30-sample run of make mismatch (doc/mismatch.md, commit af33bc3) gives -0.33 to +0.17 mV at ff_hot and -0.43 to +0.14 mV over all three corners at 0, 40 and 60 mV. The 30 nA that the clamp carries at OUT = REF moved the trimmed offset at ff_hot by about -0.2 mV until a matched device from X to REF cancelled it (see M2 and E1), and the untrimmed offset read in the wait phase falls short of the true one below about -1 mV there, so the datasheet takes the untrimmed offset from the model bench's normal-mode block runs.
     - Offset row and offset_input_ends on the channel bench (10 samples at every corner in CI); the 30-sample run of make mismatch at 0, 40 and 60 mV. The design failures hold the offset sweep with a series source that maps the failing window, and the clamp sizes that were tried. With the folded first stage the same sweep, from -7 to +7 mV of added offset in steps of 0.5 mV at ff_hot and fs_hot (58 runs of the nominal channel, 2026-12-25), trimmed every point to -0.24 to +0.15 mV.
   * - F1
     - Found while taking the logic through the stock OpenROAD flow. CLK runs through sleep, and the stock clock tree put twelve clkbuf_16 and balancing buffers ahead of the clock gate, so the routed logic drew 6.6 uA in the powerdown bench at ff_hot against the limit of 5 uA.
     - serious
     - The tree is built from clkbuf_2 without insertion-delay balancing, and the flow's hold repair covers the skew. The routed netlist draws 0.85 uA at ff_hot, and setup and hold slack stay positive at the slow and fast corners.
     - Powerdown bench, which holds the netlist that the flow placed and routed; the flow bench (rows flow_violations, flow_derate and the four slack rows).
   * - M1
     - Found while building the model. The network's ratio R2/R1 has a mismatch of 0.18 % at one sigma (100 network samples at each corner), and the finite open-loop gain already took 0.5 to 0.7 % off the gain, so the model's draws put 0.6 % of parts at tt, 0.5 % at ss_cold and 4.4 % at ff_hot outside the 1 % gain limit somewhere over 0 to 60 mV. The gain row is judged on the nominal circuit, so no bench of CI saw this.
     - serious
     - Fixed with case E2 (R1 from eight units on each side, ratio mismatch 0.09 %) and case E1 (open-loop gain near 90 dB, finite-gain error near 0.05 %). Network units of 5.73/68 were tried first and are in the design failures.
     - Project rows gain_mismatch and gain_yield (see E2); doc/model_yield.md.
   * - M2
     - Found while building the model. The model's search does not contain the 30 nA that the anti-windup clamp carries at OUT = REF, so at ff_hot it put the mean trimmed offset at +0.08 mV where the transistor channel read -0.22 mV (nominal, 40 mV).
     - minor
     - Fixed in the circuit with case E1. A device matched to the clamp, from X to REF, takes the same current at OUT = REF, so the search no longer nulls it as offset (-0.31 mV before and -0.09 mV after at fs_hot, nominal, with a centring cell of half a step). The model and the transistors now agree within 0.05 mV at every corner.
     - Model bench in CI (model.trimmed_mean_mv beside model.channel_transistor_offset_mv).
   * - E1
     - At fs (fast PMOS, slow NMOS), 1.71 V, 110 C and a 0.3 V common mode the pair's drain sat at the mirror's gate voltage (0.49 V) with its source at 0.71 V, so it had 0.21 V against a saturation voltage of 0.25 V. The open-loop gain fell to 54 dB, the dc gain ran from 15.83 to 16.29, the nominal search ended on code 62 with -3.65 mV untrimmed, two of ten mismatch samples trimmed outside 0.6 mV (-1.23 to +0.56 mV), and one output error reached -21 mV. The margin P + abs(Vtp) - VGS,n is a difference of PMOS and NMOS thresholds, so skew removes it.
     - serious
     - The first stage is folded: the pair drains into the sources of two nfet_01v8_lvt cascodes (10/1), whose gate sits one bias unit's drop over 40 kOhm above a replica, so the folding nodes stay at 0.14 to 0.25 V and the pair keeps 0.45 V at fs_hot. pfet_01v8 sources of 16/4 feed the cascodes. The cascodes give both mirror devices the same drain voltage, so the systematic offset is gone (dc search on code 31 at every corner) and the open-loop gain is 87 to 95 dB. Cc grew to 13 x 13 um for the folding nodes' poles and the slow, cold crossing with low passives, a device matched to the anti-windup clamp cancels its leakage at OUT = REF, and the DAC unit is 4 % smaller so that the step stays at 0.235 mV at fs_hot. The trim range was not widened (6.43 mV each way at ss_cold, against 6.05 to 6.10 before). The tail keeps 0.40 V against a saturation voltage of 0.22 V at sf, -20 C, 1.71 V with the common mode at 0.5 V (operating point, schematic). The search's recovery from the output floor (case S1) was swept with a series source at the op-amp's input from -7 to +7 mV at ff_hot and fs_hot (58 runs of the nominal channel): every point trimmed to -0.24 to +0.15 mV, with none of the errors of two or three steps of case S1. The design failures hold the attempts.
     - fs_hot is a locked sign-off corner, so every row runs there in CI, the offset rows over 10 mismatch samples. Project row open_loop_gain. The skewed crossings of doc/crossings.md (sf and fs at -20 and 110 C, 1.71 and 1.89 V, both ends of the common mode).
   * - E2
     - R1 was two units on each side and carried about 94 % of the variance of R2/R1, so the ratio mismatch was 0.18 % at one sigma on top of a finite-gain error of 0.5 to 0.7 %. The dc bench over 30 mismatch samples read 15.864 to 16.074 (0.15 % inside the limit at tt), and the model put 3.4 % of parts at ff_hot outside 1 %.
     - serious
     - Each half of R1 (R1o and R1i) is two strings of two 2.85/34 units in parallel, so R1 keeps two units' value and spreads its mismatch over eight units on each side. Every unit is its own instance with its own mismatch draw. The model's ratio mismatch falls from 0.18 to 0.09 %, and the extra substrate capacitance costs about 0.3 degrees of phase margin with the feed-forward capacitors unchanged. The open-loop gain of case E1 takes the finite-gain error down to about 0.05 %.
     - Project rows gain_mismatch (dc bench, 10 mismatch samples at every corner) and gain_yield (model, 1000 draws within 1 % at every corner, at least 99.9 %); doc/model_yield.md (100,000 draws).
   * - E3
     - A fresh-clone CI run took 25 min 25 s and 151 CPU-minutes on another 8-core machine. The powerdown bench at ff_hot ran 16.5 minutes on one core and set the critical path, each of the 65 channel runs took 96 to 148 s, and the fourth corner and the drawn leaves of the next release add runs. `make sim CORNER=tt` ran five channel runs where the README describes one.
     - moderate
     - The powerdown bench starts from flip-flop presets (see E4), 474 to 91 CPU-s alone at ff_hot. The channel bench runs at trtol 7 outside the latch's decisions and at 1 for 50 ns from each rise of STROBE, with reltol 1e-4 kept: 23 to 26 CPU-s a run against 31 to 35 on this machine, with the same trim codes, offsets within 1e-6 mV and wake-ups within 8 ns on 42 runs at three corners with mismatch samples. The trim search alters the trim sources in place rather than resetting the deck. `make sim` pins the swept parameters, so it makes the one nominal run. The CI budget gives the CPU time of each bench from timed runs. In signoff's HSPICE compatibility mode ngspice solves every point of a .dc sweep from the devices' junction guesses, and the folded op-amp's closed loop reaches each only by gmin stepping, so the dc bench now sweeps by a slow transient ramp that continues each point from the last (step gains within 7e-7 of the .dc sweep). The searches skip the failing direct Newton attempt, and the channel bench runs with device bypass between the latch's decisions of each search (same trim codes on 33 runs at three corners, offsets within 5.3 uV). Bypass stays off after each search's last decision, because its errors moved OUT across the 0.4 mV settling band with no input (design failures).
     - Fresh-clone CI runs on one machine, one after the other, on 2026-12-26: 20 min 31 s and 120.4 CPU-minutes at commit 9541134 (three corners), 15 min 2 s and 103.3 CPU-minutes at commit 78c1fc2 (four corners, SIGNOFF PASS on both configurations). A second pair ran about a quarter slower: 18 min 7 s and 127.4 CPU-minutes at fe2423f (SIGNOFF PASS on both), then 22 min 12 s and 128.0 CPU-minutes at 9541134, whose opamp_core run was left out. tests/cases/decision_steps.sp for the step control; tests/test_bench_runs.py for the run counts and the budget table.
   * - E4
     - Run with reltol=1e-3, the powerdown bench's gate-level logic never raised DONE (0.8 uV before sleep), yet the bench printed supply_ua = 0.716 for its sleep after DONE. Nothing tied the figure to the state that its case names. The bench also simulated a whole search at gate level before its sleeps, 16.5 minutes of one core at ff_hot in a loaded CI run.
     - moderate
     - Each sleep case starts from .ic presets on the storage nodes of the routed netlist's flip-flops, in states that Icarus reads off the same netlist (the held state after DONE with trim 100101, and the settle cycle of the second trial with CAL high). The two cases run in turn with alterparam and reset, and the measurement prints no supply figure unless DONE (or CAL) was above 0.9 VDD before EN fell and both were below 0.1 VDD over the average. The deck keeps reltol=1e-4, because at 1e-3 the gate-level flip-flops lose their state at the first clock edge.
     - tests/cases/supply_known.sp in tests/test_bench_measures.py (right states with unequal currents in both orders, each wrong level before and in sleep, swapped cases, a missing signal, a missing run, an EN that never falls); tests/test_logic_presets.py; the powerdown bench at ff_hot (0.850 uA with the final circuit, 77 s of one core alone, and no figure with DONE preset low or at reltol=1e-3).
   * - H1
     - Found in the review of the folded first stage. The bias current moved with mismatch alone by 11 to 21 % at one sigma, and one draw in ten halved it, taking the wake-up and the search's margins with it. The beta multiplier's core devices were 2 and 4 um2 against a gate-voltage difference near 40 mV. The 30-sample record on that circuit (the channel and bias benches on seeds 1 to 30 at commit 0bfe3d3, 2026-12-26, with the first release's bias) reads a tail-current sigma of 12.5 % at tt, 14.9 % at ss_cold, 9.8 % at ff_hot and 10.3 % at fs_hot and extremes of -27 to +39 % of the corner's nominal.
     - serious
     - The core runs 10 uA a branch with a 1:8 pair of nfet_01v8 units of 12/3 and a mirror of two pfet_01v8 of 6/4 a side near gm/ID 6, so the pair's threshold mismatch is a small share of the 0.09 V that sets the current and the mirror's reaches it only through 1/(gm/ID) of the pair. Two copies of the pair's unit set PB through four channel units. The 30-sample record of this circuit (doc/mismatch.md) reads a sigma of 2.0 % at tt, 2.5 % at ss_cold, 1.5 % at ff_hot and 1.7 % at fs_hot and extremes of -6.2 to +6.2 %, and the worst wake-up there is 5.33 us at ss_cold (before, 5.32 us). The start-up row holds (0.27 to 0.42 us against 1 us). The model draws the bias current from 24 samples of the bias bench at its corner and scales K, the settling, the slew and the step with it. The design failures hold the first cut's sensitivity and the sizes.
     - Project rows bias_spread_tt, bias_spread_ss_cold, bias_spread_ff_hot and bias_spread_fs_hot on the bias bench (10 samples at each corner, each within 10 % of the corner's nominal tail current). On the first release's bias the same rows put 4, 5, 3 and 2 of 10 samples outside. The offset and wake-up rows over mismatch; the model's cal_yield and wakeup_lowest_bias_us; doc/mismatch.md.
   * - H2
     - Found in the review of the folded first stage. The cascode sources xtx and xty, whose current difference lands directly on the first stage's output, and the cascodes sat in the opamp parent, which the drawing plan draws without special matching.
     - serious
     - The cascodes and their sources are in opamp_core, whose ports are now VSS, VDD, TAIL, PB, VC, INP, INN, X, Y and OUT. layout/opamp_core.py draws the sources (pfet_01v8, four fingers of 4/4 each) as an ABBA over BAAB array with dummies in an n-well of their own on VDD, and the cascodes (nfet_01v8_lvt, four fingers of 2.5/1 each) as two rows of one island a device, crossed between the rows, with end dummies, beside the mirror. The core grows from 4967 to 6915 um2. The planted layout slip of one pair finger on the wrong drain is now tied to the pair alone, because the sources are also PMOS rows.
     - signoff/opamp_core.toml (DRC, LVS and the loop bench at four corners on the extracted core, with the planted pair-finger fault); every bench of the channel configuration simulates the extracted core, the offset rows over 10 samples at each corner among them.
   * - H3
     - Found in the review of the folded first stage. The trimmed offset at 60 mV sat 0.041 to 0.068 mV below the one at 0 mV, M swung by -3.7 and +1.3 mV at each amplify start, and a decision offset near -0.1 mV, of unknown cause, was absorbed by a centring cell of one whole step. The model had neither, so its trimmed mean sat 0.06 to 0.14 mV above the transistors'.
     - moderate
     - A deck of one search bit with the series source at the op-amp's input (design failures) isolated the parts. The charge of S_fb onto M at each amplify start moved OUT by 9 mV and the decision threshold by about -0.13 mV; a half-width dummy on M takes it back, and the centring cell is half a step again. S_sh's drop added 50.6 mV of start error D for every volt between the sources; twelve devices halve it at no cost to the gain. What stays is the few percent of the previous bit's excursion that OUT keeps after a settle cycle (about +0.01 mV of threshold on average, and 0.03 mV either way with the previous residual's sign), which the model leaves out, and the finite-gain and D terms at 60 mV, which the model carries. Mean shift between 0 and 60 mV over 30 samples: -0.040, -0.037, -0.045 and -0.031 mV at tt, ss_cold, ff_hot and fs_hot, against -0.024, -0.066, -0.095 and -0.072 mV on the first release's circuit (30-sample runs on seeds 1 to 30, commit 0bfe3d3). At 40 mV the model (doc/model_yield.md) reads -0.025, -0.028, -0.034 and -0.033 mV against the transistors' -0.011, +0.012, -0.037 and -0.015 mV (doc/mismatch.md), at most 0.040 mV apart (ss_cold), and at 0 and 60 mV at most 0.035 and 0.038 mV apart. Before, the model read +0.068 to +0.076 mV against -0.043 to +0.011 mV, 0.06 to 0.11 mV apart.
     - The shift between 0 and 60 mV and the model's trimmed means beside the transistors' in doc/mismatch.md and doc/model_yield.md; the model bench in CI prints trimmed_mean_0mv_mv, trimmed_mean_mv and trimmed_mean_60mv_mv at every corner.
   * - H4
     - doc/mismatch.md recorded the first release's circuit.
     - moderate
     - `make mismatch SAMPLES=30` ran again on this release's circuit, now at the four sign-off corners with 0, 40 and 60 mV at the pins and the bias bench on the same seeds, and records the shift between 0 and 60 mV, the bias and active currents' spread and the worst wake-up beside the offsets.
     - doc/mismatch.md (commit c467294). Four ss_cold samples (9 of 90 runs) are void there, because ngspice rejected a step after d_cosim had run Icarus past it as EN fell (design failures); that case is open.
   * - H5
     - Found in the review of the folded first stage. At each enable OUT swings to about 1.5 V and down to near ground before the search, and nothing said so.
     - minor
     - The second stage's load comes up with the bias while Y still sits at its power-down clamp, so OUT rises until the first stage lifts Y; then CAL pulls it towards REF. No change was made, because delaying the load needs a bias path of its own, and a clamp on OUT would have to stay out of normal mode. The pin tables of the README and the datasheet say that OUT is still settling when DONE rises, and the README's gives its range before DONE.
     - The channel bench prints out_max_before_done_v and out_min_before_done_v for every run, and the datasheet lists them at every corner. In the CI run of commit 210b8ef the nominal runs reached 1.56 to 1.61 V and fell to 0.020 to 0.048 V, and every channel run stayed between 0.019 and 1.73 V.
   * - L1
     - Found when the drawn latch had one net fewer than its schematic in LVS. The latch's second enable inverter drove a net en, which SPICE reads as the port EN, so through the first release that inverter fought the channel's enable pin.
     - moderate
     - The buffered enable is the net enl in spice/latch.spice and in layout/latch.py.
     - LVS of signoff/latch.toml (the layout keeps enl apart from EN), and the offset row of that configuration on the channel bench at four corners.
   * - L2
     - Channel runs stopped with "time reversal in Icarus Shim VPI" at EN's fall (tt, schematic leaves and drawn bias) and at CAL's first rise (tt, drawn trim DAC), and at ss_cold on mismatch samples before. With a logic output delay of 0.1 ns, d_cosim cut nearly every step that carried an input edge back to the output's time, and a failed retry of that shorter step went back behind Icarus.
     - serious
     - The d_cosim output delay is 1 ns, the model's default and below the routed netlist's clock-to-output of 2.3 to 3.0 ns at the slow corner, so an output lands in the step that carries its input (design failures).
     - Every channel run of CI, at four corners with mismatch samples, and 30 samples at ss_cold with 0 mV at the pins (`signoff sim signoff/capo_null.toml channel --corner ss_cold --samples 30 --at vdiff=0`, 2026-12-26).
   * - L3
     - The first drawing of the latch moved the trimmed offset to 0.80 mV at tt, because the clock and reset buses coupled into ob about ten times more than into oa and put the trip point 65 mV off.
     - serious
     - The core's own nets run on tracks mirrored about the latch's axis and rise on metal3 at mirrored places.
     - The offset row of signoff/latch.toml at four corners on the extracted latch, and every offset row of the channel configuration.
   * - L4
     - The drawn bias starts in 0.21 to 0.24 us where its schematic takes 0.27 to 0.42 us. Without its wiring capacitance the extracted bias takes 0.51 us at ss_cold, so the faster start comes from the wiring's coupling of the enable edge into the core, not from the start-up branch.
     - minor
     - None needed: the start-up branch alone starts the bias within 1 us, and the coupling only adds to it.
     - The start-up rows of signoff/bias.toml and of the channel configuration, and the extracted netlist rerun without its wiring capacitors (bias deck at ss_cold, 2026-12-26).
   * - L5
     - With the leaves drawn, the trimmed offset moved up by about 0.17 mV on average (30 samples at ss_cold, 0 mV, from -0.02 to +0.52 mV), because the trim DAC's drain buses of different bits coupled through each other into X and Y as each trial switched, and the switches' dummy on M took back too much charge.
     - serious
     - Every bus of the DAC's unit array has a VSS line beside it, and the drain risers are spread out. A second cause, 0.28 fF from the gate drive of S_fb's dummy to M in the drawn switches, raised the mean by 0.25 mV on its own; the dummy now sits at the far end of its row (design failures).
     - The offset row of signoff/trim_dac.toml at four corners, the offset rows of the channel configuration over 10 samples at every corner, and 30 samples at ss_cold with 0 mV at the pins (2026-12-26).
   * - P2
     - A refresh made of two one-step decisions can end only on the held code or two steps away, so an offset drift of one step ends 1.7 steps high with HALF, and a refresh from code 62 wraps to 0.
     - serious
     - The first decision moves the held code one step up or down, and the second keeps the new code or lowers it by one, as the search's last bit does. The code saturates at 0 and 63. A refresh then matches a full search for offset drifts of -1 to +2 steps.
     - The logic bench's refresh cases at held codes 0, 1, 62 and 63 with drifts of -2 to +1 steps of code against the reference search, and the planted fault keep_wrap (a code that wraps past 63), which the logic bench must catch; the model's refresh tests; the channel bench's third enable and the rows refresh_wakeup and refresh_offset at four corners over 10 samples.
   * - P3
     - With KEEP high, a search interrupted by EN kept its partial code, and the next full search started from it; a runt low on KEEP could clear TRIM but leave VALID.
     - serious
     - TRIM clears only while EN is low and VALID is clear, KEEP low clears VALID alone, and every search and refresh clears VALID when it starts; every full search loads 100000 in its first cycle.
     - The logic bench's cases of KEEP edges and runt pulses in every state and a search interrupted with KEEP high, and the reset test from the unknown state with KEEP low.
   * - L6
     - In the 30-sample record of the drawn channel with the refresh (doc/mismatch.md, commit 19a1cd0), the two fs_hot samples with the most negative untrimmed offsets (-2.09 and -1.95 mV) trim to -0.541 and -0.467 mV at 40 mV, and to -0.548 mV at 60 mV, about two steps below the other samples and 0.05 mV inside the row. No other corner comes within 0.2 mV of it. The model, which leaves out the second stage's wind-up at the output floor, puts the calibration yield at fs_hot at 99.97 %.
     - moderate
     - Open: the cause has not been isolated. The anti-windup clamp, which is strongest hot, acts on trials whose residual drives OUT towards ground, as these offsets do, and is the first suspect.
     - The offset rows at every corner in CI (seeds 1 to 10 hold at most 0.342 mV at fs_hot), and the 30-sample record.
   * - L7
     - In the same record the bias current's spread from mismatch is 2.3 to 3.8 % at one sigma over the corners (30 samples a corner, bias extracted), against 1.5 to 2.5 % on the schematic in the record of commit c467294. The extracted bias holds the schematic's devices and sizes, its shorted dummies carry no current, and its resistor is the same kit model.
     - minor
     - Open: the cause has not been isolated. Every sample stays within the 10 % rows (-6.9 to +5.6 % at ss_cold).
     - The rows bias_spread_tt, bias_spread_ss_cold, bias_spread_ff_hot and bias_spread_fs_hot in CI (10 samples a corner), and the 30-sample record.
   * - L8
     - At the crossing slow_cold_rc_low (ss, resistors and capacitors low, 1.71 V, -20 C) the phase margin with every leaf extracted is 60.07 deg at the nominal output and 59.39 deg with OUT at the top of its range, below the project's row phase_margin_ranges.
     - moderate
     - Open and in signoff/pending (design failures). No change tried yet; a larger Cc or Rz is the first candidate, checked against the search's amplify gain and the wake-up.
     - The crossings record (make crossings, doc/crossings.md); CI's loop rows at the four sign-off corners (66.0 deg at the least).
   * - L9
     - OUT was called valid once DONE is high, yet settles 0.21 to 0.31 us later; the datasheet's ten-sample untrimmed sigma read low.
     - minor
     - Pin tables and README's Calibration corrected; 30-sample sigma cited.
     - Channel bench, CI of 85211dc; doc/mismatch.md.
