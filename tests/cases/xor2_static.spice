* xor2_static: static CMOS XOR2 from sg13_hv devices, for the characteriser tests
.subckt xor2_static A B Y VDD VSS

* input inverters
XNA AN A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XPA AN A VDD VDD sg13_hv_pmos w=1.2u l=0.40u
XNB BN B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XPB BN B VDD VDD sg13_hv_pmos w=1.2u l=0.40u

* pull-down when A equals B
XN1 Y A N1 VSS sg13_hv_nmos w=0.6u l=0.45u
XN2 N1 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XN3 Y AN N2 VSS sg13_hv_nmos w=0.6u l=0.45u
XN4 N2 BN VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* pull-up when A differs from B
XP1 P1 A VDD VDD sg13_hv_pmos w=1.2u l=0.40u
XP2 Y BN P1 VDD sg13_hv_pmos w=1.2u l=0.40u
XP3 P2 AN VDD VDD sg13_hv_pmos w=1.2u l=0.40u
XP4 Y B P2 VDD sg13_hv_pmos w=1.2u l=0.40u
.ends xor2_static
