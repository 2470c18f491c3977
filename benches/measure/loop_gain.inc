ac dec 40 10 1g
let tv = -v(mret) / v(mfwd)
let forward_db = db(v(out) / v(mfwd))
meas ac a0_db find forward_db at=20
set a0_text = "$&a0_db"
* gain-bandwidth from the forward gain at 1 MHz, on the integrator slope
meas ac forward_1meg find forward_db at=1e6
let gbw_v = 10^(forward_1meg / 20)
set gbw_text = "$&gbw_v"
set voltage_plot = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1g
let iy = i(vinj)
let ti = iy / (1 - iy)
let loop_gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
wrdata loop_sweep.txt loop_db loop_deg
meas ac fc when loop_db=0 fall=1
meas ac phase_fc find loop_deg at=fc
meas ac t0_db find loop_db at=1e3
let pm_v = 180 + phase_fc
let fc_mhz_v = fc / 1e6
echo "pm_deg = $&pm_v"
echo "fc_mhz = $&fc_mhz_v"
echo "t0_db = $&t0_db"
echo "a0_db = $a0_text"
echo "gbw_mhz = $gbw_text"
