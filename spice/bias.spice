* beta-multiplier bias with start-up and power-down

.subckt bias VDD VSS EN PB

* enable buffer
* minimum size, each output drives only a few small gates
Xbuf1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuf2n eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf2p eni enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* core mirror
* channel unit at 2.5 uA, gm/ID 10 at L=1, see the gm/ID tables
Xmp1 n1 pc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmp2 pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core pair, ratio 1:4
* gm/ID 13 at L=2 for 2.5 uA, see the gm/ID tables
Xmn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four copies of the diode, gm/ID 19 at L=2
Xmn2a pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn2b pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn2c pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmn2d pc n1 nr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 27.8 kOhm (high_po is near 325 ohm/sq here) sets 2.5 uA a branch, trimmed for 5.0 uA in a unit at tt
Xrs nr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=27

* PB output
* two copies of the diode sink 5 uA, so PB slews its 0.5 pF load without loading the core
Xmo1 PB n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmo2 PB n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the channel unit itself, gm/ID 7 at L=1 for 5 uA, see the gm/ID tables
Xmpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* tens of uA, charges the 0.2 pF on n1 in a few ns
Xinject n1 kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* minimum size, they only hold nodes at the rails
Xcpc pc eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice as wide, it pulls up the 0.5 pF load on PB
Xcpb PB eni VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcn1 n1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
