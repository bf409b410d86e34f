* missing model: a device whose model the kit does not have
vd d 0 0.6
vg g 0 0.6
xm d g 0 0 sky130_fd_pr__nfet_nosuch w=1 l=1
.control
op
print i(vd)
.endc
.end
