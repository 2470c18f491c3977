* capo-null op-amp: tail, second stage and power-down around the core

.include opamp_core.spice

.subckt opamp VDD VSS EN PB INP INN OUT X Y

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

xcore VSS TAIL INP INN X Y OUT opamp_core

* second stage, same device type as the loads so that y rests at the mirror voltage
xm2 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=1.5 nf=1 ad=87 as=87 pd=600.6 ps=600.6 $ 0.2 uA/um, near weak inversion, so it stays saturated down to OUT = REF at ff_hot; no wider, because its gate at y slows the recovery from the output floor in the search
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

.ends opamp
