known loop for the loop-gain measurement: integrator, one pole and a loaded return path

* {unity} is the integrator's unity-gain frequency and {pole} the second pole, in Hz;
* the integrator's dc gain is 1 mS times {rdc}
.param vac=1 iac=0
gint 0 n1 mfwd 0 1m
cint n1 0 {1m / (6.283185307 * unity)}
rint n1 0 {rdc}
epole n2 0 n1 0 1
rpole n2 out 1k
cpole out 0 {1 / (6.283185307 * 1k * pole)}
* inverting return with 1 kOhm source resistance into a 10 kOhm forward input
eret n4 0 out 0 -1
rret n4 mret 1k
rin mfwd 0 10k
vinj mfwd mret dc 0 ac {vac}
iinj 0 mfwd dc 0 ac {iac}

.control
set num_threads=1
.include benches/measure/loop_gain.inc
.endc
.end
