# sizes_good.tcl: the trim and three corners of a sizes file, made up for tests/dac.test
array set predicted {
    tt.gm_pair               3.0e-05
    tt.sigma_n               0.0006
    tt.sigma_os              0.007
    ss_lv_cold.gm_pair       4.0e-05
    ss_lv_cold.sigma_n       0.0005
    ss_lv_cold.sigma_os      0.0069
    sf_lv_cold.gm_pair       4.0e-05
    sf_lv_cold.sigma_n       0.0005
    sf_lv_cold.sigma_os      0.0069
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
    trim_reference_spreads   {tt 0.04 ss_lv_cold 0.05 sf_lv_cold 0.05}
    trim_gain                {tt {full 1.1 mid 1.05 top 1.15} ss_lv_cold {full 1.12 mid 1.07 top 1.17} sf_lv_cold {full 1.08 mid 1.04 top 1.12}}
}
