* xor2_static_dual: static CMOS 2-input XOR on dual-rail inputs (4+4 transistors) for characteriser tests
.subckt xor2_static_dual A A_N B B_N Y VDD VSS
* pull-down: A and B both high, or both low
X0 Y A N1 VSS sg13_hv_nmos w=0.6u l=0.45u
X1 N1 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
X2 Y A_N N2 VSS sg13_hv_nmos w=0.6u l=0.45u
X3 N2 B_N VSS VSS sg13_hv_nmos w=0.6u l=0.45u
* pull-up: exactly one of A and B high
X4 Y A_N P1 VDD sg13_hv_pmos w=1.2u l=0.4u
X5 P1 B VDD VDD sg13_hv_pmos w=1.2u l=0.4u
X6 Y A P2 VDD sg13_hv_pmos w=1.2u l=0.4u
X7 P2 B_N VDD VDD sg13_hv_pmos w=1.2u l=0.4u
.ends xor2_static_dual
