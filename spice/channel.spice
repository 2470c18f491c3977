* capo-null analog channel: every block wired, the calibration controls as cmos inputs

.include bias.spice
.include opamp.spice
.include trim_dac.spice
.include switches.spice
.include network.spice
.include latch.spice

.subckt channel VDD VSS EN INP INN REF OUT CMP T5 T4 T3 T2 T1 T0 HALF CAL AMP STROBE

xbias VDD VSS EN PB bias
xop VDD VSS EN PB CAL REF P M OUT X Y opamp
xdac VDD VSS EN PB T5 T4 T3 T2 T1 T0 HALF X Y trim_dac
xsw VDD VSS CAL AMP QP QN FB M P switches
xnet VSS INP INN QP QN P FB REF OUT network
xlatch VDD VSS EN STROBE OUT REF CMP latch

* estimated wire loads
cw_out OUT VSS 30f $ op-amp to pin, network and latch
cw_pb PB VSS 50f $ bias to op-amp and dac
cw_p P VSS 8f $ network tap to the op-amp gate
cw_m M VSS 8f $ switch to the op-amp gate
cw_fb FB VSS 8f $ network to the switch
cw_ref REF VSS 20f $ pin to network and latch
cw_x X VSS 5f $ dac to the mirror
cw_y Y VSS 5f $ dac to the second stage

.ends channel
