* reset: alternating input, each decision must follow it

.param vdd=1.8 vin_step=2m bit_rate=5e6
.param period={1/bit_rate} half={period/2} tedge=0.5n

* supply, reference and clock
vdd   VDD  0 {vdd}
iref  IREF 0 1u
vclk  CLK  0 pulse({vdd} 0 {half} {tedge} {tedge} {half-tedge} {period})

* dut
xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias
xlatch 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch

* readout stand-in
cloadp OUTP 0 20f
cloadm OUTM 0 20f

* input: +, -, +, -, +, -; each switches in the middle of a reset phase
vdiff DIFF 0 pwl(0 {vin_step}
+ {1.25*period} {vin_step}  {1.25*period+tedge} {-vin_step}
+ {2.25*period} {-vin_step} {2.25*period+tedge} {vin_step}
+ {3.25*period} {vin_step}  {3.25*period+tedge} {-vin_step}
+ {4.25*period} {-vin_step} {4.25*period+tedge} {vin_step}
+ {5.25*period} {vin_step}  {5.25*period+tedge} {-vin_step})
einp INP VIN DIFF 0 0.5
einm INM VIN DIFF 0 -0.5

.tran 0.1n {6*period} 0 0.2n

* output difference at the end of each decision phase
.meas tran d1 FIND par('v(OUTP)-v(OUTM)') AT={1*period-2n}
.meas tran d2 FIND par('v(OUTP)-v(OUTM)') AT={2*period-2n}
.meas tran d3 FIND par('v(OUTP)-v(OUTM)') AT={3*period-2n}
.meas tran d4 FIND par('v(OUTP)-v(OUTM)') AT={4*period-2n}
.meas tran d5 FIND par('v(OUTP)-v(OUTM)') AT={5*period-2n}
.meas tran d6 FIND par('v(OUTP)-v(OUTM)') AT={6*period-2n}

.end
