* gm_reset: pair gm at the reset point against temperature and supply

* supply, reference and reset
vdd   VDD  0 1.5
iref  IREF 0 1u
vclk  CLK  0 1.5

* dut
xb VDD 0 IREF VIN TAIL VBP VBC vn_bias
xl 0 TAIL VIN VIN CLK OUTP OUTM TAIL vn_latch

.control
set wr_singlescale
foreach supply 1.5 1.8 1.98
  alter vdd  dc = $supply
  alter vclk dc = $supply
  foreach celsius -40 -20 0 27 50 85
    option temp = $celsius
    op
    let gmp   = @m.xl.xmp8a.msky130_fd_pr__pfet_01v8[gm] + @m.xl.xmp8b.msky130_fd_pr__pfet_01v8[gm] + @m.xl.xmp8c.msky130_fd_pr__pfet_01v8[gm] + @m.xl.xmp8d.msky130_fd_pr__pfet_01v8[gm]
    let gmn   = 4 * @m.xl.xmn4a.msky130_fd_pr__nfet_01v8[gm]
    let idp   = 4 * @m.xl.xmp8a.msky130_fd_pr__pfet_01v8[id]
    let vthp  = @m.xl.xmp8a.msky130_fd_pr__pfet_01v8[vth]
    let vthn  = @m.xl.xmn4a.msky130_fd_pr__nfet_01v8[vth]
    let vsg   = v(TAIL) - v(VIN)
    echo "row $supply $celsius $&gmp $&gmn $&idp $&vthp $&vthn $&vsg $&v(TAIL) $&v(OUTP) $&v(VIN)"
  end
end
quit
.endc
.end
