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
xtrim  VDD 0 VBP VBC T7 T6 T5 T4 T3 T2 T1 T0 TS DOP DOM vn_trim
vap    DOP OUTP 0
vam    DOM OUTM 0

* code: bits 0 or 1 on C7..C0 and CS, set by the control block; each pin
* is driven to its bit times VDD
vc7 C7 0 0
bt7 T7 0 V=v(C7)*v(VDD)
vc6 C6 0 0
bt6 T6 0 V=v(C6)*v(VDD)
vc5 C5 0 0
bt5 T5 0 V=v(C5)*v(VDD)
vc4 C4 0 0
bt4 T4 0 V=v(C4)*v(VDD)
vc3 C3 0 0
bt3 T3 0 V=v(C3)*v(VDD)
vc2 C2 0 0
bt2 T2 0 V=v(C2)*v(VDD)
vc1 C1 0 0
bt1 T1 0 V=v(C1)*v(VDD)
vc0 C0 0 0
bt0 T0 0 V=v(C0)*v(VDD)
vcs CS 0 1
bts TS 0 V=v(CS)*v(VDD)

.control
* TS = 1, then TS = 0; every magnitude of each, one line a code. The lines
* go to a file of their own, because ngspice's notes on stderr can split
* a line of stdout in the log.
let s = 1
while s > -1
  alter vcs dc = s
  let c = 0
  while c < 256
    let r = c
    let b7 = floor(r / 128)
    let r = r - 128 * b7
    let b6 = floor(r / 64)
    let r = r - 64 * b6
    let b5 = floor(r / 32)
    let r = r - 32 * b5
    let b4 = floor(r / 16)
    let r = r - 16 * b4
    let b3 = floor(r / 8)
    let r = r - 8 * b3
    let b2 = floor(r / 4)
    let r = r - 4 * b2
    let b1 = floor(r / 2)
    let b0 = r - 2 * b1
    alter vc7 dc = b7
    alter vc6 dc = b6
    alter vc5 dc = b5
    alter vc4 dc = b4
    alter vc3 dc = b3
    alter vc2 dc = b2
    alter vc1 dc = b1
    alter vc0 dc = b0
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
