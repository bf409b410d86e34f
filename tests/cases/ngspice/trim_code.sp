* trim_code: the code that the trim bits block sets, read back

.param vdd=1.8 code=0

vdd   VDD  0 {vdd}
vcode CODE 0 {code}
vts   TS   0 0
* begin trim bits
xtrim  VDD 0 0 0 T7 T6 T5 T4 T3 T2 T1 T0 TS OUTP OUTM vn_trim
vtop   TOPV 0 255
bt7    T7   0 V=v(VDD)*(floor((v(CODE)+0.5)/128)-2*floor((v(CODE)+0.5)/256))
bt6    T6   0 V=v(VDD)*(floor((v(CODE)+0.5)/64)-2*floor((v(CODE)+0.5)/128))
bt5    T5   0 V=v(VDD)*(floor((v(CODE)+0.5)/32)-2*floor((v(CODE)+0.5)/64))
bt4    T4   0 V=v(VDD)*(floor((v(CODE)+0.5)/16)-2*floor((v(CODE)+0.5)/32))
bt3    T3   0 V=v(VDD)*(floor((v(CODE)+0.5)/8)-2*floor((v(CODE)+0.5)/16))
bt2    T2   0 V=v(VDD)*(floor((v(CODE)+0.5)/4)-2*floor((v(CODE)+0.5)/8))
bt1    T1   0 V=v(VDD)*(floor((v(CODE)+0.5)/2)-2*floor((v(CODE)+0.5)/4))
bt0    T0   0 V=v(VDD)*(floor((v(CODE)+0.5)/1)-2*floor((v(CODE)+0.5)/2))
* end trim bits
rp OUTP 0 1k
rm OUTM 0 1k

.control
op
let code_read = v(outp)
let top_read = @vtop[dc]
print code_read top_read
.endc

.end
