Trim search read every decision as high
=======================================

The first trim runs put every flip point at the top of the bisection range.
The decision was computed in the ngspice control block as
``let decision = v(dout)[...] > supply / 2``. In a ``let`` line ngspice
takes ``>`` as an output redirection, so the line wrote a file named
``supply`` and assigned the DOUT voltage itself, which is never exactly zero.
The behavioural test path drove DOUT to exactly 0 V, so the test passed.

Fix: the comparison is written ``gt``, and the test path's DOUT low level is
1 mV, so the test fails if the redirection comes back.

Runs: trim bench at tt without mismatch; tests/trim.test.
