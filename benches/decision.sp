* decision: latch decision time with a small input, both polarities

.param vdd=1.8 vin_diff=10e-6 bit_rate=5e6
.param period={1/bit_rate} half={period/2} tedge=0.5n

* resolving level: 0.2 V that the readout needs plus 0.1 V of margin, taken
* on abs(V(OUTP) - V(OUTM)) and not tied to VDD
.param vprior=10m vresolve=0.3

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

* input: -prior, +vin, +prior, -vin; each switches in the middle of a reset phase
vdiff DIFF 0 pwl(0 {-vprior}
+ {1.25*period} {-vprior} {1.25*period+tedge} {vin_diff}
+ {2.25*period} {vin_diff} {2.25*period+tedge} {vprior}
+ {3.25*period} {vprior} {3.25*period+tedge} {-vin_diff})
einp INP VIN DIFF 0 0.5
einm INM VIN DIFF 0 -0.5

.tran 0.1n {4*period} 0 0.2n

* time from CLK falling through VDD/2 to the resolving level, each polarity
.meas tran t_pos TRIG v(CLK) VAL={vdd/2} FALL=2 TARG par('abs(v(OUTP)-v(OUTM))') VAL={vresolve} RISE=1 TD={1.5*period}
.meas tran t_neg TRIG v(CLK) VAL={vdd/2} FALL=4 TARG par('abs(v(OUTP)-v(OUTM))') VAL={vresolve} RISE=1 TD={3.5*period}
.meas tran t_decide_ns param='max(t_pos,t_neg)*1e9'

.end
