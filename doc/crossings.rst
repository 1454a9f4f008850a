Crossings
=========

This file is written by ``make crossings`` (tools/crossings.py) and lists every figure that the benches printed
at the crossings of the supply, temperature and process ranges that the locked corners do not pair. The
verdict column compares a figure with the project's rows on the same figure, else with the bound that the
figure stands for in a block bench (every VCE within 0.4 to 1.5 V, the block's own S22, LO and DAC figures), and
says where a figure is only reported. Runs from
signoff/fenmix.toml simulate gilbert_core and output_balun from their capacitance extraction and the other
blocks from their schematics. Runs from benches/blocks/blocks.toml and benches/crossings.toml are schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Where
     - Figure
     - Value
     - Rows
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.supply_a
     - -0.01337
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.supply_ma
     - 13.37
     - supply_current met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.usb_dbm
     - -12.19
     - upconversion_tt met, upconversion met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.lo_dbm
     - -60.69
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.image_dbm
     - -11.96
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.conv_gain_db
     - 12.81
     - conv_gain met, conv_gain_temp met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.lo_ft_dbc
     - -48.51
     - lo_ft_coupling met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.image_dbc
     - 0.2229
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.supply_a
     - -0.01415
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.supply_ma
     - 14.15
     - supply_current met
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.usb_dbm
     - -13.77
     - upconversion_tt met, upconversion met
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.lo_dbm
     - -53.66
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.image_dbm
     - -13.53
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.conv_gain_db
     - 11.23
     - conv_gain met, conv_gain_temp met
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.lo_ft_dbc
     - -39.9
     - lo_ft_coupling missed
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.image_dbc
     - 0.2315
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.supply_a
     - -0.01337
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.supply_ma
     - 13.37
     - supply_current met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.usb_dbm
     - -12.19
     - upconversion_tt met, upconversion met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.lo_dbm
     - -60.69
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.image_dbm
     - -11.96
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.conv_gain_db
     - 12.81
     - conv_gain met, conv_gain_temp met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.lo_ft_dbc
     - -48.51
     - lo_ft_coupling met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.image_dbc
     - 0.2229
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - headroom.vce_max_v
     - 1.462
     - vce_max met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - headroom.vce_min_v
     - 0.4386
     - vce_min met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - headroom.devices_counted
     - 322
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.tail_ua
     - 257.4
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.ptat_tail_ua
     - 212.4
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.if_tail_ua
     - 211.4
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vbn_v
     - 0.9818
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vbp_v
     - 0.9311
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_if_drop
     - 0.8489
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_lo_drop
     - 0.4333
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.q4_stack_ma
     - 4.153
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_ob_v
     - 1.045
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_dac_v
     - 0.8587
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.iref_v
     - 1.792
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.supply_ma
     - 13.33
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vce_max_v
     - 1.292
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vce_min_v
     - 0.7814
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.supply_ma
     - 13.4
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.vce_max_v
     - 1.488
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.vce_min_v
     - 0.4391
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.tail_min_v
     - 1.057
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.if_amp
     - 0.1033
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.rf_amp
     - 0.09442
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.core_gain_db
     - 5.468
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.chain_gain_db
     - -6.252
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.conv_gain_db
     - -0.7841
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.lo_ft_dbc
     - -49.11
     - lo_ft_coupling limit met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.if_p_dc
     - 1.97
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.if_n_dc
     - 1.97
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.d_if
     - 0.655
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vb_if_dc
     - 1.776
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.tail_v
     - 0.8719
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vce_a
     - 1.021
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vce_b
     - 1.02
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vce_tail
     - 0.8045
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.gain
     - 5.486
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.gain_db
     - 14.79
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.phase_deg
     - -13.79
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.gain_emf
     - 2.907
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.s11_db
     - -22.51
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vbif_ratio
     - 0.08861
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_p_dc
     - 2.489
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_n_dc
     - 2.489
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_drop
     - 0.136
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.tail_v
     - 1.3
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.s11_ss_db
     - -26.06
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_fund_v
     - 0.3189
     - LO swing at the quad bases, 0.2 to 0.3 V missed
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_peak_v
     - 0.2801
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.amp_imb_db
     - -0.1652
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.phase_imb_deg
     - -3.026
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.cm_to_diff_db
     - -37.05
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_in_v
     - 0.3288
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.s11_db
     - -26.14
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_drop_mean
     - 0.1361
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_pair_max
     - 1.379
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_pair_min
     - 0.8169
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_tail_max
     - 1.365
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_tail_min
     - 1.134
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_quad_max
     - 0.8411
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_quad_min
     - 0.6857
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - output_balun_cmrr.stack_ma
     - 4.15
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - output_balun_cmrr.diff_gain_db
     - -6.469
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - output_balun_cmrr.cmrr_db
     - 31.37
     - output_balun_cmrr met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - rf_match_s22.s22_max_db
     - -24.93
     - s22 limit met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - rf_match_s22.s22_peak_db
     - -0.607
     - RF port reflection met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - rf_match_s22.s22_peak_above_1g_db
     - -7.296
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_lsb_na
     - 439.1
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_fs_pos_ua
     - 27.66
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_fs_neg_ua
     - -27.66
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.0004331
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_step_min_lsb
     - 0.9997
     - dac_monotonic limit met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_code0_na
     - 8.627e-05
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_step_mv
     - 0.6714
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.rc_value
     - 1529
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_sum_v
     - 0.8526
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_tap_v
     - 0.8616
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_cascode_base_v
     - 1.676
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_emitter_mv
     - 140.1
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_vce_max_v
     - 1.036
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_vce_min_v
     - 0.6956
     - VCE within 0.4 to 1.5 V met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_supply_ua
     - -0.0002963
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_cap_swing_ff
     - 0.07533
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_cap_skew_ff
     - -1.866
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.supply_a
     - -0.01507
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.supply_ma
     - 15.07
     - supply_current met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.usb_dbm
     - -10.71
     - upconversion_tt met, upconversion met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.lo_dbm
     - -63.13
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.image_dbm
     - -10.56
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.conv_gain_db
     - 14.29
     - conv_gain met, conv_gain_temp met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.lo_ft_dbc
     - -52.42
     - lo_ft_coupling met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.image_dbc
     - 0.1561
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.supply_a
     - -0.01658
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.supply_ma
     - 16.58
     - supply_current missed
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.usb_dbm
     - -11.83
     - upconversion_tt met, upconversion met
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.lo_dbm
     - -59.7
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.image_dbm
     - -11.67
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.conv_gain_db
     - 13.17
     - conv_gain met, conv_gain_temp met
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.lo_ft_dbc
     - -47.87
     - lo_ft_coupling met
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.image_dbc
     - 0.1599
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.supply_a
     - -0.01658
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.supply_ma
     - 16.58
     - supply_current missed
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.usb_dbm
     - -11.83
     - upconversion_tt met, upconversion met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.lo_dbm
     - -59.7
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.image_dbm
     - -11.67
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.conv_gain_db
     - 13.17
     - conv_gain met, conv_gain_temp met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.lo_ft_dbc
     - -47.87
     - lo_ft_coupling met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.image_dbc
     - 0.1599
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - headroom.vce_max_v
     - 1.296
     - vce_max met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - headroom.vce_min_v
     - 0.4239
     - vce_min met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - headroom.devices_counted
     - 322
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.tail_ua
     - 257
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.ptat_tail_ua
     - 324.3
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.if_tail_ua
     - 325.2
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vbn_v
     - 0.8518
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vbp_v
     - 0.8546
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_if_drop
     - 0.7272
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_lo_drop
     - 0.4707
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.q4_stack_ma
     - 5.057
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_ob_v
     - 0.942
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_dac_v
     - 0.6891
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.iref_v
     - 1.533
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.supply_ma
     - 16.52
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vce_max_v
     - 1.144
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vce_min_v
     - 0.6723
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.supply_ma
     - 16.6
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.vce_max_v
     - 1.259
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.vce_min_v
     - 0.433
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.tail_min_v
     - 0.7202
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.if_amp
     - 0.09555
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.rf_amp
     - 0.09355
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.core_gain_db
     - 5.419
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.chain_gain_db
     - -5.603
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.conv_gain_db
     - -0.1843
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.lo_ft_dbc
     - -48.74
     - lo_ft_coupling limit met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.if_p_dc
     - 1.538
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.if_n_dc
     - 1.538
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.d_if
     - 0.8369
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vb_if_dc
     - 1.648
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.tail_v
     - 0.8313
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vce_a
     - 0.6072
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vce_b
     - 0.607
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vce_tail
     - 0.7432
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.gain
     - 5.476
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.gain_db
     - 14.77
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.phase_deg
     - -7.842
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.gain_emf
     - 2.686
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.s11_db
     - -23.59
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vbif_ratio
     - 0.1248
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_p_dc
     - 2.261
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_n_dc
     - 2.261
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_drop
     - 0.1142
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.tail_v
     - 1.129
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.s11_ss_db
     - -25.06
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_fund_v
     - 0.2573
     - LO swing at the quad bases, 0.2 to 0.3 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_peak_v
     - 0.2278
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.amp_imb_db
     - -0.1647
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.phase_imb_deg
     - -2.64
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.cm_to_diff_db
     - -38.09
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_in_v
     - 0.3021
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.s11_db
     - -25.2
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_drop_mean
     - 0.1143
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_pair_max
     - 1.296
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_pair_min
     - 0.8143
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_tail_max
     - 1.194
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_tail_min
     - 0.9807
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_quad_max
     - 0.641
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_quad_min
     - 0.5519
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - output_balun_cmrr.stack_ma
     - 5.062
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - output_balun_cmrr.diff_gain_db
     - -5.847
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - output_balun_cmrr.cmrr_db
     - 35.23
     - output_balun_cmrr met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - rf_match_s22.s22_max_db
     - -33.79
     - s22 limit met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - rf_match_s22.s22_peak_db
     - -0.3615
     - RF port reflection met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - rf_match_s22.s22_peak_above_1g_db
     - -6.934
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_lsb_na
     - 511.9
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_fs_pos_ua
     - 32.25
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_fs_neg_ua
     - -32.25
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.0005522
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_step_min_lsb
     - 0.9996
     - dac_monotonic limit met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_code0_na
     - 7.566e-05
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_step_mv
     - 0.6526
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.rc_value
     - 1275
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_sum_v
     - 0.6999
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_tap_v
     - 0.7132
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_cascode_base_v
     - 1.403
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_emitter_mv
     - 135.9
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_vce_max_v
     - 0.9719
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_vce_min_v
     - 0.5371
     - VCE within 0.4 to 1.5 V met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_supply_ua
     - -0.001386
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1053
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_cap_skew_ff
     - -1.635
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.tail_ua
     - 264.6
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.ptat_tail_ua
     - 221.7
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.if_tail_ua
     - 220.8
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vbn_v
     - 0.9696
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vbp_v
     - 0.9201
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_if_drop
     - 0.831
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_lo_drop
     - 0.3997
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.q4_stack_ma
     - 4.67
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_ob_v
     - 1.035
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_dac_v
     - 0.8448
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.iref_v
     - 1.765
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.supply_ma
     - 14.09
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vce_max_v
     - 1.225
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vce_min_v
     - 0.7714
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.tail_ua
     - 263.5
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.ptat_tail_ua
     - 252.8
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.if_tail_ua
     - 252.7
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vbn_v
     - 0.9271
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vbp_v
     - 0.8915
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_if_drop
     - 0.786
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_lo_drop
     - 0.452
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.q4_stack_ma
     - 4.758
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_ob_v
     - 1.004
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_dac_v
     - 0.7755
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.iref_v
     - 1.671
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.supply_ma
     - 14.79
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vce_max_v
     - 1.18
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vce_min_v
     - 0.7365
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.tail_ua
     - 261.1
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.ptat_tail_ua
     - 286.5
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.if_tail_ua
     - 287.6
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vbn_v
     - 0.8714
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vbp_v
     - 0.8523
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_if_drop
     - 0.7274
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_lo_drop
     - 0.5135
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.q4_stack_ma
     - 4.829
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_ob_v
     - 0.962
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_dac_v
     - 0.6863
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.iref_v
     - 1.55
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.supply_ma
     - 15.53
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vce_max_v
     - 1.17
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vce_min_v
     - 0.6731
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.supply_a
     - -0.01419
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.supply_ma
     - 14.19
     - supply_current met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.usb_dbm
     - -9.214
     - upconversion_tt met, upconversion met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.lo_dbm
     - -65.68
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.image_dbm
     - -9.189
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.conv_gain_db
     - 15.79
     - conv_gain met, conv_gain_temp met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.lo_ft_dbc
     - -56.47
     - lo_ft_coupling met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.image_dbc
     - 0.0251
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.supply_a
     - -0.01489
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.supply_ma
     - 14.89
     - supply_current met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.usb_dbm
     - -9.456
     - upconversion_tt met, upconversion met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.lo_dbm
     - -62.75
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.image_dbm
     - -9.429
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.conv_gain_db
     - 15.54
     - conv_gain met, conv_gain_temp met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.lo_ft_dbc
     - -53.3
     - lo_ft_coupling met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.image_dbc
     - 0.0265
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.supply_a
     - -0.01562
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.supply_ma
     - 15.62
     - supply_current met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.usb_dbm
     - -9.95
     - upconversion_tt met, upconversion met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.lo_dbm
     - -59.81
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.image_dbm
     - -9.921
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.conv_gain_db
     - 15.05
     - conv_gain met, conv_gain_temp met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.lo_ft_dbc
     - -49.86
     - lo_ft_coupling met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.image_dbc
     - 0.0287
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.supply_ma
     - 14.19
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.vce_max_v
     - 1.378
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.vce_min_v
     - 0.4647
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.tail_min_v
     - 0.9186
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.if_amp
     - 0.1101
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.rf_amp
     - 0.1116
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.core_gain_db
     - 6.1
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.chain_gain_db
     - -5.989
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.conv_gain_db
     - 0.1117
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.lo_ft_dbc
     - -57.42
     - lo_ft_coupling limit met
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.supply_ma
     - 14.89
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.vce_max_v
     - 1.372
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.vce_min_v
     - 0.4499
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.tail_min_v
     - 0.8502
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.if_amp
     - 0.1087
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.rf_amp
     - 0.1087
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.core_gain_db
     - 6.091
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.chain_gain_db
     - -6.091
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.conv_gain_db
     - -8.851e-05
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.lo_ft_dbc
     - -54.25
     - lo_ft_coupling limit met
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.supply_ma
     - 15.62
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.vce_max_v
     - 1.367
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.vce_min_v
     - 0.3863
     - VCE within 0.4 to 1.5 V missed
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.tail_min_v
     - 0.7786
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.if_amp
     - 0.1067
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.rf_amp
     - 0.1028
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.core_gain_db
     - 5.902
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.chain_gain_db
     - -6.226
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.conv_gain_db
     - -0.3244
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.lo_ft_dbc
     - -50.66
     - lo_ft_coupling limit met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - headroom.vce_max_v
     - 1.373
     - vce_max met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - headroom.vce_min_v
     - 0.464
     - vce_min met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - headroom.devices_counted
     - 314
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - headroom.vce_max_v
     - 1.367
     - vce_max met
   * - passives wcs, hbt bcs
     - temp=27.0
     - headroom.vce_min_v
     - 0.4555
     - vce_min met
   * - passives wcs, hbt bcs
     - temp=27.0
     - headroom.devices_counted
     - 314
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - headroom.vce_max_v
     - 1.362
     - vce_max met
   * - passives wcs, hbt bcs
     - temp=85.0
     - headroom.vce_min_v
     - 0.3909
     - vce_min missed
   * - passives wcs, hbt bcs
     - temp=85.0
     - headroom.devices_counted
     - 314
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.if_p_dc
     - 1.818
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.if_n_dc
     - 1.818
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.d_if
     - 0.6817
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vb_if_dc
     - 1.669
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.tail_v
     - 0.773
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vce_a
     - 0.9643
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vce_b
     - 0.9642
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vce_tail
     - 0.7026
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.gain
     - 5.835
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.gain_db
     - 15.32
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.phase_deg
     - -12.29
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.gain_emf
     - 3.1
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.s11_db
     - -22.39
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vbif_ratio
     - 0.0874
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.if_p_dc
     - 1.715
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.if_n_dc
     - 1.715
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.d_if
     - 0.7853
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vb_if_dc
     - 1.714
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.tail_v
     - 0.8503
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vce_a
     - 0.7712
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vce_b
     - 0.771
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vce_tail
     - 0.7701
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.gain
     - 5.757
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.gain_db
     - 15.2
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.phase_deg
     - -12.34
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.gain_emf
     - 3.057
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.s11_db
     - -22.36
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vbif_ratio
     - 0.0878
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.if_p_dc
     - 1.596
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.if_n_dc
     - 1.597
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.d_if
     - 0.9035
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vb_if_dc
     - 1.773
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.tail_v
     - 0.9527
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vce_a
     - 0.5366
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vce_b
     - 0.5364
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vce_tail
     - 0.8618
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.gain
     - 5.644
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.gain_db
     - 15.03
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.phase_deg
     - -12.58
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.gain_emf
     - 3.001
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.s11_db
     - -22.2
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vbif_ratio
     - 0.08768
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_p_dc
     - 2.36
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_n_dc
     - 2.36
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_drop
     - 0.1398
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.tail_v
     - 1.223
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.s11_ss_db
     - -26.17
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_fund_v
     - 0.3323
     - LO swing at the quad bases, 0.2 to 0.3 V missed
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_peak_v
     - 0.2873
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.amp_imb_db
     - -0.1301
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.phase_imb_deg
     - -2.597
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.cm_to_diff_db
     - -38.46
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_in_v
     - 0.329
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.s11_db
     - -26.29
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_drop_mean
     - 0.1399
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_max
     - 1.329
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_min
     - 0.7586
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_max
     - 1.289
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_min
     - 1.057
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_max
     - 0.8165
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_min
     - 0.6548
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_p_dc
     - 2.361
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_n_dc
     - 2.361
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_drop
     - 0.1395
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.tail_v
     - 1.213
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.s11_ss_db
     - -26.15
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_fund_v
     - 0.326
     - LO swing at the quad bases, 0.2 to 0.3 V missed
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_peak_v
     - 0.2845
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.amp_imb_db
     - -0.1323
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.phase_imb_deg
     - -2.692
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.cm_to_diff_db
     - -38.17
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_in_v
     - 0.329
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.s11_db
     - -26.25
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_drop_mean
     - 0.1396
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_pair_max
     - 1.34
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_pair_min
     - 0.7727
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_tail_max
     - 1.277
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_tail_min
     - 1.045
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_quad_max
     - 0.7451
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_quad_min
     - 0.5972
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_p_dc
     - 2.361
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_n_dc
     - 2.361
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_drop
     - 0.139
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.tail_v
     - 1.206
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.s11_ss_db
     - -25.98
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_fund_v
     - 0.3168
     - LO swing at the quad bases, 0.2 to 0.3 V missed
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_peak_v
     - 0.2799
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.amp_imb_db
     - -0.1359
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.phase_imb_deg
     - -2.837
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.cm_to_diff_db
     - -37.73
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_in_v
     - 0.3294
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.s11_db
     - -26.05
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_drop_mean
     - 0.1392
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_pair_max
     - 1.347
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_pair_min
     - 0.7848
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_tail_max
     - 1.269
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_tail_min
     - 1.037
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_quad_max
     - 0.6597
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_quad_min
     - 0.5277
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - output_balun_cmrr.stack_ma
     - 4.668
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - output_balun_cmrr.diff_gain_db
     - -6.159
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - output_balun_cmrr.cmrr_db
     - 33.2
     - output_balun_cmrr met
   * - passives wcs, hbt bcs
     - temp=27.0
     - output_balun_cmrr.stack_ma
     - 4.76
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - output_balun_cmrr.diff_gain_db
     - -6.268
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - output_balun_cmrr.cmrr_db
     - 33.07
     - output_balun_cmrr met
   * - passives wcs, hbt bcs
     - temp=85.0
     - output_balun_cmrr.stack_ma
     - 4.836
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - output_balun_cmrr.diff_gain_db
     - -6.416
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - output_balun_cmrr.cmrr_db
     - 32.85
     - output_balun_cmrr met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - rf_match_s22.s22_max_db
     - -30.14
     - s22 limit met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - rf_match_s22.s22_peak_db
     - -0.5781
     - RF port reflection met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.046
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - rf_match_s22.s22_max_db
     - -27.52
     - s22 limit met
   * - passives wcs, hbt bcs
     - temp=27.0
     - rf_match_s22.s22_peak_db
     - -0.5904
     - RF port reflection met
   * - passives wcs, hbt bcs
     - temp=27.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.123
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - rf_match_s22.s22_max_db
     - -24.87
     - s22 limit met
   * - passives wcs, hbt bcs
     - temp=85.0
     - rf_match_s22.s22_peak_db
     - -0.6073
     - RF port reflection met
   * - passives wcs, hbt bcs
     - temp=85.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.227
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_lsb_na
     - 434.2
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_pos_ua
     - 27.36
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_neg_ua
     - -27.36
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.0004106
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9997
     - dac_monotonic limit met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_code0_na
     - 1.052e-05
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_step_mv
     - 0.664
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.rc_value
     - 1529
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_sum_v
     - 0.8273
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_tap_v
     - 0.836
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.637
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_emitter_mv
     - 138.2
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_max_v
     - 0.929
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_min_v
     - 0.6727
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_supply_ua
     - -0.0004945
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.06352
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.589
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_lsb_na
     - 431.8
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_fs_pos_ua
     - 27.2
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_fs_neg_ua
     - -27.2
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.0004698
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9997
     - dac_monotonic limit met
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_code0_na
     - 1.817e-05
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_step_mv
     - 0.6647
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.rc_value
     - 1540
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_sum_v
     - 0.7785
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_tap_v
     - 0.7883
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.539
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_emitter_mv
     - 138.5
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_vce_max_v
     - 0.9612
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_vce_min_v
     - 0.6206
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_supply_ua
     - -0.0007273
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.07046
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.624
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_lsb_na
     - 427.9
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_fs_pos_ua
     - 26.96
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_fs_neg_ua
     - -26.96
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.0005353
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9996
     - dac_monotonic limit met
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_code0_na
     - 7.876e-05
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_step_mv
     - 0.6658
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.rc_value
     - 1556
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_sum_v
     - 0.7169
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_tap_v
     - 0.7283
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.412
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_emitter_mv
     - 138.8
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_vce_max_v
     - 1.088
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_vce_min_v
     - 0.5552
     - VCE within 0.4 to 1.5 V met
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_supply_ua
     - -0.001461
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1213
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.704
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.tail_ua
     - 254.4
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.ptat_tail_ua
     - 242.8
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.if_tail_ua
     - 241.4
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vbn_v
     - 0.9634
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vbp_v
     - 0.9343
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_if_drop
     - 0.8482
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_lo_drop
     - 0.3975
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.q4_stack_ma
     - 4.316
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_ob_v
     - 1.026
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_dac_v
     - 0.8588
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.iref_v
     - 1.774
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.supply_ma
     - 14.12
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vce_max_v
     - 1.328
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vce_min_v
     - 0.8029
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.tail_ua
     - 250.5
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.ptat_tail_ua
     - 268.3
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.if_tail_ua
     - 267.5
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vbn_v
     - 0.9214
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vbp_v
     - 0.9046
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_if_drop
     - 0.8071
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_lo_drop
     - 0.4536
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.q4_stack_ma
     - 4.257
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_ob_v
     - 0.9937
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_dac_v
     - 0.7935
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.iref_v
     - 1.686
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.supply_ma
     - 14.54
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vce_max_v
     - 1.238
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vce_min_v
     - 0.7573
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.tail_ua
     - 244.8
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.ptat_tail_ua
     - 294.2
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.if_tail_ua
     - 294.3
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vbn_v
     - 0.8662
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vbp_v
     - 0.8636
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_if_drop
     - 0.7533
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_lo_drop
     - 0.5198
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.q4_stack_ma
     - 4.166
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_ob_v
     - 0.9505
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_dac_v
     - 0.7092
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.iref_v
     - 1.57
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.supply_ma
     - 14.93
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vce_max_v
     - 1.246
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vce_min_v
     - 0.6916
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.supply_a
     - -0.01418
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.supply_ma
     - 14.18
     - supply_current met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.usb_dbm
     - -11.27
     - upconversion_tt met, upconversion met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.lo_dbm
     - -58.19
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.image_dbm
     - -11.24
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.conv_gain_db
     - 13.73
     - conv_gain met, conv_gain_temp met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.lo_ft_dbc
     - -46.92
     - lo_ft_coupling met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.image_dbc
     - 0.0292
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.supply_a
     - -0.0146
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.supply_ma
     - 14.6
     - supply_current met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.usb_dbm
     - -12.06
     - upconversion_tt met, upconversion met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.lo_dbm
     - -55.28
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.image_dbm
     - -12.03
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.conv_gain_db
     - 12.94
     - conv_gain met, conv_gain_temp met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.lo_ft_dbc
     - -43.22
     - lo_ft_coupling met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.image_dbc
     - 0.0308
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.supply_a
     - -0.01497
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.supply_ma
     - 14.97
     - supply_current met
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.usb_dbm
     - -13.33
     - upconversion_tt met, upconversion met
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.lo_dbm
     - -53.09
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.image_dbm
     - -13.3
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.conv_gain_db
     - 11.67
     - conv_gain met, conv_gain_temp met
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.lo_ft_dbc
     - -39.76
     - lo_ft_coupling missed
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.image_dbc
     - 0.0334
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.supply_ma
     - 14.18
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.vce_max_v
     - 1.376
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.vce_min_v
     - 0.4235
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.tail_min_v
     - 0.9754
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.if_amp
     - 0.09275
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.rf_amp
     - 0.08748
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.core_gain_db
     - 5.153
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.chain_gain_db
     - -5.661
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.conv_gain_db
     - -0.5081
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.lo_ft_dbc
     - -47.43
     - lo_ft_coupling limit met
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.supply_ma
     - 14.6
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.vce_max_v
     - 1.377
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.vce_min_v
     - 0.4949
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.tail_min_v
     - 0.9382
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.if_amp
     - 0.08945
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.rf_amp
     - 0.07996
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.core_gain_db
     - 4.802
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.chain_gain_db
     - -5.776
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.conv_gain_db
     - -0.974
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.lo_ft_dbc
     - -43.59
     - lo_ft_coupling limit met
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.supply_ma
     - 14.97
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.vce_max_v
     - 1.384
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.vce_min_v
     - 0.5161
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.tail_min_v
     - 0.906
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.if_amp
     - 0.08546
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.rf_amp
     - 0.06918
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.core_gain_db
     - 4.099
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.chain_gain_db
     - -5.935
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.conv_gain_db
     - -1.836
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.lo_ft_dbc
     - -40.03
     - lo_ft_coupling limit met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - headroom.vce_max_v
     - 1.373
     - vce_max met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - headroom.vce_min_v
     - 0.4229
     - vce_min met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - headroom.devices_counted
     - 314
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - headroom.vce_max_v
     - 1.375
     - vce_max met
   * - passives bcs, hbt wcs
     - temp=27.0
     - headroom.vce_min_v
     - 0.4942
     - vce_min met
   * - passives bcs, hbt wcs
     - temp=27.0
     - headroom.devices_counted
     - 314
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - headroom.vce_max_v
     - 1.382
     - vce_max met
   * - passives bcs, hbt wcs
     - temp=85.0
     - headroom.vce_min_v
     - 0.4876
     - vce_min met
   * - passives bcs, hbt wcs
     - temp=85.0
     - headroom.devices_counted
     - 314
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.if_p_dc
     - 1.887
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.if_n_dc
     - 1.888
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.d_if
     - 0.6125
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vb_if_dc
     - 1.652
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.tail_v
     - 0.749
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vce_a
     - 1.066
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vce_b
     - 1.065
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vce_tail
     - 0.6829
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.gain
     - 5.325
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.gain_db
     - 14.53
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.phase_deg
     - -9.049
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.gain_emf
     - 2.609
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.s11_db
     - -23.65
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vbif_ratio
     - 0.125
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.if_p_dc
     - 1.815
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.if_n_dc
     - 1.816
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.d_if
     - 0.6844
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vb_if_dc
     - 1.693
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.tail_v
     - 0.8246
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vce_a
     - 0.9098
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vce_b
     - 0.9095
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vce_tail
     - 0.7517
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.gain
     - 5.142
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.gain_db
     - 14.22
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.phase_deg
     - -8.79
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.gain_emf
     - 2.514
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.s11_db
     - -23.34
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vbif_ratio
     - 0.1261
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.if_p_dc
     - 1.737
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.if_n_dc
     - 1.737
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.d_if
     - 0.763
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vb_if_dc
     - 1.747
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.tail_v
     - 0.9252
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vce_a
     - 0.7218
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vce_b
     - 0.7213
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vce_tail
     - 0.8453
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.gain
     - 4.91
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.gain_db
     - 13.82
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.phase_deg
     - -8.662
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.gain_emf
     - 2.4
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.s11_db
     - -23.19
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vbif_ratio
     - 0.1264
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_p_dc
     - 2.388
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_n_dc
     - 2.388
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_drop
     - 0.1124
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.tail_v
     - 1.214
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.s11_ss_db
     - -24.85
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_fund_v
     - 0.2622
     - LO swing at the quad bases, 0.2 to 0.3 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_peak_v
     - 0.2302
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.amp_imb_db
     - -0.1956
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.phase_imb_deg
     - -2.785
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.cm_to_diff_db
     - -37.46
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_in_v
     - 0.302
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.s11_db
     - -25.03
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_drop_mean
     - 0.1125
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_max
     - 1.336
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_min
     - 0.8515
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_max
     - 1.281
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_min
     - 1.069
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_max
     - 0.8144
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_min
     - 0.707
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_p_dc
     - 2.389
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_n_dc
     - 2.389
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_drop
     - 0.111
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.tail_v
     - 1.199
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.s11_ss_db
     - -24.8
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_fund_v
     - 0.2529
     - LO swing at the quad bases, 0.2 to 0.3 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_peak_v
     - 0.2242
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.amp_imb_db
     - -0.2022
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.phase_imb_deg
     - -2.943
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.cm_to_diff_db
     - -37.01
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_in_v
     - 0.3018
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.s11_db
     - -24.96
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_drop_mean
     - 0.1111
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_pair_max
     - 1.351
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_pair_min
     - 0.8736
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_tail_max
     - 1.266
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_tail_min
     - 1.054
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_quad_max
     - 0.7552
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_quad_min
     - 0.661
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_p_dc
     - 2.391
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_n_dc
     - 2.391
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_drop
     - 0.109
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.tail_v
     - 1.187
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.s11_ss_db
     - -24.86
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_fund_v
     - 0.2404
     - LO swing at the quad bases, 0.2 to 0.3 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_peak_v
     - 0.2158
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.amp_imb_db
     - -0.2124
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.phase_imb_deg
     - -3.181
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.cm_to_diff_db
     - -36.38
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_in_v
     - 0.302
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.s11_db
     - -25
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_drop_mean
     - 0.1092
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_pair_max
     - 1.363
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_pair_min
     - 0.895
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_tail_max
     - 1.254
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_tail_min
     - 1.042
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_quad_max
     - 0.6849
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_quad_min
     - 0.6051
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - output_balun_cmrr.stack_ma
     - 4.313
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - output_balun_cmrr.diff_gain_db
     - -5.929
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - output_balun_cmrr.cmrr_db
     - 32.27
     - output_balun_cmrr met
   * - passives bcs, hbt wcs
     - temp=27.0
     - output_balun_cmrr.stack_ma
     - 4.257
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - output_balun_cmrr.diff_gain_db
     - -6.061
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - output_balun_cmrr.cmrr_db
     - 31.31
     - output_balun_cmrr met
   * - passives bcs, hbt wcs
     - temp=85.0
     - output_balun_cmrr.stack_ma
     - 4.17
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - output_balun_cmrr.diff_gain_db
     - -6.245
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - output_balun_cmrr.cmrr_db
     - 30.28
     - output_balun_cmrr met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - rf_match_s22.s22_max_db
     - -34.95
     - s22 limit met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - rf_match_s22.s22_peak_db
     - -0.3634
     - RF port reflection met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - rf_match_s22.s22_peak_above_1g_db
     - -6.993
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - rf_match_s22.s22_max_db
     - -47.29
     - s22 limit met
   * - passives bcs, hbt wcs
     - temp=27.0
     - rf_match_s22.s22_peak_db
     - -0.373
     - RF port reflection met
   * - passives bcs, hbt wcs
     - temp=27.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.152
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=85.0
     - rf_match_s22.s22_max_db
     - -36.04
     - s22 limit met
   * - passives bcs, hbt wcs
     - temp=85.0
     - rf_match_s22.s22_peak_db
     - -0.3869
     - RF port reflection met
   * - passives bcs, hbt wcs
     - temp=85.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.375
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_lsb_na
     - 522
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_pos_ua
     - 32.89
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_neg_ua
     - -32.89
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.0004489
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9997
     - dac_monotonic limit met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_code0_na
     - 4.52e-05
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_step_mv
     - 0.6541
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.rc_value
     - 1253
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_sum_v
     - 0.8356
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_tap_v
     - 0.8462
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.664
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_emitter_mv
     - 136.3
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_max_v
     - 0.9705
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_min_v
     - 0.6794
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_supply_ua
     - -0.0005121
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.08335
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.813
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_lsb_na
     - 521.7
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_fs_pos_ua
     - 32.87
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_fs_neg_ua
     - -32.87
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.0005112
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9997
     - dac_monotonic limit met
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_code0_na
     - 7.157e-05
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_step_mv
     - 0.6581
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.rc_value
     - 1261
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_sum_v
     - 0.7881
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_tap_v
     - 0.8001
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.57
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_emitter_mv
     - 137.4
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_vce_max_v
     - 0.9297
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_vce_min_v
     - 0.627
     - VCE within 0.4 to 1.5 V met
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_supply_ua
     - -0.0007347
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.08797
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.838
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -41.22 to -21.64
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.lo_ft_dbc
     - -45.37 to -40.15
     - lo_feedthrough met
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.usb_trimmed_dbm
     - -12.15 to -11.84
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.trim_code
     - -1
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.trim_imbalance_ua
     - 5.53 to 6.34
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.trim_step_ua
     - 17.1 to 17.8
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.dac_reach_mv
     - 6.556 to 6.696
     - dac_reach met
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.dac_step_mv
     - 0.1041 to 0.1063
     - dac_step met
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.dac_worst_step_lsb
     - 0.6481 to 0.857
     - dac_monotonic met
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.model_lo_ft_dbc
     - -45.52 to -40.88
     - reported, no row or bound
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.model_lo_ft_error_db
     - -3.403 to 2.128
     - model_lo_ft_optimism missed
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -40.69 to -18.47
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.lo_ft_dbc
     - -57.4 to -44.48
     - lo_feedthrough met
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.usb_trimmed_dbm
     - -11.77 to -11.44
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.trim_code
     - -1
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.trim_imbalance_ua
     - -9.77 to 7.97
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.trim_step_ua
     - 19.88 to 20.98
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.dac_reach_mv
     - 6.539 to 6.708
     - dac_reach met
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.dac_step_mv
     - 0.1038 to 0.1065
     - dac_step met
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.dac_worst_step_lsb
     - 0.5717 to 0.8581
     - dac_monotonic met
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.model_lo_ft_dbc
     - -54.22 to -45.06
     - reported, no row or bound
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.model_lo_ft_error_db
     - -5.376 to 3.184
     - model_lo_ft_optimism missed
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -30.43 to -26.57
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.lo_ft_dbc
     - -60.49 to -42.54
     - lo_feedthrough met
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.usb_trimmed_dbm
     - -9.382 to -9.12
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.trim_code
     - -3
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.trim_imbalance_ua
     - -8.31 to -2.3
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.trim_step_ua
     - 18.32 to 19.41
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.dac_reach_mv
     - 6.432 to 6.581
     - dac_reach met
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.dac_step_mv
     - 0.1021 to 0.1045
     - dac_step met
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.dac_worst_step_lsb
     - 0.599 to 0.8585
     - dac_monotonic met
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.model_lo_ft_dbc
     - -63.22 to -42.57
     - reported, no row or bound
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.model_lo_ft_error_db
     - -2.723 to -0.025
     - model_lo_ft_optimism met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -27.81 to -24.65
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.lo_ft_dbc
     - -60.43 to -36.61
     - lo_feedthrough met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.usb_trimmed_dbm
     - -11.97 to -11.68
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.trim_code
     - -4
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.trim_imbalance_ua
     - -2.49 to 2.52
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.trim_step_ua
     - 17.86 to 19
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.dac_reach_mv
     - 6.698 to 6.866
     - dac_reach met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.dac_step_mv
     - 0.1063 to 0.109
     - dac_step met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.dac_worst_step_lsb
     - 0.6137 to 0.8689
     - dac_monotonic met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.model_lo_ft_dbc
     - -63.31 to -41.33
     - reported, no row or bound
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.model_lo_ft_error_db
     - -4.723 to -1.796
     - model_lo_ft_optimism missed

Runs that gave no figure
------------------------

- passives bcs, hbt wcs: trim_dac_codes temp=85.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/crossings-passives_fast_hbt_slow/spec/trim_dac_codes/passives_fast_hbt_slow_temp_85.0/run.log

Commands
--------

These ran on commit f28af33.

::

   signoff sim signoff/fenmix.toml conversion headroom --corner slow_cold -j 2 --out build/crossings/fenmix-slow_cold --at vdd=2.625
   signoff sim benches/blocks/blocks.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 --corner slow_cold -j 2 --out build/crossings/blocks-slow_cold --at vdd=2.625
   signoff sim signoff/fenmix.toml conversion headroom --corner fast_hot -j 2 --out build/crossings/fenmix-fast_hot --at vdd=2.375
   signoff sim benches/blocks/blocks.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 --corner fast_hot -j 2 --out build/crossings/blocks-fast_hot --at vdd=2.375
   signoff sim benches/crossings.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 conversion headroom --corner passives_slow_hbt_fast -j 2 --out build/crossings/crossings-passives_slow_hbt_fast --at temp=-20,27,85
   signoff sim benches/crossings.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 conversion headroom --corner passives_fast_hbt_slow -j 2 --out build/crossings/crossings-passives_fast_hbt_slow --at temp=-20,27,85
   signoff sim signoff/fenmix.toml trimmed --corner slow_cold -j 2 --out build/crossings/fenmix-slow_cold --at vdd=2.625 --samples 3
   signoff sim signoff/fenmix.toml trimmed --corner fast_hot -j 2 --out build/crossings/fenmix-fast_hot --at vdd=2.375 --samples 3
   signoff sim benches/crossings.toml trimmed --corner passives_slow_hbt_fast -j 2 --out build/crossings/crossings-passives_slow_hbt_fast --samples 3
   signoff sim benches/crossings.toml trimmed --corner passives_fast_hbt_slow -j 2 --out build/crossings/crossings-passives_fast_hbt_slow --samples 3
