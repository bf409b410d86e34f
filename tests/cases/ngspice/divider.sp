* divider: half of vdd

.param vdd=1.0
vdd VDD 0 {vdd}
r1 VDD MID 10k
r2 MID 0 10k
.op
.control
op
let v_mid = v(mid)
print v_mid
.endc
.end
