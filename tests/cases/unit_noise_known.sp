known thermal noise of kit res_high_po units in series with the pin

* {units} kit units carry the pin into an ideal gain, and one more unit at 0.1 V gives their resistance
.param gain=16
vinp sp 0 dc 0.42 ac 1
vinn inn 0 0.38
xr1 sp mid 0 sky130_fd_pr__res_high_po w=2.85 l=34
xr2 mid inp 0 sky130_fd_pr__res_high_po w=2.85 l=34
* a noiseless short takes the second unit out for a one-unit run, because the kit's files break .if
rbypass mid inp {units == 1 ? 1e-3 : 1e15} noisy=0
eout out 0 inp inn {gain}

vmeasure measure_s 0 0.1
vsense measure_s measure_a 0
xmeasure measure_a 0 0 sky130_fd_pr__res_high_po w=2.85 l=34

.control
set num_threads=1
op
let r_unit_ohm = 0.1 / abs(i(vsense))
echo "r_unit_ohm = $&r_unit_ohm"
.include benches/measure/input_noise.inc
.endc
.end
