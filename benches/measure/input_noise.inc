ac lin 1 10k 10k
let gain_pins = abs(v(out) / (v(inp) - v(inn)))
set gain_pins_text = "$&gain_pins"
noise v(out) vinp lin 1 10k 10k
setplot noise1
let en_v = onoise_spectrum / $gain_pins_text * 1e9
echo "en_nv = $&en_v"

* the spectrum for plots, on its own sweeps
ac dec 10 10 10meg
let gain_sweep = abs(v(out) / (v(inp) - v(inn)))
set gain_plot = $curplot
noise v(out) vinp dec 10 10 10meg
setplot previous
let en_spectrum = onoise_spectrum / {$gain_plot}.gain_sweep * 1e9
wrdata noise_spectrum.txt en_spectrum
