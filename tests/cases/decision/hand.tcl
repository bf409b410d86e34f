# ---------------------------------------------------------------------------
# hand.tcl: hand estimate of the decision time at tt
# ---------------------------------------------------------------------------
# tt, 1.8 V, 27 C, schematic netlists, 20 fF bench load per output.
# After release the outputs regenerate from the input current alone:
#   v_d(t) = (gm_p v_in / g) (exp(t / tau) - 1),  g = gm_n - g_out,  tau = C / g
# so the time to reach the resolving level is tau ln(v_res g / (gm_p v_in) + 1).
#
# C is the capacitance from one output to ground in the differential mode.
# Cox = 3.9 e0 / 4.148 nm = 8.32 fF/um2 and the overlap of 0.245 fF/um are
# the nfet_01v8 model values (showmod at tt).

array set hand {
    c_load     20.0e-15
    c_gate     13.9e-15
    c_ov_gs     1.2e-15
    c_ov_gd     4.9e-15
    c_pair      0.3e-15
    c_reset     1.5e-15
    gm_n       41.3e-6
    gm_p       30.5e-6
    g_out       0.7e-6
    v_res       0.3
    v_in       10.0e-6
}

# c_gate   2/3 Cox W L of the opposite load, 5 um x 0.5 um
# c_ov_gs  gate-source overlap of the opposite load, 0.245 fF/um x 5 um
# c_ov_gd  gate-drain overlap of both loads between the outputs (2 x 1.22 fF),
#          doubled because the outputs swing in opposite directions
# c_pair   gate-drain overlap of the pair device, 0.052 fF/um x 5 um
# c_reset  overlap of the reset switch to CLK, 0.245 fF/um x 6 um
# gm_n, gm_p, g_out  .op at the reset point (op.sp); the test checks them

proc hand_decision_ns {} {
    global hand
    set c [expr {$hand(c_load) + $hand(c_gate) + $hand(c_ov_gs) + $hand(c_ov_gd) \
                 + $hand(c_pair) + $hand(c_reset)}]
    set g [expr {$hand(gm_n) - $hand(g_out)}]
    set tau [expr {$c / $g}]
    return [expr {1e9 * $tau * log($hand(v_res) * $g / ($hand(gm_p) * $hand(v_in)) + 1)}]
}
