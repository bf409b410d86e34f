# sizes_no_range_corner.tcl: sizes_good.tcl whose range corner has no predictions, for tests/dac.test
array set predicted {
    tt.gm_pair               3.0e-05
    tt.sigma_n               0.0006
    tt.sigma_os              0.007
    ss_lv_cold.gm_pair       4.0e-05
    ss_lv_cold.sigma_n       0.0005
    ss_lv_cold.sigma_os      0.0069
}

array set trim {
    trim_nbits               8
    trim_w                   127
    trim_d                   12
    trim_lsb                 0.0001
    trim_lsb_current         4.0e-9
    trim_full_scale_current  1.02e-6
    trim_range               0.0255
    trim_range_corner        sf_lv_cold
    trim_dnl_msb_rms         2.5
}
