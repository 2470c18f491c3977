* beta-multiplier bias with start-up and power-down

.subckt bias VDD VSS EN PB

* enable buffer
* minimum size, each output drives only a few small gates
Xbuf1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.1218 pd=2.26 ps=1.42
Xbuf2n eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf2p eni enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.1218 pd=2.26 ps=1.42

* core mirror, 10 uA a branch
* two devices a side for a common-centroid pair; l=4 puts them near gm/ID 6, so their
* mismatch reaches the current only through 1/(gm/ID) of xmn1, about a tenth as much as the pair's
Xmp1a n1 pc VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmp1b n1 pc VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmp2a pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmp2b pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* core pair, ratio 1:8, one unit in the centre of a 3 by 3 array in the drawing
* unit 36 um2 at gm/ID near 14, so its threshold sigma (0.56 mV) is about 0.6 % of the
* gate-voltage difference less its 1/(gm/ID) terms, near 0.09 V
Xmn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2a pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2b pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2c pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2d pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2e pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2f pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2g pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmn2h pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 0.1 V over near 10 kOhm sets 10 uA a branch at tt
Xrs nr VSS VSS sky130_fd_pr__res_high_po w=1.41 l=39

* PB output
* two copies of the diode sink 20 uA into four channel units
Xmo1 PB n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmo2 PB n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* four channel units in parallel, so the diode's own mismatch moves every unit by half as much
Xmpb1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpb3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmpb4 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* s is set high while disabled and is pulled low once the core diode conducts,
* so the kick stops by itself and no current flows in this group afterwards
* minimum size, it only presets s
Xsset s eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long and narrow, so s trips only once n1 nears its operating point
Xsdet s n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kickb = nand(s, eni), minimum size
Xnandp1 kickb s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandp2 kickb eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandn1 kickb s nk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnandn2 nk eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tens of uA into the 3 pF of pair gates on n1
Xinject n1 kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* minimum size, they only hold nodes at the rails
Xcpc pc eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice as wide, it pulls up the 0.5 pF load on PB
Xcpb PB eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.1218 pd=2.26 ps=1.42
Xcn1 n1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
