* capo-null op-amp core: input pair, mirror loads, miller compensation

.subckt opamp_core VSS TAIL INP INN X Y OUT

* input pair, n-well on the common source
* wl 100 um2 keeps the untrimmed offset sigma near 1.1 mV (10.9 mV um)
xpa X INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=18.125 as=7.25 pd=127.9 ps=51.16 $ 0.4 uA/um, gm/ID 10 and gm/gds 159 at l=2 in the gm/ID tables
xpb Y INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 ad=18.125 as=7.25 pd=127.9 ps=51.16 $ matched to xpa

* mirror loads
xna X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=14.5 as=5.8 pd=102.9 ps=41.16 $ 0.5 uA/um at l=4, gm/ID near 13.5 in the gm/ID tables; w/l 10 keeps the gate near 0.52 V at ff_hot
xnb Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=4 ad=14.5 as=5.8 pd=102.9 ps=41.16 $ matched to xna

* miller compensation with a left-half-plane zero
xrz Y ZC VSS sky130_fd_pr__res_high_po w=1.41 l=6.085 $ near 2/gm2
xcc ZC OUT sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ near 0.27 pF, gbw about 120 MHz

.ends opamp_core
