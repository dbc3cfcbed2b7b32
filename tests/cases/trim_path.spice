* Behavioural stand-in of the sense path with a known offset, for testing the
* trim search only: 1.3 uA input offset, a DAC LSB worth 0.5 uA at the input.
* The bench currents show as volts across 1 ohm.
rbl bl0 0 1
rblb blb0 0 1
rpre pre_n 0 1meg
rzr zrst 0 1meg
rsae sae 0 1meg
rsel sel_n0 0 1meg
rtsel tsel_n 0 1meg
rdwl dwl 0 1meg
rt0 trim0 0 1meg
rt1 trim1 0 1meg
rt2 trim2 0 1meg
rt3 trim3 0 1meg
rhalf half 0 1meg
rib ibias 0 1k
bcode mcode 0 v = u(v(trim0) - 0.6) + 2 * u(v(trim1) - 0.6) + 4 * u(v(trim2) - 0.6) + 8 * u(v(trim3) - 0.6)
bdac mdac 0 v = 0.5 * (v(mcode) - 7.5 - 0.5 * u(v(half) - 0.6))
bdiff mdiff 0 v = (1 - u(v(dwl) - 0.6)) * (v(blb0) - v(bl0)) * 1e6
* DOUT low is 1 mV, not exactly zero, as a real latch leaves it
bdout dout 0 v = 0.001 + 1.199 * u(1.3 + v(mdac) - v(mdiff))
