let ifinal = i(vunit)[length(i(vunit)) - 1]
let ibias_ua = ifinal * 1e6
* the channel's bias current: the mean final current of the eight tail units
let tail_ua = i(vtail)[length(i(vtail)) - 1] * 1e6 / 8
let band = abs(i(vunit) / ifinal - 1)
let enrel = v(en) / v(vdd)
meas tran ten when enrel=0.5 rise=1
meas tran tband when band=0.02 cross=last
meas tran ipd avg i(vblk) from=0.2u to=0.95u
let startup_us = (tband - ten) * 1e6
let ipd_ua = ipd * 1e6
print startup_us
print ibias_ua
print tail_ua
print ipd_ua
