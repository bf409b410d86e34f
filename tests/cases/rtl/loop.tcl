# ---------------------------------------------------------------------------
# loop.tcl: trim loop case of the RTL tests
# ---------------------------------------------------------------------------
# Voltages in volts. Bits, W and D are those that vitalnoise size sky130
# chose on 2026-12-23 (doc/sky130/sizing.rst, Table S5), and the LSB the top
# LSB of Table S6, 0.23 sigma_n.

# Loop. At W 127 a dead band of 13 ones holds a residual of LSB/2 by 1.3
# standard deviations of the count and leaves one of 0.4 sigma_n by 1.2.
dict set loop nbits      8
dict set loop w          127
dict set loop d          13
dict set loop sigma      0.5e-3
dict set loop lsb        0.115e-3
dict set loop ratio_max  0.4

# Miss rate runs
dict set loop windows    10
dict set loop draws      500
dict set loop gap_draws  150
dict set loop gap_lsb    1.5
dict set loop seed       1
