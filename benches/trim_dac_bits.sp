* trim_dac_bits: vn_trim's current into OUTP at each bit alone, under the MSB and at full scale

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

* code: CODE set by the control block, each pin at its bit of CODE times
* VDD. TS is 1, to OUTP. The block is written for 8 bits; compose_deck
* writes it for the bits of the vn_trim it includes.
vcode CODE 0 0
vts   TS   0 {vdd}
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
* code 0, each bit alone, the code under the MSB, then full scale; one
* line a code, into a file of their own as in trim_dac.sp. With two bits
* the code under the MSB is bit 0 alone and is not run again.
let top = @vtop[dc]
let msb = (top + 1) / 2
let c = 0
* phase 0 the bits alone, 1 the code under the MSB, 2 full scale
let phase = 0
while phase < 3
  alter vcode dc = c
  op
  let ip = i(vap)
  let im = i(vam)
  echo "bits $&c $&ip $&im" >> trim_dac_bits.txt
  destroy all
  if phase = 0
    if c = 0
      let c = 1
    else
      if c = msb
        let phase = 1
        let c = msb - 1
        if c < 2
          let phase = 2
          let c = top
        end
      else
        let c = 2 * c
      end
    end
  else
    let phase = phase + 1
    let c = top
  end
end
quit
.endc

.end
