* The cells of bench trim
* colmux, extracted by Magic
.subckt colmux A B
c1 A B 1f
.ends
* bitcell
.subckt bitcell A B
r1 A B 1k
.ends
