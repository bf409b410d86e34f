* op: bias chain and latch at the reset point

.param vdd=1.8

vdd   VDD  0 {vdd}
iref  IREF 0 1u
vclk  CLK  0 {vdd}
xbias  VDD 0 IREF VIN TAIL VBP VBC vn_bias
xlatch 0 TAIL VIN VIN CLK OUTP OUTM TAIL vn_latch

* the simulation temperature as a node voltage, for the thermal voltage
btemp TEMPC 0 V=temper

.control
op
let vt = 1.380649e-23 * (v(tempc) + 273.15) / 1.602177e-19

* saturation margin of each device, in thermal voltages
let m_mp1 = (v(vdd) - v(xbias.x1) - @m.xbias.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]) / vt
let m_mp2 = (v(vdd) - v(xbias.x2) - @m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]) / vt
let m_mp3 = (v(vdd) - v(xbias.x3) - @m.xbias.xmp3a.msky130_fd_pr__pfet_01v8[vdsat]) / vt
let m_mp4 = (v(xbias.x1) - v(vbp) - @m.xbias.xmp4a.msky130_fd_pr__pfet_01v8[vdsat]) / vt
let m_mp5 = (v(xbias.x2) - v(vin) - @m.xbias.xmp5a.msky130_fd_pr__pfet_01v8[vdsat]) / vt
let m_mp6 = (v(xbias.x3) - v(tail) - @m.xbias.xmp6a.msky130_fd_pr__pfet_01v8[vdsat]) / vt
let m_mp8 = (v(tail) - v(outm) - @m.xlatch.xmp8a.msky130_fd_pr__pfet_01v8[vdsat]) / vt

* currents and reset switch
let v_in    = v(vin)
let v_tail  = v(tail)
let v_reset = v(outp)
let dv_bc   = v(vbp) - v(vbc)
let v_sg1   = v(vdd) - v(vbp)
let i_tail  = 16 * @m.xbias.xmp6a.msky130_fd_pr__pfet_01v8[id]
let i_vin   = 4 * @m.xbias.xmp5a.msky130_fd_pr__pfet_01v8[id]
let i_dd    = -i(vdd)
let gm_load = 4 * @m.xlatch.xmn4a.msky130_fd_pr__nfet_01v8[gm]
let gm_pair = 4 * @m.xlatch.xmp8a.msky130_fd_pr__pfet_01v8[gm]
let g_reset = @m.xlatch.xmn6.msky130_fd_pr__nfet_01v8[gds]
let reset_ratio = 2 * g_reset / gm_load
print v_in v_tail v_reset v_sg1 dv_bc i_tail i_vin i_dd gm_load gm_pair g_reset reset_ratio
print m_mp1 m_mp2 m_mp3 m_mp4 m_mp5 m_mp6 m_mp8
.endc

.end
