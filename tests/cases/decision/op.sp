* op: load and pair transconductance at the reset point

.param vdd=1.8

vdd   VDD  0 {vdd}
iref  IREF 0 1u
vclk  CLK  0 {vdd}
xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias
xlatch 0 TAIL VIN VIN CLK OUTP OUTM TAIL vn_latch

.control
op
let gm_n = @m.xlatch.xmn4a.msky130_fd_pr__nfet_01v8[gm] + @m.xlatch.xmn4b.msky130_fd_pr__nfet_01v8[gm] + @m.xlatch.xmn4c.msky130_fd_pr__nfet_01v8[gm] + @m.xlatch.xmn4d.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xlatch.xmp8a.msky130_fd_pr__pfet_01v8[gm] + @m.xlatch.xmp8b.msky130_fd_pr__pfet_01v8[gm] + @m.xlatch.xmp8c.msky130_fd_pr__pfet_01v8[gm] + @m.xlatch.xmp8d.msky130_fd_pr__pfet_01v8[gm]
let g_out = 4 * (@m.xlatch.xmn4a.msky130_fd_pr__nfet_01v8[gds] + @m.xlatch.xmp8a.msky130_fd_pr__pfet_01v8[gds])
print gm_n gm_p g_out
.endc

.end
