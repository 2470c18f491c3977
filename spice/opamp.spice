* capo-null op-amp: the matched first stage and the output side

.include opamp_core.spice
.include opamp_output.spice

.subckt opamp VDD VSS EN PB CAL REF INP INN OUT X Y
xcore VSS VDD TAIL PB VC INP INN X Y OUT opamp_core
xout VDD VSS EN PB CAL REF TAIL VC X Y OUT opamp_output
.ends opamp
