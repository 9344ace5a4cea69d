* swing: lowest settled high level on the restored nodes of the pass-transistor cells

* pl_xor2_cpl_1 in its four legal input states, inputs at the rails
vsup vdd 0 {vdd}
x00 0 vdd 0 vdd y00 yn00 vdd 0 pl_xor2_cpl_1
x01 0 vdd vdd 0 y01 yn01 vdd 0 pl_xor2_cpl_1
x10 vdd 0 0 vdd y10 yn10 vdd 0 pl_xor2_cpl_1
x11 vdd 0 vdd 0 y11 yn11 vdd 0 pl_xor2_cpl_1


.control
op
* X = A xor B is the high node in states 01 and 10, X_N in 00 and 11
let high = v(x00.x_n)
let level = v(x01.x)
if level < high
  let high = level
end
let level = v(x10.x)
if level < high
  let high = level
end
let level = v(x11.x_n)
if level < high
  let high = level
end
let xor2_cpl_restored_high_pct = 100 * high / v(vdd)
print xor2_cpl_restored_high_pct

.endc
.end
