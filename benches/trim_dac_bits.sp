* trim_dac_bits: vn_trim's current into OUTP at each bit alone and at codes 127 and 255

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

* code: bits 0 or 1 on C7..C0, set by the control block; each pin is
* driven to its bit times VDD. TS is 1, to OUTP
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
vts TS 0 {vdd}

.control
* code 0, each bit alone, then 127 and 255; one line a code, into a file
* of its own as in trim_dac.sp
foreach c 0 1 2 4 8 16 32 64 128 127 255
  let r = $c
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
  echo "bits $c $&ip $&im" >> trim_dac_bits.txt
  destroy all
end
quit
.endc

.end
