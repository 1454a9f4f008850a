Crossings
=========

This file is written by ``make crossings`` (tools/crossings.py) and lists every figure that the benches printed
at the crossings of the supply, temperature and process ranges that the locked corners do not pair. The
verdict column compares a figure with the project's rows on the same figure, where there is one. Runs from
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
     - -0.01131
     - -
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.supply_ma
     - 11.31
     - supply_current met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.usb_dbm
     - -13.29
     - upconversion_tt met, upconversion met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.lo_dbm
     - -82.45
     - -
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.image_dbm
     - -13.11
     - -
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.conv_gain_db
     - 11.71
     - conv_gain met, conv_gain_temp met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.lo_ft_dbc
     - -69.16
     - lo_ft_coupling met
   * - ss, -20 C, 2.625 V
     - temp=-20 vdd=2.625
     - conversion.image_dbc
     - 0.1833
     - -
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.supply_a
     - -0.012
     - -
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.supply_ma
     - 12
     - supply_current met
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.usb_dbm
     - -15.01
     - upconversion_tt met, upconversion met
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.lo_dbm
     - -58.68
     - -
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.image_dbm
     - -14.82
     - -
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.conv_gain_db
     - 9.989
     - conv_gain met, conv_gain_temp met
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.lo_ft_dbc
     - -43.66
     - lo_ft_coupling met
   * - ss, -20 C, 2.625 V
     - temp=85 vdd=2.625
     - conversion.image_dbc
     - 0.1906
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.supply_a
     - -0.01131
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.supply_ma
     - 11.31
     - supply_current met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.usb_dbm
     - -13.29
     - upconversion_tt met, upconversion met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.lo_dbm
     - -82.45
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.image_dbm
     - -13.11
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.conv_gain_db
     - 11.71
     - conv_gain met, conv_gain_temp met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.lo_ft_dbc
     - -69.16
     - lo_ft_coupling met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - conversion.image_dbc
     - 0.1833
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - headroom.vce_max_v
     - 1.427
     - vce_max met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - headroom.vce_min_v
     - 0.4429
     - vce_min met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - headroom.devices_counted
     - 257
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.tail_ua
     - 252.8
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.ptat_tail_ua
     - 208.7
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vbn_v
     - 0.981
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vbp_v
     - 0.9304
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_if_drop
     - 0.6192
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_lo_drop
     - 0.4319
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.q4_stack_ma
     - 4.123
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_ob_v
     - 1.044
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vb_dac_v
     - 0.886
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.iref_v
     - 1.791
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.bias_ma
     - 0.267
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vce_max_v
     - 1.252
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - bias_op.vce_min_v
     - 0.7164
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.supply_ma
     - 9.24
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.vce_max_v
     - 1.404
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.vce_min_v
     - 0.3925
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.tail_min_v
     - 0.8922
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.if_amp
     - 0.08082
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.rf_amp
     - 0.08238
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.core_gain_db
     - 6.41
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.chain_gain_db
     - -6.243
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.conv_gain_db
     - 0.1662
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - gilbert_core_conversion.lo_ft_dbc
     - -65.99
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.if_p_dc
     - 1.646
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.if_n_dc
     - 1.647
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.d_if
     - 0.9785
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vb_if_dc
     - 2.075
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.tail_v
     - 1.078
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vce_a
     - 0.4093
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vce_b
     - 0.409
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vce_tail
     - 0.9763
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.gain
     - 4.722
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.gain_db
     - 13.48
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.phase_deg
     - -6.117
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.gain_emf
     - 2.506
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.s11_db
     - -19.31
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - if_balun_gain.vbif_ratio
     - 0.1753
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_p_dc
     - 2.492
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_n_dc
     - 2.492
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_drop
     - 0.1327
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.tail_v
     - 1.284
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.s11_ss_db
     - -25.99
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_fund_v
     - 0.3111
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_peak_v
     - 0.2741
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.amp_imb_db
     - -0.08766
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.phase_imb_deg
     - -3.234
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.cm_to_diff_db
     - -36.87
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_in_v
     - 0.3289
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.s11_db
     - -26.08
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.lo_drop_mean
     - 0.1328
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_pair_max
     - 1.395
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_pair_min
     - 0.8422
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_tail_max
     - 1.354
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_tail_min
     - 1.121
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_quad_max
     - 0.7135
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - lo_balun_drive.vce_quad_min
     - 0.4738
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - output_balun_cmrr.stack_ma
     - 4.131
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - output_balun_cmrr.diff_gain_db
     - -6.49
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - output_balun_cmrr.cmrr_db
     - 31.55
     - output_balun_cmrr met
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - rf_match_s22.s22_max_db
     - -24.81
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - rf_match_s22.s22_peak_db
     - -0.608
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - rf_match_s22.s22_peak_above_1g_db
     - -7.284
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_lsb_na
     - 394.4
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_fs_pos_ua
     - 24.85
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_fs_neg_ua
     - -24.85
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.01263
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_step_min_lsb
     - 0.9876
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_code0_na
     - 0.1029
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_step_mv
     - 0.6032
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.rc_value
     - 1529
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_sum_v
     - 0.859
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_tap_v
     - 0.8671
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_cascode_base_v
     - 1.676
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_emitter_mv
     - 169.1
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_switch_mv
     - 2.402
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_vce_max_v
     - 0.949
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_vce_min_v
     - 0.6898
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_supply_ua
     - 26.88
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1096
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625
     - trim_dac_codes.dac_cap_skew_ff
     - -1.773
     - -
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.supply_a
     - -0.01301
     - -
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.supply_ma
     - 13.01
     - supply_current met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.usb_dbm
     - -11.78
     - upconversion_tt met, upconversion met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.lo_dbm
     - -64.69
     - -
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.image_dbm
     - -11.66
     - -
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.conv_gain_db
     - 13.22
     - conv_gain met, conv_gain_temp met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.lo_ft_dbc
     - -52.9
     - lo_ft_coupling met
   * - ff, 85 C, 2.375 V
     - temp=-20 vdd=2.375
     - conversion.image_dbc
     - 0.1234
     - -
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.supply_a
     - -0.01449
     - -
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.supply_ma
     - 14.49
     - supply_current met
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.usb_dbm
     - -13.03
     - upconversion_tt met, upconversion met
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.lo_dbm
     - -89.54
     - -
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.image_dbm
     - -12.91
     - -
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.conv_gain_db
     - 11.97
     - conv_gain met, conv_gain_temp met
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.lo_ft_dbc
     - -76.51
     - lo_ft_coupling met
   * - ff, 85 C, 2.375 V
     - temp=85 vdd=2.375
     - conversion.image_dbc
     - 0.1274
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.supply_a
     - -0.01449
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.supply_ma
     - 14.49
     - supply_current met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.usb_dbm
     - -13.03
     - upconversion_tt met, upconversion met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.lo_dbm
     - -89.54
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.image_dbm
     - -12.91
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.conv_gain_db
     - 11.97
     - conv_gain met, conv_gain_temp met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.lo_ft_dbc
     - -76.51
     - lo_ft_coupling met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - conversion.image_dbc
     - 0.1274
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - headroom.vce_max_v
     - 1.296
     - vce_max met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - headroom.vce_min_v
     - 0.4267
     - vce_min met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - headroom.devices_counted
     - 257
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.tail_ua
     - 252.7
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.ptat_tail_ua
     - 321.6
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vbn_v
     - 0.8511
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vbp_v
     - 0.8539
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_if_drop
     - 0.6107
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_lo_drop
     - 0.4701
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.q4_stack_ma
     - 5.04
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_ob_v
     - 0.9413
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vb_dac_v
     - 0.7831
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.iref_v
     - 1.532
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.bias_ma
     - 0.2908
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vce_max_v
     - 1.118
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - bias_op.vce_min_v
     - 0.6125
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.supply_ma
     - 9.902
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.vce_max_v
     - 1.213
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.vce_min_v
     - 0.4264
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.tail_min_v
     - 0.8929
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.if_amp
     - 0.06971
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.rf_amp
     - 0.06839
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.core_gain_db
     - 5.428
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.chain_gain_db
     - -5.594
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.conv_gain_db
     - -0.1658
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - gilbert_core_conversion.lo_ft_dbc
     - -66.47
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.if_p_dc
     - 1.578
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.if_n_dc
     - 1.578
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.d_if
     - 0.7969
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vb_if_dc
     - 1.825
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.tail_v
     - 0.9792
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vce_a
     - 0.4689
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vce_b
     - 0.4687
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vce_tail
     - 0.8947
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.gain
     - 4.385
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.gain_db
     - 12.84
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.phase_deg
     - 1.404
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.gain_emf
     - 2.167
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.s11_db
     - -17.67
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - if_balun_gain.vbif_ratio
     - 0.2493
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_p_dc
     - 2.263
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_n_dc
     - 2.263
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_drop
     - 0.1116
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.tail_v
     - 1.15
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.s11_ss_db
     - -25.03
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_fund_v
     - 0.2525
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_peak_v
     - 0.2234
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.amp_imb_db
     - -0.08088
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.phase_imb_deg
     - -2.802
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.cm_to_diff_db
     - -38.1
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_in_v
     - 0.3022
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.s11_db
     - -25.17
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.lo_drop_mean
     - 0.1117
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_pair_max
     - 1.276
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_pair_min
     - 0.7992
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_tail_max
     - 1.22
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_tail_min
     - 1.004
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_quad_max
     - 0.5454
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - lo_balun_drive.vce_quad_min
     - 0.3907
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - output_balun_cmrr.stack_ma
     - 5.042
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - output_balun_cmrr.diff_gain_db
     - -5.868
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - output_balun_cmrr.cmrr_db
     - 34.61
     - output_balun_cmrr met
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - rf_match_s22.s22_max_db
     - -35.09
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - rf_match_s22.s22_peak_db
     - -0.3635
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - rf_match_s22.s22_peak_above_1g_db
     - -6.959
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_lsb_na
     - 619.8
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_fs_pos_ua
     - 39.05
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_fs_neg_ua
     - -39.05
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.008161
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_step_min_lsb
     - 0.9922
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_code0_na
     - 0.3405
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_step_mv
     - 0.7902
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.rc_value
     - 1275
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_sum_v
     - 0.6948
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_tap_v
     - 0.7109
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_cascode_base_v
     - 1.403
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_emitter_mv
     - 223.3
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_switch_mv
     - 5.306
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_vce_max_v
     - 0.9719
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_vce_min_v
     - 0.4716
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_supply_ua
     - 42.2
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1336
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375
     - trim_dac_codes.dac_cap_skew_ff
     - -1.355
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.tail_ua
     - 261
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.ptat_tail_ua
     - 219.5
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vbn_v
     - 0.9693
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vbp_v
     - 0.9199
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_if_drop
     - 0.6042
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_lo_drop
     - 0.399
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.q4_stack_ma
     - 4.653
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_ob_v
     - 1.035
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vb_dac_v
     - 0.8726
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.iref_v
     - 1.764
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.bias_ma
     - 0.2514
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vce_max_v
     - 1.225
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - bias_op.vce_min_v
     - 0.7041
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.tail_ua
     - 259.6
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.ptat_tail_ua
     - 250.4
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vbn_v
     - 0.9267
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vbp_v
     - 0.8912
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_if_drop
     - 0.6407
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_lo_drop
     - 0.451
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.q4_stack_ma
     - 4.739
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_ob_v
     - 1.004
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vb_dac_v
     - 0.8342
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.iref_v
     - 1.671
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.bias_ma
     - 0.2618
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vce_max_v
     - 1.182
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - bias_op.vce_min_v
     - 0.6559
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.tail_ua
     - 256.9
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.ptat_tail_ua
     - 283.8
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vbn_v
     - 0.8707
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vbp_v
     - 0.8517
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_if_drop
     - 0.6861
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_lo_drop
     - 0.5124
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.q4_stack_ma
     - 4.806
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_ob_v
     - 0.9614
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vb_dac_v
     - 0.7838
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.iref_v
     - 1.55
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.bias_ma
     - 0.2749
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vce_max_v
     - 1.16
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - bias_op.vce_min_v
     - 0.5933
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.supply_a
     - -0.01215
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.supply_ma
     - 12.15
     - supply_current met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.usb_dbm
     - -10.54
     - upconversion_tt met, upconversion met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.lo_dbm
     - -62.53
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.image_dbm
     - -10.51
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.conv_gain_db
     - 14.46
     - conv_gain met, conv_gain_temp met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.lo_ft_dbc
     - -51.99
     - lo_ft_coupling met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - conversion.image_dbc
     - 0.0276
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.supply_a
     - -0.01285
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.supply_ma
     - 12.85
     - supply_current met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.usb_dbm
     - -10.88
     - upconversion_tt met, upconversion met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.lo_dbm
     - -66.33
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.image_dbm
     - -10.85
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.conv_gain_db
     - 14.12
     - conv_gain met, conv_gain_temp met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.lo_ft_dbc
     - -55.45
     - lo_ft_coupling met
   * - passives wcs, hbt bcs
     - temp=27.0
     - conversion.image_dbc
     - 0.0288
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.supply_a
     - -0.01356
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.supply_ma
     - 13.56
     - supply_current met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.usb_dbm
     - -11.45
     - upconversion_tt met, upconversion met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.lo_dbm
     - -77.89
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.image_dbm
     - -11.41
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.conv_gain_db
     - 13.55
     - conv_gain met, conv_gain_temp met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.lo_ft_dbc
     - -66.44
     - lo_ft_coupling met
   * - passives wcs, hbt bcs
     - temp=85.0
     - conversion.image_dbc
     - 0.0313
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.supply_ma
     - 9.289
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.vce_max_v
     - 1.407
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.vce_min_v
     - 0.3662
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.tail_min_v
     - 0.7853
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.if_amp
     - 0.08486
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.rf_amp
     - 0.09959
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.core_gain_db
     - 7.467
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.chain_gain_db
     - -6.076
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.conv_gain_db
     - 1.391
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - gilbert_core_conversion.lo_ft_dbc
     - -63.51
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.supply_ma
     - 9.747
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.vce_max_v
     - 1.36
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.vce_min_v
     - 0.3669
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.tail_min_v
     - 0.8226
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.if_amp
     - 0.08447
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.rf_amp
     - 0.09266
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.core_gain_db
     - 6.897
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.chain_gain_db
     - -6.093
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.conv_gain_db
     - 0.8039
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - gilbert_core_conversion.lo_ft_dbc
     - -64.28
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.supply_ma
     - 10.28
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.vce_max_v
     - 1.3
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.vce_min_v
     - 0.3356
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.tail_min_v
     - 0.8697
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.if_amp
     - 0.08426
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.rf_amp
     - 0.08423
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.core_gain_db
     - 6.147
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.chain_gain_db
     - -6.149
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.conv_gain_db
     - -0.002936
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - gilbert_core_conversion.lo_ft_dbc
     - -64.84
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - headroom.vce_max_v
     - 1.328
     - vce_max met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - headroom.vce_min_v
     - 0.4721
     - vce_min met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - headroom.devices_counted
     - 251
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - headroom.vce_max_v
     - 1.339
     - vce_max met
   * - passives wcs, hbt bcs
     - temp=27.0
     - headroom.vce_min_v
     - 0.4623
     - vce_min met
   * - passives wcs, hbt bcs
     - temp=27.0
     - headroom.devices_counted
     - 251
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - headroom.vce_max_v
     - 1.346
     - vce_max met
   * - passives wcs, hbt bcs
     - temp=85.0
     - headroom.vce_min_v
     - 0.3966
     - vce_min missed
   * - passives wcs, hbt bcs
     - temp=85.0
     - headroom.devices_counted
     - 251
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.if_p_dc
     - 1.516
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.if_n_dc
     - 1.516
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.d_if
     - 0.9838
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vb_if_dc
     - 1.95
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.tail_v
     - 0.965
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vce_a
     - 0.3907
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vce_b
     - 0.3906
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vce_tail
     - 0.8626
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.gain
     - 4.933
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.gain_db
     - 13.86
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.phase_deg
     - -4.887
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.gain_emf
     - 2.618
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.s11_db
     - -19.34
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - if_balun_gain.vbif_ratio
     - 0.1753
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.if_p_dc
     - 1.513
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.if_n_dc
     - 1.513
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.d_if
     - 0.9873
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vb_if_dc
     - 1.95
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.tail_v
     - 1.012
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vce_a
     - 0.3404
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vce_b
     - 0.3402
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vce_tail
     - 0.9099
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.gain
     - 4.787
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.gain_db
     - 13.6
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.phase_deg
     - -5.284
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.gain_emf
     - 2.545
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.s11_db
     - -19.28
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - if_balun_gain.vbif_ratio
     - 0.1746
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.if_p_dc
     - 1.506
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.if_n_dc
     - 1.506
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.d_if
     - 0.9944
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vb_if_dc
     - 1.95
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.tail_v
     - 1.071
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vce_a
     - 0.2724
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vce_b
     - 0.2722
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vce_tail
     - 0.9708
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.gain
     - 4.606
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.gain_db
     - 13.27
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.phase_deg
     - -5.987
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.gain_emf
     - 2.456
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.s11_db
     - -19.16
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - if_balun_gain.vbif_ratio
     - 0.1734
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_p_dc
     - 2.367
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_n_dc
     - 2.368
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_drop
     - 0.1326
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.tail_v
     - 1.175
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.s11_ss_db
     - -26.12
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_fund_v
     - 0.316
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_peak_v
     - 0.2737
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.amp_imb_db
     - -0.06678
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.phase_imb_deg
     - -2.844
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.cm_to_diff_db
     - -38.02
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_in_v
     - 0.329
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.s11_db
     - -26.23
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.lo_drop_mean
     - 0.1326
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_max
     - 1.376
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_min
     - 0.8221
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_max
     - 1.25
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_min
     - 1.016
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_max
     - 0.7004
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_min
     - 0.4209
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_p_dc
     - 2.367
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_n_dc
     - 2.367
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_drop
     - 0.133
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.tail_v
     - 1.217
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.s11_ss_db
     - -26.09
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_fund_v
     - 0.312
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_peak_v
     - 0.2725
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.amp_imb_db
     - -0.06871
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.phase_imb_deg
     - -2.896
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.cm_to_diff_db
     - -37.86
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_in_v
     - 0.3291
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.s11_db
     - -26.19
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.lo_drop_mean
     - 0.1331
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_pair_max
     - 1.335
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_pair_min
     - 0.7829
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_tail_max
     - 1.29
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_tail_min
     - 1.055
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_quad_max
     - 0.6505
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - lo_balun_drive.vce_quad_min
     - 0.4086
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_p_dc
     - 2.366
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_n_dc
     - 2.366
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_drop
     - 0.134
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.tail_v
     - 1.272
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.s11_ss_db
     - -25.91
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_fund_v
     - 0.3065
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_peak_v
     - 0.271
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.amp_imb_db
     - -0.07154
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.phase_imb_deg
     - -2.969
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.cm_to_diff_db
     - -37.64
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_in_v
     - 0.3295
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.s11_db
     - -25.99
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.lo_drop_mean
     - 0.134
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_pair_max
     - 1.282
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_pair_min
     - 0.7317
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_tail_max
     - 1.341
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_tail_min
     - 1.106
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_quad_max
     - 0.5888
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - lo_balun_drive.vce_quad_min
     - 0.3751
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - output_balun_cmrr.stack_ma
     - 4.661
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - output_balun_cmrr.diff_gain_db
     - -6.176
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - output_balun_cmrr.cmrr_db
     - 33.82
     - output_balun_cmrr met
   * - passives wcs, hbt bcs
     - temp=27.0
     - output_balun_cmrr.stack_ma
     - 4.748
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - output_balun_cmrr.diff_gain_db
     - -6.286
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - output_balun_cmrr.cmrr_db
     - 33.59
     - output_balun_cmrr met
   * - passives wcs, hbt bcs
     - temp=85.0
     - output_balun_cmrr.stack_ma
     - 4.818
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - output_balun_cmrr.diff_gain_db
     - -6.435
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - output_balun_cmrr.cmrr_db
     - 33.26
     - output_balun_cmrr met
   * - passives wcs, hbt bcs
     - temp=-20.0
     - rf_match_s22.s22_max_db
     - -28.39
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - rf_match_s22.s22_peak_db
     - -0.5857
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.091
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - rf_match_s22.s22_max_db
     - -27.07
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - rf_match_s22.s22_peak_db
     - -0.5929
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.127
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - rf_match_s22.s22_max_db
     - -25.48
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - rf_match_s22.s22_peak_db
     - -0.603
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.18
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_lsb_na
     - 392.9
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_pos_ua
     - 24.75
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_neg_ua
     - -24.75
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.004335
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.996
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_code0_na
     - 0.09982
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_step_mv
     - 0.6008
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.rc_value
     - 1529
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_sum_v
     - 0.833
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_tap_v
     - 0.8409
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.638
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_emitter_mv
     - 168
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_switch_mv
     - 2.325
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_max_v
     - 0.8623
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_min_v
     - 0.5835
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_supply_ua
     - 26.73
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1056
     - -
   * - passives wcs, hbt bcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.505
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_lsb_na
     - 452.7
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_fs_pos_ua
     - 28.52
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_fs_neg_ua
     - -28.52
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.006114
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9942
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_code0_na
     - 0.1062
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_step_mv
     - 0.697
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.rc_value
     - 1540
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_sum_v
     - 0.7799
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_tap_v
     - 0.7902
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.539
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_emitter_mv
     - 195.6
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_switch_mv
     - 3.236
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_vce_max_v
     - 0.9611
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_vce_min_v
     - 0.5843
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_supply_ua
     - 30.81
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1551
     - -
   * - passives wcs, hbt bcs
     - temp=27.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.495
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_lsb_na
     - 522.9
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_fs_pos_ua
     - 32.95
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_fs_neg_ua
     - -32.95
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.008141
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9923
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_code0_na
     - 0.2466
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_step_mv
     - 0.8137
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.rc_value
     - 1556
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_sum_v
     - 0.7118
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_tap_v
     - 0.7256
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.412
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_emitter_mv
     - 229.4
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_switch_mv
     - 4.616
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_vce_max_v
     - 1.088
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_vce_min_v
     - 0.4824
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_supply_ua
     - 35.6
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.3053
     - -
   * - passives wcs, hbt bcs
     - temp=85.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.471
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.tail_ua
     - 249.7
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.ptat_tail_ua
     - 238.8
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vbn_v
     - 0.9626
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vbp_v
     - 0.9336
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_if_drop
     - 0.5476
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_lo_drop
     - 0.3968
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.q4_stack_ma
     - 4.29
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_ob_v
     - 1.025
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vb_dac_v
     - 0.8855
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.iref_v
     - 1.774
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.bias_ma
     - 0.2807
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vce_max_v
     - 1.327
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - bias_op.vce_min_v
     - 0.7344
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.tail_ua
     - 244.8
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.ptat_tail_ua
     - 263
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vbn_v
     - 0.9199
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vbp_v
     - 0.9033
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_if_drop
     - 0.585
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_lo_drop
     - 0.4534
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.q4_stack_ma
     - 4.223
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_ob_v
     - 0.9923
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vb_dac_v
     - 0.8494
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.iref_v
     - 1.684
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.bias_ma
     - 0.3003
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vce_max_v
     - 1.237
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - bias_op.vce_min_v
     - 0.6893
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.tail_ua
     - 237.7
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.ptat_tail_ua
     - 287.2
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vbn_v
     - 0.8639
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vbp_v
     - 0.8616
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_if_drop
     - 0.6314
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_lo_drop
     - 0.5213
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.q4_stack_ma
     - 4.12
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_ob_v
     - 0.9483
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vb_dac_v
     - 0.8018
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.iref_v
     - 1.568
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.bias_ma
     - 0.325
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vce_max_v
     - 1.226
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - bias_op.vce_min_v
     - 0.6306
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.supply_a
     - -0.01207
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.supply_ma
     - 12.07
     - supply_current met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.usb_dbm
     - -12.66
     - upconversion_tt met, upconversion met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.lo_dbm
     - -78.62
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.image_dbm
     - -12.63
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.conv_gain_db
     - 12.34
     - conv_gain met, conv_gain_temp met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.lo_ft_dbc
     - -65.96
     - lo_ft_coupling met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - conversion.image_dbc
     - 0.0317
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.supply_a
     - -0.01245
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.supply_ma
     - 12.45
     - supply_current met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.usb_dbm
     - -13.52
     - upconversion_tt met, upconversion met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.lo_dbm
     - -63.97
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.image_dbm
     - -13.49
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.conv_gain_db
     - 11.48
     - conv_gain met, conv_gain_temp met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.lo_ft_dbc
     - -50.45
     - lo_ft_coupling met
   * - passives bcs, hbt wcs
     - temp=27.0
     - conversion.image_dbc
     - 0.0334
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.supply_a
     - -0.01277
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.supply_ma
     - 12.77
     - supply_current met
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.usb_dbm
     - -14.87
     - upconversion_tt met, upconversion met
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.lo_dbm
     - -58.5
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.image_dbm
     - -14.83
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.conv_gain_db
     - 10.13
     - conv_gain met, conv_gain_temp met
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.lo_ft_dbc
     - -43.63
     - lo_ft_coupling met
   * - passives bcs, hbt wcs
     - temp=85.0
     - conversion.image_dbc
     - 0.0362
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.supply_ma
     - 9.01
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.vce_max_v
     - 1.311
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.vce_min_v
     - 0.4811
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.tail_min_v
     - 0.9126
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.if_amp
     - 0.0671
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.rf_amp
     - 0.06767
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.core_gain_db
     - 5.76
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.chain_gain_db
     - -5.686
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.conv_gain_db
     - 0.07438
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - gilbert_core_conversion.lo_ft_dbc
     - -67.55
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.supply_ma
     - 9.412
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.vce_max_v
     - 1.281
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.vce_min_v
     - 0.4865
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.tail_min_v
     - 0.9473
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.if_amp
     - 0.06566
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.rf_amp
     - 0.06156
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.core_gain_db
     - 5.163
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.chain_gain_db
     - -5.723
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.conv_gain_db
     - -0.5599
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - gilbert_core_conversion.lo_ft_dbc
     - -68.39
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.supply_ma
     - 9.844
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.vce_max_v
     - 1.281
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.vce_min_v
     - 0.4793
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.tail_min_v
     - 0.9912
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.if_amp
     - 0.06423
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.rf_amp
     - 0.05452
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.core_gain_db
     - 4.371
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.chain_gain_db
     - -5.795
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.conv_gain_db
     - -1.423
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - gilbert_core_conversion.lo_ft_dbc
     - -69.27
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - headroom.vce_max_v
     - 1.335
     - vce_max met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - headroom.vce_min_v
     - 0.4275
     - vce_min met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - headroom.devices_counted
     - 251
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - headroom.vce_max_v
     - 1.35
     - vce_max met
   * - passives bcs, hbt wcs
     - temp=27.0
     - headroom.vce_min_v
     - 0.4947
     - vce_min met
   * - passives bcs, hbt wcs
     - temp=27.0
     - headroom.devices_counted
     - 251
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - headroom.vce_max_v
     - 1.36
     - vce_max met
   * - passives bcs, hbt wcs
     - temp=85.0
     - headroom.vce_min_v
     - 0.4925
     - vce_min met
   * - passives bcs, hbt wcs
     - temp=85.0
     - headroom.devices_counted
     - 251
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.if_p_dc
     - 1.716
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.if_n_dc
     - 1.716
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.d_if
     - 0.7843
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vb_if_dc
     - 1.95
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.tail_v
     - 0.9849
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vce_a
     - 0.6027
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vce_b
     - 0.6024
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vce_tail
     - 0.8993
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.gain
     - 4.532
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.gain_db
     - 13.13
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.phase_deg
     - 1.1
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.gain_emf
     - 2.231
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.s11_db
     - -17.53
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - if_balun_gain.vbif_ratio
     - 0.2515
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.if_p_dc
     - 1.712
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.if_n_dc
     - 1.712
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.d_if
     - 0.7882
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vb_if_dc
     - 1.949
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.tail_v
     - 1.029
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vce_a
     - 0.5542
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vce_b
     - 0.5539
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vce_tail
     - 0.9445
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.gain
     - 4.34
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.gain_db
     - 12.75
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.phase_deg
     - 0.8632
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.gain_emf
     - 2.139
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.s11_db
     - -17.57
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - if_balun_gain.vbif_ratio
     - 0.2508
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.if_p_dc
     - 1.705
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.if_n_dc
     - 1.705
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.d_if
     - 0.795
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vb_if_dc
     - 1.949
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.tail_v
     - 1.087
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vce_a
     - 0.4893
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vce_b
     - 0.4888
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vce_tail
     - 1.003
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.gain
     - 4.12
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.gain_db
     - 12.3
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.phase_deg
     - 0.446
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.gain_emf
     - 2.036
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.s11_db
     - -17.65
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - if_balun_gain.vbif_ratio
     - 0.2493
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_p_dc
     - 2.389
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_n_dc
     - 2.389
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_drop
     - 0.1108
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.tail_v
     - 1.162
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.s11_ss_db
     - -24.83
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_fund_v
     - 0.2583
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_peak_v
     - 0.2273
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.amp_imb_db
     - -0.09619
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.phase_imb_deg
     - -3.032
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.cm_to_diff_db
     - -37.38
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_in_v
     - 0.3021
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.s11_db
     - -25
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.lo_drop_mean
     - 0.1109
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_max
     - 1.389
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_pair_min
     - 0.9089
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_max
     - 1.233
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_tail_min
     - 1.017
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_max
     - 0.6669
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - lo_balun_drive.vce_quad_min
     - 0.4906
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_p_dc
     - 2.389
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_n_dc
     - 2.389
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_drop
     - 0.1111
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.tail_v
     - 1.202
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.s11_ss_db
     - -24.76
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_fund_v
     - 0.2532
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_peak_v
     - 0.2248
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.amp_imb_db
     - -0.09938
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.phase_imb_deg
     - -3.111
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.cm_to_diff_db
     - -37.16
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_in_v
     - 0.3019
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.s11_db
     - -24.92
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.lo_drop_mean
     - 0.1111
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_pair_max
     - 1.35
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_pair_min
     - 0.8726
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_tail_max
     - 1.27
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_tail_min
     - 1.055
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_quad_max
     - 0.6222
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - lo_balun_drive.vce_quad_min
     - 0.4643
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_p_dc
     - 2.388
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_n_dc
     - 2.388
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_drop
     - 0.1117
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.tail_v
     - 1.253
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.s11_ss_db
     - -24.81
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_fund_v
     - 0.2463
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_peak_v
     - 0.2216
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.amp_imb_db
     - -0.104
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.phase_imb_deg
     - -3.22
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.cm_to_diff_db
     - -36.85
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_in_v
     - 0.3021
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.s11_db
     - -24.96
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.lo_drop_mean
     - 0.1118
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_pair_max
     - 1.298
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_pair_min
     - 0.8249
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_tail_max
     - 1.319
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_tail_min
     - 1.104
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_quad_max
     - 0.5661
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - lo_balun_drive.vce_quad_min
     - 0.4296
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - output_balun_cmrr.stack_ma
     - 4.291
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - output_balun_cmrr.diff_gain_db
     - -5.952
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - output_balun_cmrr.cmrr_db
     - 31.77
     - output_balun_cmrr met
   * - passives bcs, hbt wcs
     - temp=27.0
     - output_balun_cmrr.stack_ma
     - 4.222
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - output_balun_cmrr.diff_gain_db
     - -6.087
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - output_balun_cmrr.cmrr_db
     - 30.84
     - output_balun_cmrr met
   * - passives bcs, hbt wcs
     - temp=85.0
     - output_balun_cmrr.stack_ma
     - 4.118
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - output_balun_cmrr.diff_gain_db
     - -6.276
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - output_balun_cmrr.cmrr_db
     - 29.84
     - output_balun_cmrr met
   * - passives bcs, hbt wcs
     - temp=-20.0
     - rf_match_s22.s22_max_db
     - -37.72
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - rf_match_s22.s22_peak_db
     - -0.367
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.045
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - rf_match_s22.s22_max_db
     - -44.26
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - rf_match_s22.s22_peak_db
     - -0.3718
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.123
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - rf_match_s22.s22_max_db
     - -45.56
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - rf_match_s22.s22_peak_db
     - -0.3792
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - rf_match_s22.s22_peak_above_1g_db
     - -7.24
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_lsb_na
     - 468.6
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_pos_ua
     - 29.52
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_fs_neg_ua
     - -29.52
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.01263
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9876
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_code0_na
     - 0.1009
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_step_mv
     - 0.5871
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.rc_value
     - 1253
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_sum_v
     - 0.8423
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_tap_v
     - 0.8518
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.665
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_emitter_mv
     - 164.8
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_switch_mv
     - 2.78
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_max_v
     - 0.8353
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_vce_min_v
     - 0.6774
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_supply_ua
     - 31.93
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.08576
     - -
   * - passives bcs, hbt wcs
     - temp=-20.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.65
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_lsb_na
     - 537.5
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_fs_pos_ua
     - 33.86
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_fs_neg_ua
     - -33.86
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.01813
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9821
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_code0_na
     - 0.1074
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_step_mv
     - 0.678
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.rc_value
     - 1261
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_sum_v
     - 0.7904
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_tap_v
     - 0.8029
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.571
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_emitter_mv
     - 191.3
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_switch_mv
     - 3.856
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_vce_max_v
     - 0.9294
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_vce_min_v
     - 0.5991
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_supply_ua
     - 36.66
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1033
     - -
   * - passives bcs, hbt wcs
     - temp=27.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.621
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_lsb_na
     - 618.1
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_fs_pos_ua
     - 38.94
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_fs_neg_ua
     - -38.94
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_dnl_max_lsb
     - 0.02441
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_step_min_lsb
     - 0.9758
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_code0_na
     - 0.2458
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_step_mv
     - 0.788
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.rc_value
     - 1275
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_sum_v
     - 0.7238
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_tap_v
     - 0.7403
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_cascode_base_v
     - 1.45
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_emitter_mv
     - 223.9
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_switch_mv
     - 5.482
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_vce_max_v
     - 1.05
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_vce_min_v
     - 0.4999
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_supply_ua
     - 42.19
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_cap_swing_ff
     - 0.1344
     - -
   * - passives bcs, hbt wcs
     - temp=85.0
     - trim_dac_codes.dac_cap_skew_ff
     - -1.585
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -17.84 to -10.57
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.lo_ft_dbc
     - -55.66 to -39.57
     - lo_feedthrough met
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.usb_trimmed_dbm
     - -13.3 to -13.03
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.trim_code
     - -20
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.trim_imbalance_ua
     - -5.87 to 3.69
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.trim_step_ua
     - 16.38 to 17.24
     - -
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.dac_reach_mv
     - 7.663 to 7.707
     - dac_reach met
   * - ss, -20 C, 2.625 V
     - vdd=2.625 mismatch
     - trimmed.dac_worst_step_lsb
     - 0.3926 to 0.8369
     - dac_monotonic met
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -14.64 to -7.342
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.lo_ft_dbc
     - -44.87 to -35.45
     - lo_feedthrough met
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.usb_trimmed_dbm
     - -13.04 to -12.7
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.trim_code
     - -21
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.trim_imbalance_ua
     - 5.31 to 12.97
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.trim_step_ua
     - 26.17 to 27.38
     - -
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.dac_reach_mv
     - 10.2 to 10.35
     - dac_reach met
   * - ff, 85 C, 2.375 V
     - vdd=2.375 mismatch
     - trimmed.dac_worst_step_lsb
     - 0.3621 to 0.8346
     - dac_monotonic met
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -17.83 to -12.57
     - -
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.lo_ft_dbc
     - -56.93 to -38.52
     - lo_feedthrough met
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.usb_trimmed_dbm
     - -10.88 to -10.6
     - -
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.trim_code
     - -15
     - -
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.trim_imbalance_ua
     - -7.47 to 8.29
     - -
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.trim_step_ua
     - 20.69 to 21.91
     - -
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.dac_reach_mv
     - 8.756 to 8.833
     - dac_reach met
   * - passives wcs, hbt bcs
     - mismatch
     - trimmed.dac_worst_step_lsb
     - 0.3977 to 0.8355
     - dac_monotonic met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.lo_ft_untrimmed_dbc
     - -16.77 to -11.02
     - -
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.lo_ft_dbc
     - -51.15 to -37.88
     - lo_feedthrough met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.usb_trimmed_dbm
     - -13.48 to -13.21
     - -
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.trim_code
     - -16
     - -
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.trim_imbalance_ua
     - -7.89 to 7.31
     - -
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.trim_step_ua
     - 19.81 to 21.01
     - -
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.dac_reach_mv
     - 8.896 to 8.964
     - dac_reach met
   * - passives bcs, hbt wcs
     - mismatch
     - trimmed.dac_worst_step_lsb
     - 0.3963 to 0.8369
     - dac_monotonic met

Runs that gave no figure
------------------------

None.

Commands
--------

These ran on commit 9cbdf77.

::

   signoff sim signoff/fenmix.toml conversion headroom --corner slow_cold -j 3 --out build/crossings/fenmix-slow_cold --at vdd=2.625
   signoff sim benches/blocks/blocks.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 --corner slow_cold -j 3 --out build/crossings/blocks-slow_cold --at vdd=2.625
   signoff sim signoff/fenmix.toml conversion headroom --corner fast_hot -j 3 --out build/crossings/fenmix-fast_hot --at vdd=2.375
   signoff sim benches/blocks/blocks.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 --corner fast_hot -j 3 --out build/crossings/blocks-fast_hot --at vdd=2.375
   signoff sim benches/crossings.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 conversion headroom --corner passives_slow_hbt_fast -j 3 --out build/crossings/crossings-passives_slow_hbt_fast --at temp=-20,27,85
   signoff sim benches/crossings.toml bias_op if_balun_gain lo_balun_drive trim_dac_codes gilbert_core_conversion output_balun_cmrr rf_match_s22 conversion headroom --corner passives_fast_hbt_slow -j 3 --out build/crossings/crossings-passives_fast_hbt_slow --at temp=-20,27,85
   signoff sim signoff/fenmix.toml trimmed --corner slow_cold -j 3 --out build/crossings/fenmix-slow_cold --at vdd=2.625 --samples 3
   signoff sim signoff/fenmix.toml trimmed --corner fast_hot -j 3 --out build/crossings/fenmix-fast_hot --at vdd=2.375 --samples 3
   signoff sim benches/crossings.toml trimmed --corner passives_slow_hbt_fast -j 3 --out build/crossings/crossings-passives_slow_hbt_fast --samples 3
   signoff sim benches/crossings.toml trimmed --corner passives_fast_hbt_slow -j 3 --out build/crossings/crossings-passives_fast_hbt_slow --samples 3
