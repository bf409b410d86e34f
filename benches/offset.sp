* offset: input that balances the latch, by bisection on the decision

.param vdd=1.8 bit_rate=5e6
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
