* trim_zero: input that balances the latch with vn_trim at a zero code

.param vdd=1.8 bit_rate=5e6 code_sign=0
.param period={1/bit_rate} half={period/2} tedge=0.5n

* supply, reference and clock: one reset phase, then one decision
vdd   VDD  0 {vdd}
iref  IREF 0 1u
vclk  CLK  0 pulse({vdd} 0 {half} {tedge} {tedge} {half-tedge} {period})

* dut
xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias
xlatch 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch

* readout stand-in
cloadp OUTP 0 20f
cloadm OUTM 0 20f

* trim at magnitude zero; code_sign sets TS, which joins the bus S to
* OUTP (1) or to OUTM (0). The block is written for 8 bits; compose_deck
* writes it for the bits of the vn_trim it includes.
vcode CODE 0 0
vts   TS   0 {code_sign*vdd}
* begin trim bits
xtrim  VDD 0 VBP VBC T7 T6 T5 T4 T3 T2 T1 T0 TS OUTP OUTM vn_trim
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

* input
vdiff DIFF 0 0
einp INP VIN DIFF 0 0.5
einm INM VIN DIFF 0 -0.5

.control
* 16 halvings of +-5 mV leave a bracket of 0.15 uV; one period at 5 Mb/s
* is written out, because .control does not expand parameters
let lo = -5m
let hi = 5m
let k = 0
while k < 16
  let mid = (lo + hi) / 2
  alter vdiff dc = mid
  tran 0.1n 200n 0 0.2n
  let d = v(outp)[length(v(outp)) - 1] - v(outm)[length(v(outm)) - 1]
  if abs(d) < 0.3
    echo "offset: undecided at $&mid V"
    quit 1
  end
  if d > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let vos_uv = 1e6 * (lo + hi) / 2
print vos_uv
* every plot is destroyed, so batch mode would find nothing to run
quit
.endc

.end
