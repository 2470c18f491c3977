ac lin 1 10k 10k
let gain_pins = abs(v(out) / (v(inp) - v(inn)))
set gain_pins_text = "$&gain_pins"
noise v(out) vinp lin 1 10k 10k
setplot noise1
let en_v = onoise_spectrum / $gain_pins_text * 1e9
echo "en_nv = $&en_v"
