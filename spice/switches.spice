* calibration and feedback switches

.subckt switches VDD VSS CAL AMP QP QN FB M P

* cal buffer
* logic pmos use l=0.25 because l=0.15 pfet_01v8 leaks about 0.1 uA/um at ff 110 C
XCIN calb CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XCIP calb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length
XCGN gsh calb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 0.2 pf of gate
XCGP gsh calb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 0.2 pf of gate

* s_sh, nmos only
* a pfet_01v8_lvt side conducts too little at 0.3 to 0.53 V to pay for its capacitance
* twelve in parallel: at 60 mV between the pins six put 3 mV on the settle phase's start error D
* through their drop (tt), and twelve halve it; their leakage left the gain at 110 C unchanged
XSH1 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH2 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH3 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH4 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH5 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH6 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH7 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH8 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH9 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH10 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH11 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve
XSH12 QP gsh QN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of twelve

* amp buffer
XAIN ab AMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XAIP ab AMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length
XAON aa ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XAOP aa ab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length

* non-overlap, cross-coupled nor
* gfb closes s_fb while AMP is low, gcm closes s_cm while AMP is high
XFBN1 gfb aa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XFBN2 gfb dcm VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XFBP1 fb1 aa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length
XFBP2 gfb dcm fb1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length
XCMN1 gcm ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XCMN2 gcm dfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XCMP1 cm1 ab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length
XCMP2 gcm dfb cm1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length

* delay chains set the dead time
XDF1N df1 gfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
XDF1P df1 gfb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for delay
XDF2N dfb df1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
XDF2P dfb df1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for delay
XDC1N dc1 gcm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
XDC1P dc1 gcm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for delay
XDC2N dcm dc1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for delay
XDC2P dcm dc1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for delay

* s_fb and s_cm
XSFB FB gfb M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kohm class, small load on M

* s_fb's channel charge, half of it onto M as it opens at each amplify start, moved OUT by about 9 mV
* before the decision; a half-width dummy on M, switched the other way, takes that half back
XFBIN gfbn gfb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast edge, in step with gfb
XFBIP gfbn gfb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length
XDFB M gfbn M VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xsfb
XSCM M gcm P VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kohm class, small load on M

.ends switches
