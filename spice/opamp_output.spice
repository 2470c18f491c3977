* capo-null op-amp output side: tail, cascode bias, second stage, power-down and clamps

.subckt opamp_output VDD VSS EN PB CAL REF TAIL VC X Y OUT

* enable buffer
xinv_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.25, an l=0.15 pfet leaks 0.1 uA/um at 110 C
xinv_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static gate

* tail, 8 units of 5 uA (2.5 uA/um at l=1, gm/ID near 6.5 in the gm/ID tables)
xt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xt3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xt4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xt5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xt6 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xt7 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xt8 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* cascode gate, one bias unit into a resistor over a replica of the cascodes
* the folding nodes sit near the resistor's drop, which tracks the bias resistor: 0.14 V cold to 0.25 V hot
xvcf VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xvcr VC VCK VSS sky130_fd_pr__res_high_po w=0.35 l=39 $ near 40 kOhm, the bias resistor's width
xvcd VCK VCK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=4 ad=1.45 as=3.625 pd=11.16 ps=27.9 $ replica of xcx
xvcoff VC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the cascodes off in power-down

* second stage, its gate voltage keeps the cascode xcy saturated above the folding node fy
xm2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1.5 nf=30 ad=52.2 as=43.5 pd=370.44 ps=308.7 $ 0.2 uA/um, near weak inversion, so it stays saturated down to OUT = REF at ff_hot; no wider, because its gate at y slows the recovery from the output floor in the search
* second-stage load, 12 units of 5 uA
* 60 uA rather than 120 uA raises gm/ID of the second stage and its gain at OUT = REF
xl1 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl2 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl3 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl4 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl5 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl6 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl7 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl8 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl9 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl10 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl11 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xl12 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit

* power-down clamp on the second-stage gate
xpd Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off when enabled, small leakage on y

* anti-windup clamp, calibration only
* with OUT near ground xm2 is in triode and the first stage winds y up, so the next settle cycle
* of the search starts far from balance. xclamp takes current from y into OUT once OUT falls well
* below REF, and its gate is held at ground outside calibration so that normal mode never sees it.
xcalp CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=2 ad=0.24 as=0.12 pd=2.26 ps=1.42 $ l=0.25 for low leakage
xcaln CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static gate
xcfeed CF PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
xcon VG CALB CF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the reference in calibration
xcoff VG CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the clamp off in normal mode and power-down
xcref VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 0.5 uA/um, weak inversion, so the clamp falls e-fold for every 45 mV of OUT at ff_hot
xclamp Y VG OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the reference: 3.4 uA at OUT = 0, 0.4 uA at 0.1 V and 30 nA at REF (ff_hot); w=2 still left the search on one code at 0 mV
* xclamp still carries about 30 nA with OUT at REF, which the search would null as offset and normal
* mode would then show (-0.2 mV at fs_hot). xclampx takes the same current from x, so the two cancel there.
xclampx X VG REF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xclamp

.ends opamp_output
