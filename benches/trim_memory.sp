* trim_memory: second decision's balancing input after a forced first one

.param vdd=1.8 bit_rate=5e6 prior=5m
.param period={1/bit_rate} half={period/2} tedge=0.5n
.param t7=0 t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0 ts=0

* supply, reference and clock: two reset phases and two decisions
vdd   VDD  0 {vdd}
iref  IREF 0 1u
vclk  CLK  0 pulse({vdd} 0 {half} {tedge} {tedge} {half-tedge} {period})

* dut
xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias
xlatch 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch
xtrim  VDD 0 VBP VBC T7 T6 T5 T4 T3 T2 T1 T0 TS OUTP OUTM vn_trim

* readout stand-in
cloadp OUTP 0 20f
cloadm OUTM 0 20f

* code
vt7 T7 0 {t7*vdd}
vt6 T6 0 {t6*vdd}
vt5 T5 0 {t5*vdd}
vt4 T4 0 {t4*vdd}
vt3 T3 0 {t3*vdd}
vt2 T2 0 {t2*vdd}
vt1 T1 0 {t1*vdd}
vt0 T0 0 {t0*vdd}
vts TS 0 {ts*vdd}

* input: prior for the first decision, then the bisected value from the
* middle of the second reset phase
vprior PRIOR 0 {prior}
vnext NEXT 0 0
vsel SEL 0 pwl(0 0 {1.25*period} 0 {1.25*period+tedge} 1)
bdiff DIFF 0 v = v(PRIOR) * (1 - v(SEL)) + v(NEXT) * v(SEL)
einp INP VIN DIFF 0 0.5
einm INM VIN DIFF 0 -0.5

.control
* 14 halvings of +-5 mV; two periods at 5 Mb/s are written out, because
* .control does not expand parameters
let lo = -5m
let hi = 5m
let k = 0
while k < 14
  let mid = (lo + hi) / 2
  alter vnext dc = mid
  tran 0.1n 400n 0 0.2n
  let d = v(outp)[length(v(outp)) - 1] - v(outm)[length(v(outm)) - 1]
  if abs(d) < 0.3
    echo "trim_memory: undecided at $&mid V"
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
quit
.endc

.end
