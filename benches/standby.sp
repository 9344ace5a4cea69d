* standby: supply and input-driver current of each cell, averaged over its legal input states

* Each cell type has its own supply and its own source for inputs held high, so that
* the power drawn from every source can be summed per type. Inputs held low sit at 0 V
* and draw no power.
vsupx vddx 0 {vdd}
vhighx hix 0 {vdd}
vsupm vddm 0 {vdd}
vhighm him 0 {vdd}

* pl_xor2_cpl_1 in its four legal states (A A_N B B_N Y Y_N VDD VSS)
x00 0 hix 0 hix y00 yn00 vddx 0 pl_xor2_cpl_1
x01 0 hix hix 0 y01 yn01 vddx 0 pl_xor2_cpl_1
x10 hix 0 0 hix y10 yn10 vddx 0 pl_xor2_cpl_1
x11 hix 0 hix 0 y11 yn11 vddx 0 pl_xor2_cpl_1

* pl_mux4_1 in its 64 states, state k with D0 D1 D2 D3 S0 S1 from bit 0 to bit 5 of k
xm00 0 0 0 0 0 0 ym00 vddm 0 pl_mux4_1
xm01 him 0 0 0 0 0 ym01 vddm 0 pl_mux4_1
xm02 0 him 0 0 0 0 ym02 vddm 0 pl_mux4_1
xm03 him him 0 0 0 0 ym03 vddm 0 pl_mux4_1
xm04 0 0 him 0 0 0 ym04 vddm 0 pl_mux4_1
xm05 him 0 him 0 0 0 ym05 vddm 0 pl_mux4_1
xm06 0 him him 0 0 0 ym06 vddm 0 pl_mux4_1
xm07 him him him 0 0 0 ym07 vddm 0 pl_mux4_1
xm08 0 0 0 him 0 0 ym08 vddm 0 pl_mux4_1
xm09 him 0 0 him 0 0 ym09 vddm 0 pl_mux4_1
xm10 0 him 0 him 0 0 ym10 vddm 0 pl_mux4_1
xm11 him him 0 him 0 0 ym11 vddm 0 pl_mux4_1
xm12 0 0 him him 0 0 ym12 vddm 0 pl_mux4_1
xm13 him 0 him him 0 0 ym13 vddm 0 pl_mux4_1
xm14 0 him him him 0 0 ym14 vddm 0 pl_mux4_1
xm15 him him him him 0 0 ym15 vddm 0 pl_mux4_1
xm16 0 0 0 0 him 0 ym16 vddm 0 pl_mux4_1
xm17 him 0 0 0 him 0 ym17 vddm 0 pl_mux4_1
xm18 0 him 0 0 him 0 ym18 vddm 0 pl_mux4_1
xm19 him him 0 0 him 0 ym19 vddm 0 pl_mux4_1
xm20 0 0 him 0 him 0 ym20 vddm 0 pl_mux4_1
xm21 him 0 him 0 him 0 ym21 vddm 0 pl_mux4_1
xm22 0 him him 0 him 0 ym22 vddm 0 pl_mux4_1
xm23 him him him 0 him 0 ym23 vddm 0 pl_mux4_1
xm24 0 0 0 him him 0 ym24 vddm 0 pl_mux4_1
xm25 him 0 0 him him 0 ym25 vddm 0 pl_mux4_1
xm26 0 him 0 him him 0 ym26 vddm 0 pl_mux4_1
xm27 him him 0 him him 0 ym27 vddm 0 pl_mux4_1
xm28 0 0 him him him 0 ym28 vddm 0 pl_mux4_1
xm29 him 0 him him him 0 ym29 vddm 0 pl_mux4_1
xm30 0 him him him him 0 ym30 vddm 0 pl_mux4_1
xm31 him him him him him 0 ym31 vddm 0 pl_mux4_1
xm32 0 0 0 0 0 him ym32 vddm 0 pl_mux4_1
xm33 him 0 0 0 0 him ym33 vddm 0 pl_mux4_1
xm34 0 him 0 0 0 him ym34 vddm 0 pl_mux4_1
xm35 him him 0 0 0 him ym35 vddm 0 pl_mux4_1
xm36 0 0 him 0 0 him ym36 vddm 0 pl_mux4_1
xm37 him 0 him 0 0 him ym37 vddm 0 pl_mux4_1
xm38 0 him him 0 0 him ym38 vddm 0 pl_mux4_1
xm39 him him him 0 0 him ym39 vddm 0 pl_mux4_1
xm40 0 0 0 him 0 him ym40 vddm 0 pl_mux4_1
xm41 him 0 0 him 0 him ym41 vddm 0 pl_mux4_1
xm42 0 him 0 him 0 him ym42 vddm 0 pl_mux4_1
xm43 him him 0 him 0 him ym43 vddm 0 pl_mux4_1
xm44 0 0 him him 0 him ym44 vddm 0 pl_mux4_1
xm45 him 0 him him 0 him ym45 vddm 0 pl_mux4_1
xm46 0 him him him 0 him ym46 vddm 0 pl_mux4_1
xm47 him him him him 0 him ym47 vddm 0 pl_mux4_1
xm48 0 0 0 0 him him ym48 vddm 0 pl_mux4_1
xm49 him 0 0 0 him him ym49 vddm 0 pl_mux4_1
xm50 0 him 0 0 him him ym50 vddm 0 pl_mux4_1
xm51 him him 0 0 him him ym51 vddm 0 pl_mux4_1
xm52 0 0 him 0 him him ym52 vddm 0 pl_mux4_1
xm53 him 0 him 0 him him ym53 vddm 0 pl_mux4_1
xm54 0 him him 0 him him ym54 vddm 0 pl_mux4_1
xm55 him him him 0 him him ym55 vddm 0 pl_mux4_1
xm56 0 0 0 him him him ym56 vddm 0 pl_mux4_1
xm57 him 0 0 him him him ym57 vddm 0 pl_mux4_1
xm58 0 him 0 him him him ym58 vddm 0 pl_mux4_1
xm59 him him 0 him him him ym59 vddm 0 pl_mux4_1
xm60 0 0 him him him him ym60 vddm 0 pl_mux4_1
xm61 him 0 him him him him ym61 vddm 0 pl_mux4_1
xm62 0 him him him him him ym62 vddm 0 pl_mux4_1
xm63 him him him him him him ym63 vddm 0 pl_mux4_1


.control
op
let xor_current = (-i(vsupx) - i(vhighx)) / 4

let mux_current = (-i(vsupm) - i(vhighm)) / 64
let xor2_cpl_ratio = xor_current / mux_current
print xor2_cpl_ratio
.endc
.end
