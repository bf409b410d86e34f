# ---------------------------------------------------------------------------
# sizes.tcl: hand sizes of the SKY130 cells, in microns
# ---------------------------------------------------------------------------
# The SPICE netlists in cells/sky130/ carry the same values.

array set sizes {
    latch.finger_w        1.25
    latch.l               0.5
    latch.reset_w         6.0
    latch.reset_l         0.15
    bias.mirror_finger_w  4.0
    bias.mirror_l         1.0
    bias.cascode_finger_w 5.0
    bias.cascode_l        0.5
    bias.mn7_w            0.42
    bias.mn7_l            8.0
    bias.mn8_l            0.5
    bias.mn3_w            1.0
    bias.mn3_l            2.0
}
