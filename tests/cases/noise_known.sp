known input noise for the noise measurement: one resistor in series with the pin

* {resistance} alone is noisy, so the input noise is sqrt(4 k T R)
vinp sp 0 dc 0.42 ac 1
vinn inn 0 0.38
rsp sp inp {resistance}
eout out 0 inp inn {gain}

.control
set num_threads=1
.include benches/measure/input_noise.inc
.endc
.end
