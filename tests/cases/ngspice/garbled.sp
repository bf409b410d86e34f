* garbled: a truncated element line

vdd VDD 0
r1 VDD
.tran 1n 10n
.end
