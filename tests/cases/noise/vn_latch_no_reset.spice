* vn_latch_no_reset: cells/sky130/vn_latch.spice with MN6 renamed MN16, so that no MN6 noise vector exists
* metastable latch, PMOS pair and cross-coupled NMOS loads
.subckt vn_latch VSS TAIL INP INM CLK OUTP OUTM NW
XMP8a OUTM INP TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMP8b OUTM INP TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMP8c OUTM INP TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMP8d OUTM INP TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMP9a OUTP INM TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMP9b OUTP INM TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMP9c OUTP INM TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMP9d OUTP INM TAIL NW sky130_fd_pr__pfet_01v8 w=1.25 l=0.5
XMN4a OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN4b OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN4c OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN4d OUTM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN5a OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN5b OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN5c OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN5d OUTP OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
XMN16 OUTP CLK OUTM VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
.ends vn_latch
