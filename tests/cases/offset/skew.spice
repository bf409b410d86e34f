* skew: vn_latch with a source of {skew} volts in series with INP
.subckt vn_latch VSS TAIL INP INM CLK OUTP OUTM NW
vskew INP INP_CORE {skew}
xcore VSS TAIL INP_CORE INM CLK OUTP OUTM NW vn_latch_core
.ends vn_latch
