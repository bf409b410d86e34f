* failed_measure: a level the node never reaches

.param vdd=1.0
vdd VDD 0 {vdd}
r1 VDD 0 1k
.tran 1n 10n
.meas tran t_never WHEN v(VDD)=5
.end
