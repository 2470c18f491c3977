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
