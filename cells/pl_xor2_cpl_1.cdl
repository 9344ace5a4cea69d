* pl_xor2_cpl_1: CPL XOR, dual rail in and out
.SUBCKT pl_xor2_cpl_1 A A_N B B_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
* pass network to X_N (A xnor B)
MN0 X_N B A VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
MN1 X_N B_N A_N VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
* pass network to X (A xor B)
MN2 X B A_N VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
MN3 X B_N A VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
* restoring pair
MP0 X_N X VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
MP1 X X_N VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1 m=1
* output inverters, pull-down favoured
MN4 Y X_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP2 Y X_N VDD VDD sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MN5 Y_N X VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP3 Y_N X VDD VDD sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
.ENDS
