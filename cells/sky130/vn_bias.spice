* vn_bias: cascoded reference mirror and input-node device
* Mirror units are two 4 um fingers and cascode units four 5 um fingers, as
* drawn. MN7 drops VBP to VBC for the wide-swing cascode; MN8 keeps VBC off
* the IREF pin.
.subckt vn_bias VDD VSS IREF VIN TAIL VBP VBC
XMP1a X1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP1b X1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP4a VBP VBC X1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4b VBP VBC X1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4c VBP VBC X1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP4d VBP VBC X1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMN7 VBP VDD VBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XMN8 VBC VDD IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP2a X2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP2b X2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP5a VIN VBC X2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP5b VIN VBC X2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP5c VIN VBC X2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP5d VIN VBC X2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMN3 VIN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
XMP3a X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP3b X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP3c X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP3d X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP3e X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP3f X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP3g X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP3h X3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XMP6a TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6b TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6c TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6d TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6e TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6f TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6g TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6h TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6i TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6j TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6k TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6l TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6m TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6n TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6o TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMP6p TAIL VBC X3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
.ends vn_bias
