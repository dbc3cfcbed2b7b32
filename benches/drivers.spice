* Bench drivers and loads, on the bench supply

* logic input through a kit buffer
.subckt tb_driver a y vddb vss
xbuf y a vddb vss sg13g2_buf_2
.ends

* row driver with the other 124 cells of its row: 248 access gates of about
* 0.65 fF and 190 um of Metal2 at about 0.2 fF/um
.subckt tb_wordline a y vddb vss
xbuf y a vddb vss sg13g2_buf_16
xrow y vss cparasitic c=200f
.ends

* DOUT into a kit inverter and 10 fF of wire
.subckt tb_load a vddb vss
xinv y a vddb vss sg13g2_inv_1
xwire a vss cparasitic c=10f
.ends
