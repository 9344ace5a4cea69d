* pl_tap: well and substrate tie
.SUBCKT pl_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
