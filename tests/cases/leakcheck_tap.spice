* leakcheck_tap, a supply-only cell with no devices
.subckt leakcheck_tap VDD VSS
C0 VDD VSS 30a
.ends leakcheck_tap
