* pl_buf_2: 3.3 V buffer, a pl_inv_1 stage into two fingers of pl_inv_1's devices
.SUBCKT pl_buf_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* input stage
MN0 X A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
MP0 X A VDD VDD sg13_hv_pmos w=1.20u l=0.40u ng=1 m=1
* output stage
MN1 Y X VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
MN2 Y X VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
MP1 Y X VDD VDD sg13_hv_pmos w=1.20u l=0.40u ng=1 m=1
MP2 Y X VDD VDD sg13_hv_pmos w=1.20u l=0.40u ng=1 m=1
.ENDS
