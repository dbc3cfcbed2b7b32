Drawn CDU input resistance above 1 kohm
=======================================

Cause: the first drawing of the cdu joined the tracks of every net that
spans several rows on a Metal4 spine at the far right of the cell, past the
longest row (about 350 um across). Loop nodes such as SGP, AP and BOP picked
up 150 to 250 fF of wire each, and the input resistance of the extracted cdu
peaked at 1090 ohm at tt and 1025 to 1349 ohm over the five corners (worst
at sf_hot), against the specification's 1 kohm. The schematic gives 413 ohm
at tt on the same bench.

Fix: each spine now stands just right of the last stub of its own net, clear
of other spines and of the capacitor stubs, and the rows that the plan does
not name hold at most six devices. The cell shrank from 62,400 to
44,400 um2 and the input resistance came down to 517 to 711 ohm (worst at
sf_hot).

Run: `signoff run signoff/sense_amp.toml` (rin_cdu on the extracted cdu,
every corner), before and after the change.
