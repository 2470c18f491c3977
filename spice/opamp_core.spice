* capo-null op-amp core: input pair, mirror loads, folded cascodes and their sources, miller compensation

.subckt opamp_core VSS VDD TAIL PB VC INP INN X Y OUT

* input pair, n-well on the common source
* wl 100 um2 keeps the pair's own offset sigma near 1.1 mV (10.9 mV um)
xpa FX INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=18.125 as=7.25 pd=127.9 ps=51.16 $ 0.4 uA/um, gm/ID 10 at tt in the gm/ID tables; l=2 keeps gm1 high enough to leave the output floor within one search cycle
xpb FY INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=18.125 as=7.25 pd=127.9 ps=51.16 $ matched to xpa

* mirror, gates on the cascoded diode node x, drains on the folding nodes
xna FX X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=4 ad=29 as=11.6 pd=202.9 ps=81.16 $ 0.3 uA/um at l=4 with the pair and cascode currents, gm/ID near 16 in the gm/ID tables; l=4 for flicker and matching
xnb FY X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=4 ad=29 as=11.6 pd=202.9 ps=81.16 $ matched to xna

* folded cascodes
* the pair's drains sit on the folding nodes fx and fy, near 0.2 V, rather than on the mirror's
* gate voltage, so the pair keeps about 0.45 V where an lvt threshold of 0.15 V (fs_hot) left it none
xcx X VC FX VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=4 ad=1.45 as=5.8 pd=11.16 ps=44.64 $ 0.6 uA/um, weak inversion, least vdsat under y
xcy Y VC FY VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=4 ad=1.45 as=5.8 pd=11.16 ps=44.64 $ matched to xcx
xtx X PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=5.8 as=2.32 pd=42.9 ps=17.16 $ near 6 uA; 64 um2, because its mismatch against xty adds straight to the offset
xty Y PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=5.8 as=2.32 pd=42.9 ps=17.16 $ matched to xtx

* miller compensation with a left-half-plane zero
xrz Y ZC VSS sky130_fd_pr__res_high_po w=1.41 l=14 $ a standard kit width, near 3.5 kOhm, above 1/gm2 at every corner
xcc ZC OUT sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ bottom plate on OUT, near 0.34 pF, loop crossover 3 to 5.5 MHz, below the poles of the folding nodes

.ends opamp_core
