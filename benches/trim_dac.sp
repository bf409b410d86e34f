* trim_dac: vn_trim's current into OUTP and OUTM at every code of both signs, latch in reset

.param vdd=1.8

* supply, reference; CLK high holds the latch in reset, so both outputs sit
* at the reset level that the DAC drives at the moment of release
vdd   VDD  0 {vdd}
iref  IREF 0 1u
vclk  CLK  0 {vdd}

* dut: bias, latch with its inputs at VIN, and the DAC through ammeters
xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias
xlatch 0 TAIL VIN VIN CLK OUTP OUTM TAIL vn_latch
vap    DOP OUTP 0
vam    DOM OUTM 0

* code: CODE and CS set by the control block, each pin at its bit of
* CODE times VDD. The block is written for 8 bits; compose_deck writes it
* for the bits of the vn_trim it includes.
vcode CODE 0 0
vcs   CS   0 1
bts   TS   0 V=v(CS)*v(VDD)
* begin trim bits
xtrim  VDD 0 VBP VBC T7 T6 T5 T4 T3 T2 T1 T0 TS DOP DOM vn_trim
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

.control
* TS = 1, then TS = 0; every magnitude of each up to full scale at TOPV,
* one line a code. The lines go to a file of their own, because ngspice's
* notes on stderr can split a line of stdout in the log.
let top = @vtop[dc]
let s = 1
while s > -1
  alter vcs dc = s
  let c = 0
  while c <= top
    alter vcode dc = c
    op
    let ip = i(vap)
    let im = i(vam)
    let vp = v(outp)
    let vm = v(outm)
    echo "dac $&s $&c $&ip $&im $&vp $&vm" >> trim_dac.txt
    destroy all
    let c = c + 1
  end
  let s = s - 1
end
quit
.endc

.end
