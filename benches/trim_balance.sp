* trim_balance: balancing input of a decision after forced priors, bisected

.param vdd=1.8 bit_rate=5e6 code=0 ts=1
.param prior=10m kpri=6 center=0 span=8m halvings=14
.param period={1/bit_rate} half={period/2} tedge=0.5n
.param tswitch={(kpri+0.25)*period} tstop={(kpri+1)*period}

* supply, reference and clock: kpri decisions forced by PRIOR, then the
* decision at the bisected input
vdd   VDD  0 {vdd}
iref  IREF 0 1u
vclk  CLK  0 pulse({vdd} 0 {half} {tedge} {tedge} {half-tedge} {period})

* dut
xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias
xlatch 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch

* readout stand-in
cloadp OUTP 0 20f
cloadm OUTM 0 20f

* trim at code: each pin at its bit of CODE times VDD. The block is written
* for 8 bits; compose_deck writes it for the bits of the vn_trim it includes.
vcode CODE 0 {code}
vts   TS   0 {ts*vdd}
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

* input: the window's centre plus PRIOR until the middle of the last reset
* phase, then NEXT. A prior taken from zero would not force the decisions
* of a code whose balance lies further out than the prior.
vprior PRIOR 0 {center+prior}
vnext  NEXT  0 0
vsel   SEL   0 pwl(0 0 {tswitch} 0 {tswitch+tedge} 1)
bdiff  DIFF  0 v = v(PRIOR) * (1 - v(SEL)) + v(NEXT) * v(SEL)
einp   INP VIN DIFF 0 0.5
einm   INM VIN DIFF 0 -0.5
eout   DOUT 0 OUTP OUTM 1

* settings read by the control block, which does not expand parameters
vstop  STOPV 0 {tstop}
vcent  CENTV 0 {center}
vspan  SPANV 0 {span}
vhalv  HALVV 0 {halvings}
vkpri  KPRIV 0 {kpri}
vsign  SIGNV 0 {prior}
vper   PERV  0 {period}

.control
* the window is center +- span; a balance outside it ends on an edge and
* fails, and so does a prior that did not decide the way it was forced;
* the priors are read in the first run, since the bisected input comes later.
* Steps are held to 2 ns: at 5 ns the balance moved by 0.6 mV.
let tstop = @vstop[dc]
let kpri = @vkpri[dc]
let forced = @vsign[dc] / abs(@vsign[dc])
let period = @vper[dc]
let lo0 = @vcent[dc] - @vspan[dc]
let hi0 = @vcent[dc] + @vspan[dc]
let count = @vhalv[dc]
let lo = lo0
let hi = hi0
let k = 0
while k < count
  let mid = (lo + hi) / 2
  alter vnext dc = mid
  tran 0.2n $&tstop 0 2n
  let d = v(outp)[length(v(outp)) - 1] - v(outm)[length(v(outm)) - 1]
  if abs(d) < 0.3
    echo "trim_balance: undecided at $&mid V"
    quit 1
  end
  if k = 0
    let p = 0
    while p < kpri - 0.5
      let tp = (p + 1) * period - 2e-9
      meas tran dp find v(dout) at=$&tp
      if dp * forced < 0.3
        echo "trim_balance: error, prior $&p did not decide as forced"
        quit 1
      end
      let p = p + 1
    end
  end
  if d > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
if lo = lo0
  echo "trim_balance: error, the balance lies under the window"
  quit 1
end
if hi = hi0
  echo "trim_balance: error, the balance lies over the window"
  quit 1
end
let balance_uv = 1e6 * (lo + hi) / 2
print balance_uv
quit
.endc

.end
