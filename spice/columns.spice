* Four columns of sixteen cells with their row loads, precharge and write drivers

.subckt columns BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VPRE WSEL0 WSEL1 WSEL2 WSEL3 DIN SL SLB VDD VSS
xarray BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array

* bitline loads and wire of the other 112 rows
xrowload0 BL0 BLB0 SL SLB VDD VSS rowload
xrowload1 BL1 BLB1 SL SLB VDD VSS rowload
xrowload2 BL2 BLB2 SL SLB VDD VSS rowload
xrowload3 BL3 BLB3 SL SLB VDD VSS rowload

* precharge and equalise
xprecharge0 BL0 BLB0 PRE_N VPRE VDD VSS precharge
xprecharge1 BL1 BLB1 PRE_N VPRE VDD VSS precharge
xprecharge2 BL2 BLB2 PRE_N VPRE VDD VSS precharge
xprecharge3 BL3 BLB3 PRE_N VPRE VDD VSS precharge

* write drivers
xwrite0 BL0 BLB0 WSEL0 DIN VDD VSS write_driver
xwrite1 BL1 BLB1 WSEL1 DIN VDD VSS write_driver
xwrite2 BL2 BLB2 WSEL2 DIN VDD VSS write_driver
xwrite3 BL3 BLB3 WSEL3 DIN VDD VSS write_driver

* Word-line segment across the four columns, about 10 um of Metal1 at 0.2 fF/um.
* The rest of the cache row belongs to the word-line driver in the testbench.
xwire_wl0 WL0 VSS cparasitic c=2f
xwire_wl1 WL1 VSS cparasitic c=2f
xwire_wl2 WL2 VSS cparasitic c=2f
xwire_wl3 WL3 VSS cparasitic c=2f
xwire_wl4 WL4 VSS cparasitic c=2f
xwire_wl5 WL5 VSS cparasitic c=2f
xwire_wl6 WL6 VSS cparasitic c=2f
xwire_wl7 WL7 VSS cparasitic c=2f
xwire_wl8 WL8 VSS cparasitic c=2f
xwire_wl9 WL9 VSS cparasitic c=2f
xwire_wl10 WL10 VSS cparasitic c=2f
xwire_wl11 WL11 VSS cparasitic c=2f
xwire_wl12 WL12 VSS cparasitic c=2f
xwire_wl13 WL13 VSS cparasitic c=2f
xwire_wl14 WL14 VSS cparasitic c=2f
xwire_wl15 WL15 VSS cparasitic c=2f
.ends columns
