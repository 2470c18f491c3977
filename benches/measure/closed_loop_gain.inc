op
set out1 = "$&v(out)"
let pins1_v = v(inp) - v(inn)
set pins1 = "$&pins1_v"
let amp1_v = v(xch.p) - v(xch.m)
set amp1 = "$&amp1_v"
alterparam vdiff=0.05
reset
op
let gain_v = (v(out) - $out1) / (v(inp) - v(inn) - $pins1)
let a0_v = (v(out) - $out1) / (v(xch.p) - v(xch.m) - $amp1)
let a0_db_v = 20 * log10(abs(a0_v))
echo "gain = $&gain_v"
echo "a0_db = $&a0_db_v"
