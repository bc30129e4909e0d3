..
   Written by bench/crossings.py (make crossings) from signoff sim runs on the netlists that
   signoff/gopal.toml names; do not edit by hand.

Worst case of each row over the corners below, and whether its corner runs in CI:

.. list-table::
   :header-rows: 1

   * - Row
     - Verdict
     - Worst
     - Where
     - In CI
   * - dropout
     - met
     - 176.324 mV
     - sf_cold_rc_high temp=-40
     - no
   * - enable_level
     - met
     - 0 mV
     - ss_hot_rc_high en_level=1.62 iload=50u
     - no
   * - event_peak
     - missed
     - 1.48636 V
     - fs_hot_high_supply_rc_high
     - no
   * - gain_margin
     - met
     - 6.53668 dB
     - fs_cold_rc_high iload=2m vdd=1.98
     - no
   * - inner_loop
     - met
     - 0.336585
     - fs_hot_high_supply_rc_low iload=1m
     - no
   * - no_load_margin
     - met
     - 37.8367 deg
     - sf_hot_high_supply_rc_low iload=0
     - no
   * - no_load_ripple
     - met
     - 0 mV
     - ss_hot_rc_high
     - no
   * - noise
     - met
     - 78.8472 uV
     - fs_hot_high_supply_rc_low iload=50u
     - no
   * - off_state_ramp
     - met
     - 73.8529 mV
     - fs_hot_high_supply_rc_high
     - no
   * - off_state_vout
     - met
     - 0.0315916 mV
     - fs_hot_high_supply_rc_high
     - no
   * - pair_headroom
     - met
     - 255.368 mV
     - sf_cold_rc_high iload=2m
     - no
   * - phase_margin
     - met
     - 51.2512 deg
     - sf_hot_high_supply_rc_low iload=50u
     - no
   * - psrr_100k
     - met
     - 27.9719 dB
     - ss_hot_rc_high
     - no
   * - psrr_10k
     - met
     - 61.7534 dB
     - sf_hot_low_supply_rc_high
     - no
   * - psrr_10k_hot
     - met
     - 61.7534 dB
     - sf_cold_rc_high temp=100
     - no
   * - psrr_10k_margin
     - met
     - 61.7534 dB
     - sf_hot_low_supply_rc_high
     - no
   * - quiescent
     - met
     - 67.6789 uA
     - fs_hot_high_supply_rc_low
     - no
   * - regulation
     - met
     - 0.578 mV
     - ff_hot_low_supply iload=50u
     - no
   * - regulation_typical
     - met
     - 0.578 mV
     - ff_hot_low_supply iload=50u
     - no
   * - short_current
     - missed
     - 303.02 mA
     - ff_cold_high_supply
     - no
   * - short_release
     - missed
     - 1.97936 V
     - fs_hot_high_supply_rc_high
     - no
   * - startup_enable
     - met
     - 7.54173 us
     - sf_cold_rc_high
     - no
   * - startup_late_enable
     - met
     - 7.54173 us
     - sf_cold_rc_high
     - no
   * - startup_supply
     - met
     - 4.57158 us
     - sf_cold_rc_high
     - no
   * - undershoot
     - met
     - 106.867 mV
     - sf_hot_low_supply_rc_high
     - no

Every case:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Case
     - Figures
     - Rows missed
   * - regulation
     - ss_hot_rc_high
     - iload=50u
     - error_mv 0.429, pair_vds_mv 574.37
     - none
   * - regulation
     - ss_hot_rc_high
     - iload=2m
     - error_mv -0.059, pair_vds_mv 536.3
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.429, pair_vds_mv 574.37
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.059, pair_vds_mv 536.3
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=-40
     - dropout_mv 119.92
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=100
     - dropout_mv 42.676
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u
     - phase_margin_deg 56.45, gain_margin_db 28.661, ugf_hz 5.4142e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u
     - phase_margin_deg 65.621, gain_margin_db 26.418, ugf_hz 6.1444e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u
     - phase_margin_deg 80.879, gain_margin_db 21.494, ugf_hz 7.4189e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m
     - phase_margin_deg 92.666, gain_margin_db 14.655, ugf_hz 9.4789e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m
     - phase_margin_deg 98.265, gain_margin_db 10.181, ugf_hz 1.1676e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0
     - phase_margin_deg 39.563, gain_margin_db 29.961, ugf_hz 3.9442e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.563, gain_margin_db 29.961, ugf_hz 3.9442e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.373, gain_margin_db 30.423, ugf_hz 4.0095e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.45, gain_margin_db 28.661, ugf_hz 5.4142e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.144, gain_margin_db 28.667, ugf_hz 5.5107e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.621, gain_margin_db 26.418, ugf_hz 6.1444e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.327, gain_margin_db 26.343, ugf_hz 6.2637e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 80.879, gain_margin_db 21.494, ugf_hz 7.4189e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 80.843, gain_margin_db 21.315, ugf_hz 7.5845e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.666, gain_margin_db 14.655, ugf_hz 9.4789e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.011, gain_margin_db 14.409, ugf_hz 9.6991e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.265, gain_margin_db 10.181, ugf_hz 1.1676e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 98.785, gain_margin_db 9.8498, ugf_hz 1.1971e+06
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=50u
     - inner_loop_gain 0.050117
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=1m
     - inner_loop_gain 0.17157
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=2m
     - inner_loop_gain 0.16447
     - none
   * - load_step
     - ss_hot_rc_high
     - as in the deck
     - undershoot_mv 106.38, no_load_undershoot_mv 163.4
     - none
   * - psrr
     - ss_hot_rc_high
     - as in the deck
     - psrr_10k_db 62.389, psrr_100k_db 27.972, psrr_peak_db -4.4811, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - ss_hot_rc_high
     - temp=100
     - psrr_10k_db 62.389, psrr_100k_db 27.972, psrr_peak_db -4.4811, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - ss_hot_rc_high
     - as in the deck
     - line_overshoot_mv 42.357, line_undershoot_mv 24.805
     - none
   * - quiescent
     - ss_hot_rc_high
     - as in the deck
     - iq_ua 50.161, ripple_mv 0
     - none
   * - noise
     - ss_hot_rc_high
     - iload=50u
     - noise_uvrms 74.387
     - none
   * - startup
     - ss_hot_rc_high
     - as in the deck
     - supply_settle_us 4.3505, enable_settle_us 4.5202, late_enable_settle_us 4.5202, event_peak_v 1.3938, dip_peak_v 1.3938, fast_dip_peak_v 1.5756
     - event_peak
   * - short
     - ss_hot_rc_high
     - as in the deck
     - short_ma 146.65, short_release_peak_v 1.6188
     - short_current, short_release
   * - off_state
     - ss_hot_rc_high
     - as in the deck
     - off_vout_mv 0.0014008, off_iq_ua 0.017169, off_ramp_peak_mv 64.786
     - none
   * - enable_threshold
     - ss_hot_rc_high
     - as in the deck
     - en_on_v 0.51373, en_off_v 0.48804
     - none
   * - enable_pulse
     - ss_hot_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0, pulse_200n_dip_mv 0.045, pulse_1u_dip_mv 1200.7
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=50u
     - error_mv 0.275, pair_vds_mv 360.39
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=2m
     - error_mv -0.031, pair_vds_mv 334.61
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.275, pair_vds_mv 360.39
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.031, pair_vds_mv 334.61
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=-40
     - dropout_mv 117.89
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=100
     - dropout_mv 42.15
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u
     - phase_margin_deg 56.509, gain_margin_db 22.546, ugf_hz 9.2649e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u
     - phase_margin_deg 64.486, gain_margin_db 22.05, ugf_hz 1.0261e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u
     - phase_margin_deg 77.398, gain_margin_db 19.552, ugf_hz 1.2052e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m
     - phase_margin_deg 87.46, gain_margin_db 14.616, ugf_hz 1.542e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m
     - phase_margin_deg 92.475, gain_margin_db 11.083, ugf_hz 1.9293e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0
     - phase_margin_deg 41.972, gain_margin_db 21.347, ugf_hz 7.2383e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 41.972, gain_margin_db 21.347, ugf_hz 7.2383e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 41.439, gain_margin_db 21.62, ugf_hz 7.387e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 56.509, gain_margin_db 22.546, ugf_hz 9.2649e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 55.955, gain_margin_db 22.558, ugf_hz 9.5024e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 64.486, gain_margin_db 22.05, ugf_hz 1.0261e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 64.044, gain_margin_db 21.941, ugf_hz 1.0558e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 77.398, gain_margin_db 19.552, ugf_hz 1.2052e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 77.434, gain_margin_db 19.31, ugf_hz 1.2451e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.46, gain_margin_db 14.616, ugf_hz 1.542e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.919, gain_margin_db 14.28, ugf_hz 1.5913e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 92.475, gain_margin_db 11.083, ugf_hz 1.9293e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 93.129, gain_margin_db 10.604, ugf_hz 1.9908e+06
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=50u
     - inner_loop_gain 0.032783
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=1m
     - inner_loop_gain 0.08851
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=2m
     - inner_loop_gain 0.0081741
     - none
   * - load_step
     - ss_cold_rc_low
     - as in the deck
     - undershoot_mv 58.538, no_load_undershoot_mv 90.956
     - none
   * - psrr
     - ss_cold_rc_low
     - as in the deck
     - psrr_10k_db 66.921, psrr_100k_db 34.906, psrr_peak_db -4.612, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - ss_cold_rc_low
     - temp=100
     - psrr_10k_db 64.501, psrr_100k_db 34.127, psrr_peak_db -2.6949, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ss_cold_rc_low
     - as in the deck
     - line_overshoot_mv 24.187, line_undershoot_mv 16.96
     - none
   * - quiescent
     - ss_cold_rc_low
     - as in the deck
     - iq_ua 62.752, ripple_mv 0
     - none
   * - noise
     - ss_cold_rc_low
     - iload=50u
     - noise_uvrms 53.547
     - none
   * - startup
     - ss_cold_rc_low
     - as in the deck
     - supply_settle_us 3.9104, enable_settle_us 5.6455, late_enable_settle_us 5.6455, event_peak_v 1.3414, dip_peak_v 1.3414, fast_dip_peak_v 1.4743
     - event_peak
   * - short
     - ss_cold_rc_low
     - as in the deck
     - short_ma 116.51, short_release_peak_v 1.6166
     - short_current, short_release
   * - off_state
     - ss_cold_rc_low
     - as in the deck
     - off_vout_mv 1.9557e-06, off_iq_ua 0.0012503, off_ramp_peak_mv 16.715
     - none
   * - enable_threshold
     - ss_cold_rc_low
     - as in the deck
     - en_on_v 0.59599, en_off_v 0.54863
     - none
   * - enable_pulse
     - ss_cold_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 0.022, pulse_1u_dip_mv 1200.7
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=50u
     - error_mv 0.578, pair_vds_mv 570.18
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=2m
     - error_mv -0.09, pair_vds_mv 544.6
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=50u
     - error_mv 0.578, pair_vds_mv 570.18
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=2m
     - error_mv -0.09, pair_vds_mv 544.6
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=-40
     - dropout_mv 103.79
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=100
     - dropout_mv 31.043
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u
     - phase_margin_deg 52.089, gain_margin_db 24.607, ugf_hz 7.7334e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u
     - phase_margin_deg 60.402, gain_margin_db 23.938, ugf_hz 8.7376e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u
     - phase_margin_deg 75.568, gain_margin_db 20.972, ugf_hz 1.0486e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m
     - phase_margin_deg 87.492, gain_margin_db 16.009, ugf_hz 1.2883e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m
     - phase_margin_deg 92.28, gain_margin_db 12.778, ugf_hz 1.5222e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0
     - phase_margin_deg 38.353, gain_margin_db 22.928, ugf_hz 5.8766e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 38.353, gain_margin_db 22.928, ugf_hz 5.8766e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 38.073, gain_margin_db 23.238, ugf_hz 5.9588e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 52.089, gain_margin_db 24.607, ugf_hz 7.7334e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 51.703, gain_margin_db 24.71, ugf_hz 7.8594e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 60.402, gain_margin_db 23.938, ugf_hz 8.7376e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 60.029, gain_margin_db 23.918, ugf_hz 8.8981e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 75.568, gain_margin_db 20.972, ugf_hz 1.0486e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 75.431, gain_margin_db 20.813, ugf_hz 1.0716e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 87.492, gain_margin_db 16.009, ugf_hz 1.2883e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 87.739, gain_margin_db 15.749, ugf_hz 1.318e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 92.28, gain_margin_db 12.778, ugf_hz 1.5222e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 92.695, gain_margin_db 12.446, ugf_hz 1.5589e+06
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=50u
     - inner_loop_gain 0.041049
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=1m
     - inner_loop_gain 0.16351
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=2m
     - inner_loop_gain 0.17449
     - none
   * - load_step
     - ff_hot_low_supply
     - as in the deck
     - undershoot_mv 92.235, no_load_undershoot_mv 139.42
     - none
   * - psrr
     - ff_hot_low_supply
     - as in the deck
     - psrr_10k_db 65.131, psrr_100k_db 34.585, psrr_peak_db -2.713, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - ff_hot_low_supply
     - temp=100
     - psrr_10k_db 65.131, psrr_100k_db 34.585, psrr_peak_db -2.713, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ff_hot_low_supply
     - as in the deck
     - line_overshoot_mv 27.777, line_undershoot_mv 19.368
     - none
   * - quiescent
     - ff_hot_low_supply
     - as in the deck
     - iq_ua 66.758, ripple_mv 0
     - none
   * - noise
     - ff_hot_low_supply
     - iload=50u
     - noise_uvrms 77.644
     - none
   * - startup
     - ff_hot_low_supply
     - as in the deck
     - supply_settle_us 3.9743, enable_settle_us 3.3304, late_enable_settle_us 3.3304, event_peak_v 1.3788, dip_peak_v 1.3788, fast_dip_peak_v 1.5801
     - event_peak
   * - short
     - ff_hot_low_supply
     - as in the deck
     - short_ma 191.25, short_release_peak_v 1.6189
     - short_current, short_release
   * - off_state
     - ff_hot_low_supply
     - as in the deck
     - off_vout_mv 0.031329, off_iq_ua 0.33045, off_ramp_peak_mv 55.798
     - none
   * - enable_threshold
     - ff_hot_low_supply
     - as in the deck
     - en_on_v 0.46412, en_off_v 0.43847
     - none
   * - enable_pulse
     - ff_hot_low_supply
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 15.88, pulse_1u_dip_mv 1200.4
     - none
   * - regulation
     - ss_cold_high_supply
     - iload=50u
     - error_mv 0.036, pair_vds_mv 718.52
     - none
   * - regulation
     - ss_cold_high_supply
     - iload=2m
     - error_mv -0.137, pair_vds_mv 679.91
     - none
   * - regulation
     - ss_cold_high_supply
     - en_level=1.62 iload=50u
     - error_mv 0.036, pair_vds_mv 718.52
     - none
   * - regulation
     - ss_cold_high_supply
     - en_level=1.62 iload=2m
     - error_mv -0.137, pair_vds_mv 679.91
     - none
   * - dropout
     - ss_cold_high_supply
     - temp=-40
     - dropout_mv 119.92
     - none
   * - dropout
     - ss_cold_high_supply
     - temp=100
     - dropout_mv 42.676
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u
     - phase_margin_deg 61.49, gain_margin_db 26.193, ugf_hz 6.3582e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u
     - phase_margin_deg 70.495, gain_margin_db 24.044, ugf_hz 7.1211e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u
     - phase_margin_deg 83.901, gain_margin_db 19.194, ugf_hz 8.5723e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m
     - phase_margin_deg 94.886, gain_margin_db 11.914, ugf_hz 1.1735e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m
     - phase_margin_deg 101.52, gain_margin_db 7.0876, ugf_hz 1.5648e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0
     - phase_margin_deg 43.049, gain_margin_db 28.01, ugf_hz 4.6786e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 43.581, gain_margin_db 27.624, ugf_hz 4.5838e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 43.049, gain_margin_db 28.01, ugf_hz 4.6786e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 62.003, gain_margin_db 26.24, ugf_hz 6.1934e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 61.49, gain_margin_db 26.193, ugf_hz 6.3582e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 70.83, gain_margin_db 24.17, ugf_hz 6.915e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 70.495, gain_margin_db 24.044, ugf_hz 7.1211e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 83.747, gain_margin_db 19.423, ugf_hz 8.3057e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 83.901, gain_margin_db 19.194, ugf_hz 8.5723e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 94.32, gain_margin_db 12.246, ugf_hz 1.1385e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 94.886, gain_margin_db 11.914, ugf_hz 1.1735e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 100.71, gain_margin_db 7.6135, ugf_hz 1.5161e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 101.52, gain_margin_db 7.0876, ugf_hz 1.5648e+06
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=50u
     - inner_loop_gain 0.074577
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=1m
     - inner_loop_gain 0.23272
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=2m
     - inner_loop_gain 0.19529
     - none
   * - load_step
     - ss_cold_high_supply
     - as in the deck
     - undershoot_mv 67.799, no_load_undershoot_mv 110.05
     - none
   * - psrr
     - ss_cold_high_supply
     - as in the deck
     - psrr_10k_db 63.802, psrr_100k_db 29.203, psrr_peak_db -7.6693, psrr_peak_hz 1.4125e+07
     - none
   * - psrr
     - ss_cold_high_supply
     - temp=100
     - psrr_10k_db 62.753, psrr_100k_db 28.268, psrr_peak_db -4.706, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - ss_cold_high_supply
     - as in the deck
     - line_overshoot_mv 35.413, line_undershoot_mv 20.975
     - none
   * - quiescent
     - ss_cold_high_supply
     - as in the deck
     - iq_ua 47.536, ripple_mv 0
     - none
   * - noise
     - ss_cold_high_supply
     - iload=50u
     - noise_uvrms 53.261
     - none
   * - startup
     - ss_cold_high_supply
     - as in the deck
     - supply_settle_us 2.8133, enable_settle_us 6.4582, late_enable_settle_us 6.4582, event_peak_v 1.4022, dip_peak_v 1.4022, fast_dip_peak_v 1.7054
     - event_peak
   * - short
     - ss_cold_high_supply
     - as in the deck
     - short_ma 234.44, short_release_peak_v 1.9791
     - short_current, short_release
   * - off_state
     - ss_cold_high_supply
     - as in the deck
     - off_vout_mv 2.1611e-05, off_iq_ua 0.0019302, off_ramp_peak_mv 14.31
     - none
   * - enable_threshold
     - ss_cold_high_supply
     - as in the deck
     - en_on_v 0.66577, en_off_v 0.64508
     - none
   * - enable_pulse
     - ss_cold_high_supply
     - as in the deck
     - pulse_50n_dip_mv 0.002, pulse_200n_dip_mv 33.047, pulse_1u_dip_mv 1201
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=50u
     - error_mv 0.238, pair_vds_mv 711.58
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=2m
     - error_mv 0.031, pair_vds_mv 684.42
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=50u
     - error_mv 0.238, pair_vds_mv 711.58
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=2m
     - error_mv 0.031, pair_vds_mv 684.42
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=-40
     - dropout_mv 103.79
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=100
     - dropout_mv 31.043
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u
     - phase_margin_deg 57.286, gain_margin_db 22.678, ugf_hz 9.4303e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u
     - phase_margin_deg 65.471, gain_margin_db 21.87, ugf_hz 1.0472e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u
     - phase_margin_deg 78.793, gain_margin_db 18.895, ugf_hz 1.2375e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m
     - phase_margin_deg 89.174, gain_margin_db 13.84, ugf_hz 1.5936e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m
     - phase_margin_deg 94.337, gain_margin_db 10.416, ugf_hz 1.9978e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0
     - phase_margin_deg 42.351, gain_margin_db 21.968, ugf_hz 7.3251e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 42.87, gain_margin_db 21.694, ugf_hz 7.1764e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 42.351, gain_margin_db 21.968, ugf_hz 7.3251e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 57.803, gain_margin_db 22.655, ugf_hz 9.1933e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 57.286, gain_margin_db 22.678, ugf_hz 9.4303e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 65.867, gain_margin_db 21.948, ugf_hz 1.018e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 65.471, gain_margin_db 21.87, ugf_hz 1.0472e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 78.729, gain_margin_db 19.075, ugf_hz 1.2e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 78.793, gain_margin_db 18.895, ugf_hz 1.2375e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 88.695, gain_margin_db 14.144, ugf_hz 1.5482e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 89.174, gain_margin_db 13.84, ugf_hz 1.5936e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 93.649, gain_margin_db 10.88, ugf_hz 1.9401e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 94.337, gain_margin_db 10.416, ugf_hz 1.9978e+06
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=50u
     - inner_loop_gain 0.059584
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=1m
     - inner_loop_gain 0.18441
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=2m
     - inner_loop_gain 0.16087
     - none
   * - load_step
     - ff_cold_high_supply
     - as in the deck
     - undershoot_mv 55.855, no_load_undershoot_mv 87.707
     - none
   * - psrr
     - ff_cold_high_supply
     - as in the deck
     - psrr_10k_db 67.216, psrr_100k_db 35.918, psrr_peak_db -4.6771, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - ff_cold_high_supply
     - temp=100
     - psrr_10k_db 66.557, psrr_100k_db 34.951, psrr_peak_db -2.8204, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ff_cold_high_supply
     - as in the deck
     - line_overshoot_mv 24.238, line_undershoot_mv 16.446
     - none
   * - quiescent
     - ff_cold_high_supply
     - as in the deck
     - iq_ua 63.37, ripple_mv 0
     - none
   * - noise
     - ff_cold_high_supply
     - iload=50u
     - noise_uvrms 52.878
     - none
   * - startup
     - ff_cold_high_supply
     - as in the deck
     - supply_settle_us 1.8976, enable_settle_us 4.1766, late_enable_settle_us 4.1766, event_peak_v 1.4242, dip_peak_v 1.4242, fast_dip_peak_v 1.7095
     - event_peak
   * - short
     - ff_cold_high_supply
     - as in the deck
     - short_ma 303.02, short_release_peak_v 1.9791
     - short_current, short_release
   * - off_state
     - ff_cold_high_supply
     - as in the deck
     - off_vout_mv 6.1044e-05, off_iq_ua 0.002692, off_ramp_peak_mv 13.483
     - none
   * - enable_threshold
     - ff_cold_high_supply
     - as in the deck
     - en_on_v 0.60283, en_off_v 0.58364
     - none
   * - enable_pulse
     - ff_cold_high_supply
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 1200.2, pulse_1u_dip_mv 1201.4
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - iload=50u
     - error_mv 0.503, pair_vds_mv 508.89
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - iload=2m
     - error_mv -0.061, pair_vds_mv 484.53
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.503, pair_vds_mv 508.89
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.061, pair_vds_mv 484.53
     - none
   * - dropout
     - sf_hot_low_supply_rc_low
     - temp=-40
     - dropout_mv 152.06
     - none
   * - dropout
     - sf_hot_low_supply_rc_low
     - temp=100
     - dropout_mv 52.49
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.631, gain_margin_db 24.475, ugf_hz 7.8385e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.807, gain_margin_db 23.936, ugf_hz 8.8349e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u
     - phase_margin_deg 74.769, gain_margin_db 21.367, ugf_hz 1.0549e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m
     - phase_margin_deg 86.524, gain_margin_db 16.722, ugf_hz 1.282e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.259, gain_margin_db 13.354, ugf_hz 1.5069e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0
     - phase_margin_deg 38.114, gain_margin_db 22.764, ugf_hz 5.99e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.114, gain_margin_db 22.764, ugf_hz 5.99e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 37.837, gain_margin_db 23.079, ugf_hz 6.0882e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.631, gain_margin_db 24.475, ugf_hz 7.8385e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.251, gain_margin_db 24.576, ugf_hz 7.9791e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 59.807, gain_margin_db 23.936, ugf_hz 8.8349e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.428, gain_margin_db 23.902, ugf_hz 9.0082e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 74.769, gain_margin_db 21.367, ugf_hz 1.0549e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 74.658, gain_margin_db 21.142, ugf_hz 1.08e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 86.524, gain_margin_db 16.722, ugf_hz 1.282e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 86.844, gain_margin_db 16.397, ugf_hz 1.3156e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.259, gain_margin_db 13.354, ugf_hz 1.5069e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 91.765, gain_margin_db 12.968, ugf_hz 1.549e+06
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.041309
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.16447
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.17691
     - none
   * - load_step
     - sf_hot_low_supply_rc_low
     - as in the deck
     - undershoot_mv 93.076, no_load_undershoot_mv 139.04
     - none
   * - psrr
     - sf_hot_low_supply_rc_low
     - as in the deck
     - psrr_10k_db 63.205, psrr_100k_db 34.599, psrr_peak_db -2.7205, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_hot_low_supply_rc_low
     - temp=100
     - psrr_10k_db 63.205, psrr_100k_db 34.599, psrr_peak_db -2.7205, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - sf_hot_low_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.565, line_undershoot_mv 19.469
     - none
   * - quiescent
     - sf_hot_low_supply_rc_low
     - as in the deck
     - iq_ua 66.754, ripple_mv 0
     - none
   * - noise
     - sf_hot_low_supply_rc_low
     - iload=50u
     - noise_uvrms 78.047
     - none
   * - startup
     - sf_hot_low_supply_rc_low
     - as in the deck
     - supply_settle_us 3.5127, enable_settle_us 3.7633, late_enable_settle_us 3.7633, event_peak_v 1.3711, dip_peak_v 1.3711, fast_dip_peak_v 1.5525
     - event_peak
   * - short
     - sf_hot_low_supply_rc_low
     - as in the deck
     - short_ma 147.24, short_release_peak_v 1.6185
     - short_current, short_release
   * - off_state
     - sf_hot_low_supply_rc_low
     - as in the deck
     - off_vout_mv 0.0011257, off_iq_ua 0.017139, off_ramp_peak_mv 43.071
     - none
   * - enable_threshold
     - sf_hot_low_supply_rc_low
     - as in the deck
     - en_on_v 0.43035, en_off_v 0.40717
     - none
   * - enable_pulse
     - sf_hot_low_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 2.68, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - iload=50u
     - error_mv 0.294, pair_vds_mv 867.32
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - iload=2m
     - error_mv -0.183, pair_vds_mv 842.92
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.294, pair_vds_mv 867.32
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.183, pair_vds_mv 842.92
     - none
   * - dropout
     - sf_hot_high_supply_rc_low
     - temp=-40
     - dropout_mv 152.06
     - none
   * - dropout
     - sf_hot_high_supply_rc_low
     - temp=100
     - dropout_mv 52.49
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.251, gain_margin_db 24.576, ugf_hz 7.9791e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.428, gain_margin_db 23.902, ugf_hz 9.0082e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u
     - phase_margin_deg 74.658, gain_margin_db 21.142, ugf_hz 1.08e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m
     - phase_margin_deg 86.844, gain_margin_db 16.397, ugf_hz 1.3156e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.765, gain_margin_db 12.968, ugf_hz 1.549e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0
     - phase_margin_deg 37.837, gain_margin_db 23.079, ugf_hz 6.0882e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.114, gain_margin_db 22.764, ugf_hz 5.99e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 37.837, gain_margin_db 23.079, ugf_hz 6.0882e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.631, gain_margin_db 24.475, ugf_hz 7.8385e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.251, gain_margin_db 24.576, ugf_hz 7.9791e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 59.807, gain_margin_db 23.936, ugf_hz 8.8349e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.428, gain_margin_db 23.902, ugf_hz 9.0082e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 74.769, gain_margin_db 21.367, ugf_hz 1.0549e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 74.658, gain_margin_db 21.142, ugf_hz 1.08e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 86.524, gain_margin_db 16.722, ugf_hz 1.282e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 86.844, gain_margin_db 16.397, ugf_hz 1.3156e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.259, gain_margin_db 13.354, ugf_hz 1.5069e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 91.765, gain_margin_db 12.968, ugf_hz 1.549e+06
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.048613
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.20629
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.2404
     - none
   * - load_step
     - sf_hot_high_supply_rc_low
     - as in the deck
     - undershoot_mv 92.71, no_load_undershoot_mv 138.31
     - none
   * - psrr
     - sf_hot_high_supply_rc_low
     - as in the deck
     - psrr_10k_db 65.71, psrr_100k_db 35.005, psrr_peak_db -2.803, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_hot_high_supply_rc_low
     - temp=100
     - psrr_10k_db 65.71, psrr_100k_db 35.005, psrr_peak_db -2.803, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - sf_hot_high_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.565, line_undershoot_mv 19.469
     - none
   * - quiescent
     - sf_hot_high_supply_rc_low
     - as in the deck
     - iq_ua 67.496, ripple_mv 0
     - none
   * - noise
     - sf_hot_high_supply_rc_low
     - iload=50u
     - noise_uvrms 78.019
     - none
   * - startup
     - sf_hot_high_supply_rc_low
     - as in the deck
     - supply_settle_us 3.6311, enable_settle_us 3.1324, late_enable_settle_us 3.1324, event_peak_v 1.4296, dip_peak_v 1.4296, fast_dip_peak_v 1.7376
     - event_peak
   * - short
     - sf_hot_high_supply_rc_low
     - as in the deck
     - short_ma 249.94, short_release_peak_v 1.979
     - short_current, short_release
   * - off_state
     - sf_hot_high_supply_rc_low
     - as in the deck
     - off_vout_mv 0.0014417, off_iq_ua 0.024111, off_ramp_peak_mv 44.147
     - none
   * - enable_threshold
     - sf_hot_high_supply_rc_low
     - as in the deck
     - en_on_v 0.48786, en_off_v 0.46384
     - none
   * - enable_pulse
     - sf_hot_high_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.003, pulse_200n_dip_mv 1018.3, pulse_1u_dip_mv 1201
     - none
   * - regulation
     - sf_cold_rc_high
     - iload=50u
     - error_mv 0.285, pair_vds_mv 292.87
     - none
   * - regulation
     - sf_cold_rc_high
     - iload=2m
     - error_mv -0.053, pair_vds_mv 255.37
     - none
   * - regulation
     - sf_cold_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.285, pair_vds_mv 292.87
     - none
   * - regulation
     - sf_cold_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.053, pair_vds_mv 255.37
     - none
   * - dropout
     - sf_cold_rc_high
     - temp=-40
     - dropout_mv 176.32
     - none
   * - dropout
     - sf_cold_rc_high
     - temp=100
     - dropout_mv 53.578
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u
     - phase_margin_deg 62.282, gain_margin_db 26.309, ugf_hz 6.1627e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u
     - phase_margin_deg 71.102, gain_margin_db 24.3, ugf_hz 6.8654e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u
     - phase_margin_deg 83.874, gain_margin_db 19.698, ugf_hz 8.1931e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m
     - phase_margin_deg 94.143, gain_margin_db 12.726, ugf_hz 1.1107e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m
     - phase_margin_deg 100.28, gain_margin_db 8.4042, ugf_hz 1.4701e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0
     - phase_margin_deg 43.656, gain_margin_db 27.583, ugf_hz 4.5619e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 43.656, gain_margin_db 27.583, ugf_hz 4.5619e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 43.156, gain_margin_db 28.096, ugf_hz 4.6612e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 62.282, gain_margin_db 26.309, ugf_hz 6.1627e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 61.847, gain_margin_db 26.298, ugf_hz 6.3384e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 71.102, gain_margin_db 24.3, ugf_hz 6.8654e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 70.877, gain_margin_db 24.178, ugf_hz 7.0849e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 83.874, gain_margin_db 19.698, ugf_hz 8.1931e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 84.172, gain_margin_db 19.422, ugf_hz 8.4788e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 94.143, gain_margin_db 12.726, ugf_hz 1.1107e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 94.932, gain_margin_db 12.324, ugf_hz 1.1491e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 100.28, gain_margin_db 8.4042, ugf_hz 1.4701e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 101.47, gain_margin_db 7.5822, ugf_hz 1.5256e+06
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=50u
     - inner_loop_gain 0.033507
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=1m
     - inner_loop_gain 0.041829
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=2m
     - inner_loop_gain -0.31993
     - none
   * - load_step
     - sf_cold_rc_high
     - as in the deck
     - undershoot_mv 67.705, no_load_undershoot_mv 110.49
     - none
   * - psrr
     - sf_cold_rc_high
     - as in the deck
     - psrr_10k_db 70.489, psrr_100k_db 29.343, psrr_peak_db -6.7321, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_cold_rc_high
     - temp=100
     - psrr_10k_db 61.753, psrr_100k_db 28.438, psrr_peak_db -4.5205, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_cold_rc_high
     - as in the deck
     - line_overshoot_mv 35.929, line_undershoot_mv 20.652
     - none
   * - quiescent
     - sf_cold_rc_high
     - as in the deck
     - iq_ua 46.729, ripple_mv 0
     - none
   * - noise
     - sf_cold_rc_high
     - iload=50u
     - noise_uvrms 53.244
     - none
   * - startup
     - sf_cold_rc_high
     - as in the deck
     - supply_settle_us 4.5716, enable_settle_us 7.5417, late_enable_settle_us 7.5417, event_peak_v 1.3489, dip_peak_v 1.3489, fast_dip_peak_v 1.4667
     - event_peak
   * - short
     - sf_cold_rc_high
     - as in the deck
     - short_ma 115.64, short_release_peak_v 1.6169
     - short_current, short_release
   * - off_state
     - sf_cold_rc_high
     - as in the deck
     - off_vout_mv 3.7208e-06, off_iq_ua 0.0016925, off_ramp_peak_mv 10.868
     - none
   * - enable_threshold
     - sf_cold_rc_high
     - as in the deck
     - en_on_v 0.50431, en_off_v 0.46488
     - none
   * - enable_pulse
     - sf_cold_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0, pulse_200n_dip_mv 0.004, pulse_1u_dip_mv 1200.7
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - iload=50u
     - error_mv 0.475, pair_vds_mv 506.14
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - iload=2m
     - error_mv -0.041, pair_vds_mv 467.94
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.475, pair_vds_mv 506.14
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.041, pair_vds_mv 467.94
     - none
   * - dropout
     - sf_hot_low_supply_rc_high
     - temp=-40
     - dropout_mv 176.32
     - none
   * - dropout
     - sf_hot_low_supply_rc_high
     - temp=100
     - dropout_mv 53.578
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.395, gain_margin_db 28.855, ugf_hz 5.3852e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.686, gain_margin_db 26.6, ugf_hz 6.1202e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.08, gain_margin_db 21.674, ugf_hz 7.3897e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m
     - phase_margin_deg 92.87, gain_margin_db 14.859, ugf_hz 9.4182e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m
     - phase_margin_deg 98.486, gain_margin_db 10.351, ugf_hz 1.1594e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0
     - phase_margin_deg 39.254, gain_margin_db 30.009, ugf_hz 3.8978e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.254, gain_margin_db 30.009, ugf_hz 3.8978e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.002, gain_margin_db 30.451, ugf_hz 3.964e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.395, gain_margin_db 28.855, ugf_hz 5.3852e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.046, gain_margin_db 28.848, ugf_hz 5.4849e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.686, gain_margin_db 26.6, ugf_hz 6.1202e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.369, gain_margin_db 26.5, ugf_hz 6.2453e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.08, gain_margin_db 21.674, ugf_hz 7.3897e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.067, gain_margin_db 21.45, ugf_hz 7.5646e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.87, gain_margin_db 14.859, ugf_hz 9.4182e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.282, gain_margin_db 14.556, ugf_hz 9.6531e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.486, gain_margin_db 10.351, ugf_hz 1.1594e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.094, gain_margin_db 9.9514, ugf_hz 1.1912e+06
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.042577
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.15877
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.15292
     - none
   * - load_step
     - sf_hot_low_supply_rc_high
     - as in the deck
     - undershoot_mv 106.87, no_load_undershoot_mv 165.55
     - none
   * - psrr
     - sf_hot_low_supply_rc_high
     - as in the deck
     - psrr_10k_db 61.753, psrr_100k_db 28.438, psrr_peak_db -4.5205, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - sf_hot_low_supply_rc_high
     - temp=100
     - psrr_10k_db 61.753, psrr_100k_db 28.438, psrr_peak_db -4.5205, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_hot_low_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.206, line_undershoot_mv 24.217
     - none
   * - quiescent
     - sf_hot_low_supply_rc_high
     - as in the deck
     - iq_ua 49.982, ripple_mv 0
     - none
   * - noise
     - sf_hot_low_supply_rc_high
     - iload=50u
     - noise_uvrms 74.293
     - none
   * - startup
     - sf_hot_low_supply_rc_high
     - as in the deck
     - supply_settle_us 4.3755, enable_settle_us 4.2544, late_enable_settle_us 4.2544, event_peak_v 1.402, dip_peak_v 1.402, fast_dip_peak_v 1.5765
     - event_peak
   * - short
     - sf_hot_low_supply_rc_high
     - as in the deck
     - short_ma 147.6, short_release_peak_v 1.6188
     - short_current, short_release
   * - off_state
     - sf_hot_low_supply_rc_high
     - as in the deck
     - off_vout_mv 0.0011269, off_iq_ua 0.017575, off_ramp_peak_mv 47.347
     - none
   * - enable_threshold
     - sf_hot_low_supply_rc_high
     - as in the deck
     - en_on_v 0.43121, en_off_v 0.40685
     - none
   * - enable_pulse
     - sf_hot_low_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0, pulse_200n_dip_mv 0.31, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - iload=50u
     - error_mv 0.278, pair_vds_mv 864.43
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - iload=2m
     - error_mv -0.134, pair_vds_mv 826.13
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.278, pair_vds_mv 864.43
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.134, pair_vds_mv 826.13
     - none
   * - dropout
     - sf_hot_high_supply_rc_high
     - temp=-40
     - dropout_mv 176.32
     - none
   * - dropout
     - sf_hot_high_supply_rc_high
     - temp=100
     - dropout_mv 53.578
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.046, gain_margin_db 28.848, ugf_hz 5.4849e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.369, gain_margin_db 26.5, ugf_hz 6.2453e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.067, gain_margin_db 21.45, ugf_hz 7.5646e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.282, gain_margin_db 14.556, ugf_hz 9.6531e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.094, gain_margin_db 9.9514, ugf_hz 1.1912e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0
     - phase_margin_deg 39.002, gain_margin_db 30.451, ugf_hz 3.964e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.254, gain_margin_db 30.009, ugf_hz 3.8978e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.002, gain_margin_db 30.451, ugf_hz 3.964e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.395, gain_margin_db 28.855, ugf_hz 5.3852e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.046, gain_margin_db 28.848, ugf_hz 5.4849e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.686, gain_margin_db 26.6, ugf_hz 6.1202e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.369, gain_margin_db 26.5, ugf_hz 6.2453e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.08, gain_margin_db 21.674, ugf_hz 7.3897e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.067, gain_margin_db 21.45, ugf_hz 7.5646e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.87, gain_margin_db 14.859, ugf_hz 9.4182e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.282, gain_margin_db 14.556, ugf_hz 9.6531e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.486, gain_margin_db 10.351, ugf_hz 1.1594e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.094, gain_margin_db 9.9514, ugf_hz 1.1912e+06
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.052167
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.20929
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.23342
     - none
   * - load_step
     - sf_hot_high_supply_rc_high
     - as in the deck
     - undershoot_mv 106.48, no_load_undershoot_mv 164.71
     - none
   * - psrr
     - sf_hot_high_supply_rc_high
     - as in the deck
     - psrr_10k_db 62.842, psrr_100k_db 28.765, psrr_peak_db -4.7534, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - sf_hot_high_supply_rc_high
     - temp=100
     - psrr_10k_db 62.842, psrr_100k_db 28.765, psrr_peak_db -4.7534, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_hot_high_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.205, line_undershoot_mv 24.217
     - none
   * - quiescent
     - sf_hot_high_supply_rc_high
     - as in the deck
     - iq_ua 50.559, ripple_mv 0
     - none
   * - noise
     - sf_hot_high_supply_rc_high
     - iload=50u
     - noise_uvrms 74.494
     - none
   * - startup
     - sf_hot_high_supply_rc_high
     - as in the deck
     - supply_settle_us 3.9482, enable_settle_us 3.6584, late_enable_settle_us 3.6584, event_peak_v 1.4816, dip_peak_v 1.4816, fast_dip_peak_v 1.8052
     - event_peak
   * - short
     - sf_hot_high_supply_rc_high
     - as in the deck
     - short_ma 250.3, short_release_peak_v 1.9792
     - short_current, short_release
   * - off_state
     - sf_hot_high_supply_rc_high
     - as in the deck
     - off_vout_mv 0.001443, off_iq_ua 0.024547, off_ramp_peak_mv 47.755
     - none
   * - enable_threshold
     - sf_hot_high_supply_rc_high
     - as in the deck
     - en_on_v 0.48888, en_off_v 0.46356
     - none
   * - enable_pulse
     - sf_hot_high_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 317.51, pulse_1u_dip_mv 1201
     - none
   * - regulation
     - fs_cold_rc_low
     - iload=50u
     - error_mv 0.396, pair_vds_mv 421.28
     - none
   * - regulation
     - fs_cold_rc_low
     - iload=2m
     - error_mv 0.087, pair_vds_mv 393.62
     - none
   * - regulation
     - fs_cold_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.396, pair_vds_mv 421.28
     - none
   * - regulation
     - fs_cold_rc_low
     - en_level=1.62 iload=2m
     - error_mv 0.087, pair_vds_mv 393.62
     - none
   * - dropout
     - fs_cold_rc_low
     - temp=-40
     - dropout_mv 49.708
     - none
   * - dropout
     - fs_cold_rc_low
     - temp=100
     - dropout_mv 25.785
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u
     - phase_margin_deg 57.194, gain_margin_db 22.438, ugf_hz 9.2667e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u
     - phase_margin_deg 65.245, gain_margin_db 21.715, ugf_hz 1.0289e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u
     - phase_margin_deg 78.285, gain_margin_db 18.802, ugf_hz 1.2208e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m
     - phase_margin_deg 88.532, gain_margin_db 13.748, ugf_hz 1.5894e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m
     - phase_margin_deg 93.62, gain_margin_db 10.376, ugf_hz 2e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0
     - phase_margin_deg 42.494, gain_margin_db 21.544, ugf_hz 7.2236e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 42.494, gain_margin_db 21.544, ugf_hz 7.2236e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 41.949, gain_margin_db 21.778, ugf_hz 7.3654e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 57.194, gain_margin_db 22.438, ugf_hz 9.2667e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 56.622, gain_margin_db 22.45, ugf_hz 9.4914e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 65.245, gain_margin_db 21.715, ugf_hz 1.0289e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 64.778, gain_margin_db 21.64, ugf_hz 1.0567e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 78.285, gain_margin_db 18.802, ugf_hz 1.2208e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 78.265, gain_margin_db 18.641, ugf_hz 1.2568e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 88.532, gain_margin_db 13.748, ugf_hz 1.5894e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 88.9, gain_margin_db 13.492, ugf_hz 1.6334e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 93.62, gain_margin_db 10.376, ugf_hz 2e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 94.163, gain_margin_db 9.9926, ugf_hz 2.0564e+06
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=50u
     - inner_loop_gain 0.032924
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=1m
     - inner_loop_gain 0.066451
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=2m
     - inner_loop_gain 0.012635
     - none
   * - load_step
     - fs_cold_rc_low
     - as in the deck
     - undershoot_mv 57.052, no_load_undershoot_mv 89.175
     - none
   * - psrr
     - fs_cold_rc_low
     - as in the deck
     - psrr_10k_db 67.552, psrr_100k_db 35.029, psrr_peak_db -4.6651, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - fs_cold_rc_low
     - temp=100
     - psrr_10k_db 65.197, psrr_100k_db 34.146, psrr_peak_db -2.699, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_cold_rc_low
     - as in the deck
     - line_overshoot_mv 23.902, line_undershoot_mv 16.588
     - none
   * - quiescent
     - fs_cold_rc_low
     - as in the deck
     - iq_ua 62.801, ripple_mv 0
     - none
   * - noise
     - fs_cold_rc_low
     - iload=50u
     - noise_uvrms 53.142
     - none
   * - startup
     - fs_cold_rc_low
     - as in the deck
     - supply_settle_us 2.6186, enable_settle_us 5.0794, late_enable_settle_us 5.0794, event_peak_v 1.3543, dip_peak_v 1.3543, fast_dip_peak_v 1.5142
     - event_peak
   * - short
     - fs_cold_rc_low
     - as in the deck
     - short_ma 160.46, short_release_peak_v 1.6184
     - short_current, short_release
   * - off_state
     - fs_cold_rc_low
     - as in the deck
     - off_vout_mv 4.0243e-06, off_iq_ua 0.0012794, off_ramp_peak_mv 22.57
     - none
   * - enable_threshold
     - fs_cold_rc_low
     - as in the deck
     - en_on_v 0.61955, en_off_v 0.57686
     - none
   * - enable_pulse
     - fs_cold_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 1.774, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - iload=50u
     - error_mv 0.455, pair_vds_mv 638.49
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - iload=2m
     - error_mv -0.034, pair_vds_mv 613.46
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.455, pair_vds_mv 638.49
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.034, pair_vds_mv 613.46
     - none
   * - dropout
     - fs_hot_low_supply_rc_low
     - temp=-40
     - dropout_mv 49.708
     - none
   * - dropout
     - fs_hot_low_supply_rc_low
     - temp=100
     - dropout_mv 25.785
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.898, gain_margin_db 24.335, ugf_hz 7.7781e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u
     - phase_margin_deg 60.087, gain_margin_db 23.652, ugf_hz 8.784e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u
     - phase_margin_deg 75.146, gain_margin_db 20.716, ugf_hz 1.0558e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m
     - phase_margin_deg 87.091, gain_margin_db 15.794, ugf_hz 1.3002e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.838, gain_margin_db 12.609, ugf_hz 1.535e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0
     - phase_margin_deg 38.456, gain_margin_db 22.871, ugf_hz 5.9375e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.456, gain_margin_db 22.871, ugf_hz 5.9375e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.461, gain_margin_db 23.481, ugf_hz 5.9948e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.898, gain_margin_db 24.335, ugf_hz 7.7781e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.791, gain_margin_db 24.578, ugf_hz 7.867e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 60.087, gain_margin_db 23.652, ugf_hz 8.784e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.958, gain_margin_db 23.704, ugf_hz 8.902e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 75.146, gain_margin_db 20.716, ugf_hz 1.0558e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 75.142, gain_margin_db 20.573, ugf_hz 1.0748e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.091, gain_margin_db 15.794, ugf_hz 1.3002e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.34, gain_margin_db 15.564, ugf_hz 1.3277e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.838, gain_margin_db 12.609, ugf_hz 1.535e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 92.215, gain_margin_db 12.322, ugf_hz 1.5696e+06
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.069522
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.20033
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.18808
     - none
   * - load_step
     - fs_hot_low_supply_rc_low
     - as in the deck
     - undershoot_mv 92.377, no_load_undershoot_mv 138.4
     - none
   * - psrr
     - fs_hot_low_supply_rc_low
     - as in the deck
     - psrr_10k_db 65.197, psrr_100k_db 34.146, psrr_peak_db -2.699, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_hot_low_supply_rc_low
     - temp=100
     - psrr_10k_db 65.197, psrr_100k_db 34.146, psrr_peak_db -2.699, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_hot_low_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.91, line_undershoot_mv 19.71
     - none
   * - quiescent
     - fs_hot_low_supply_rc_low
     - as in the deck
     - iq_ua 66.974, ripple_mv 0
     - none
   * - noise
     - fs_hot_low_supply_rc_low
     - iload=50u
     - noise_uvrms 78.112
     - none
   * - startup
     - fs_hot_low_supply_rc_low
     - as in the deck
     - supply_settle_us 4.5277, enable_settle_us 3.6037, late_enable_settle_us 3.6037, event_peak_v 1.3732, dip_peak_v 1.3732, fast_dip_peak_v 1.5733
     - event_peak
   * - short
     - fs_hot_low_supply_rc_low
     - as in the deck
     - short_ma 185.67, short_release_peak_v 1.6189
     - short_current, short_release
   * - off_state
     - fs_hot_low_supply_rc_low
     - as in the deck
     - off_vout_mv 0.02635, off_iq_ua 0.25822, off_ramp_peak_mv 67.432
     - none
   * - enable_threshold
     - fs_hot_low_supply_rc_low
     - as in the deck
     - en_on_v 0.5469, en_off_v 0.52145
     - none
   * - enable_pulse
     - fs_hot_low_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.002, pulse_200n_dip_mv 7.488, pulse_1u_dip_mv 1200.5
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - iload=50u
     - error_mv -0.285, pair_vds_mv 996.87
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - iload=2m
     - error_mv -0.152, pair_vds_mv 971.93
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv -0.285, pair_vds_mv 996.87
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.152, pair_vds_mv 971.93
     - none
   * - dropout
     - fs_hot_high_supply_rc_low
     - temp=-40
     - dropout_mv 49.708
     - none
   * - dropout
     - fs_hot_high_supply_rc_low
     - temp=100
     - dropout_mv 25.785
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.791, gain_margin_db 24.578, ugf_hz 7.867e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.958, gain_margin_db 23.704, ugf_hz 8.902e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u
     - phase_margin_deg 75.142, gain_margin_db 20.573, ugf_hz 1.0748e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m
     - phase_margin_deg 87.34, gain_margin_db 15.564, ugf_hz 1.3277e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m
     - phase_margin_deg 92.215, gain_margin_db 12.322, ugf_hz 1.5696e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0
     - phase_margin_deg 38.461, gain_margin_db 23.481, ugf_hz 5.9948e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.456, gain_margin_db 22.871, ugf_hz 5.9375e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.461, gain_margin_db 23.481, ugf_hz 5.9948e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.898, gain_margin_db 24.335, ugf_hz 7.7781e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.791, gain_margin_db 24.578, ugf_hz 7.867e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 60.087, gain_margin_db 23.652, ugf_hz 8.784e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.958, gain_margin_db 23.704, ugf_hz 8.902e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 75.146, gain_margin_db 20.716, ugf_hz 1.0558e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 75.142, gain_margin_db 20.573, ugf_hz 1.0748e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.091, gain_margin_db 15.794, ugf_hz 1.3002e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.34, gain_margin_db 15.564, ugf_hz 1.3277e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.838, gain_margin_db 12.609, ugf_hz 1.535e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 92.215, gain_margin_db 12.322, ugf_hz 1.5696e+06
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.15751
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.33659
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.27182
     - none
   * - load_step
     - fs_hot_high_supply_rc_low
     - as in the deck
     - undershoot_mv 92.155, no_load_undershoot_mv 138
     - none
   * - psrr
     - fs_hot_high_supply_rc_low
     - as in the deck
     - psrr_10k_db 64.497, psrr_100k_db 34.43, psrr_peak_db -2.8092, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_hot_high_supply_rc_low
     - temp=100
     - psrr_10k_db 64.497, psrr_100k_db 34.43, psrr_peak_db -2.8092, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_hot_high_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.91, line_undershoot_mv 19.71
     - none
   * - quiescent
     - fs_hot_high_supply_rc_low
     - as in the deck
     - iq_ua 67.679, ripple_mv 0
     - none
   * - noise
     - fs_hot_high_supply_rc_low
     - iload=50u
     - noise_uvrms 78.847
     - none
   * - startup
     - fs_hot_high_supply_rc_low
     - as in the deck
     - supply_settle_us 4.413, enable_settle_us 2.9994, late_enable_settle_us 2.9994, event_peak_v 1.4435, dip_peak_v 1.4435, fast_dip_peak_v 1.7787
     - event_peak
   * - short
     - fs_hot_high_supply_rc_low
     - as in the deck
     - short_ma 296.04, short_release_peak_v 1.9792
     - short_current, short_release
   * - off_state
     - fs_hot_high_supply_rc_low
     - as in the deck
     - off_vout_mv 0.031559, off_iq_ua 0.36907, off_ramp_peak_mv 68.982
     - none
   * - enable_threshold
     - fs_hot_high_supply_rc_low
     - as in the deck
     - en_on_v 0.60629, en_off_v 0.58079
     - none
   * - enable_pulse
     - fs_hot_high_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 1037.9, pulse_1u_dip_mv 1200.5
     - none
   * - regulation
     - fs_cold_rc_high
     - iload=50u
     - error_mv 0.353, pair_vds_mv 421.47
     - none
   * - regulation
     - fs_cold_rc_high
     - iload=2m
     - error_mv 0.043, pair_vds_mv 380.21
     - none
   * - regulation
     - fs_cold_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.353, pair_vds_mv 421.47
     - none
   * - regulation
     - fs_cold_rc_high
     - en_level=1.62 iload=2m
     - error_mv 0.043, pair_vds_mv 380.21
     - none
   * - dropout
     - fs_cold_rc_high
     - temp=-40
     - dropout_mv 50.719
     - none
   * - dropout
     - fs_cold_rc_high
     - temp=100
     - dropout_mv 25.91
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u
     - phase_margin_deg 62.647, gain_margin_db 25.979, ugf_hz 6.1945e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u
     - phase_margin_deg 71.544, gain_margin_db 23.697, ugf_hz 6.9399e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u
     - phase_margin_deg 84.628, gain_margin_db 18.569, ugf_hz 8.4403e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m
     - phase_margin_deg 95.514, gain_margin_db 11.361, ugf_hz 1.1797e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m
     - phase_margin_deg 102.03, gain_margin_db 6.9385, ugf_hz 1.5802e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0
     - phase_margin_deg 44.061, gain_margin_db 27.815, ugf_hz 4.5715e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 44.061, gain_margin_db 27.815, ugf_hz 4.5715e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 43.523, gain_margin_db 28.131, ugf_hz 4.6623e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 62.647, gain_margin_db 25.979, ugf_hz 6.1945e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 62.123, gain_margin_db 25.944, ugf_hz 6.3513e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 71.544, gain_margin_db 23.697, ugf_hz 6.9399e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 71.183, gain_margin_db 23.616, ugf_hz 7.1333e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 84.628, gain_margin_db 18.569, ugf_hz 8.4403e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 84.718, gain_margin_db 18.428, ugf_hz 8.6827e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 95.514, gain_margin_db 11.361, ugf_hz 1.1797e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 95.982, gain_margin_db 11.097, ugf_hz 1.211e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 102.03, gain_margin_db 6.9385, ugf_hz 1.5802e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 102.71, gain_margin_db 6.5367, ugf_hz 1.6269e+06
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=50u
     - inner_loop_gain 0.033793
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=1m
     - inner_loop_gain 0.039925
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=2m
     - inner_loop_gain -0.044345
     - none
   * - load_step
     - fs_cold_rc_high
     - as in the deck
     - undershoot_mv 66.046, no_load_undershoot_mv 108.19
     - none
   * - psrr
     - fs_cold_rc_high
     - as in the deck
     - psrr_10k_db 65.523, psrr_100k_db 28.973, psrr_peak_db -7.2979, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_cold_rc_high
     - temp=100
     - psrr_10k_db 62.795, psrr_100k_db 28.009, psrr_peak_db -4.5872, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - fs_cold_rc_high
     - as in the deck
     - line_overshoot_mv 34.827, line_undershoot_mv 20.54
     - none
   * - quiescent
     - fs_cold_rc_high
     - as in the deck
     - iq_ua 46.96, ripple_mv 0
     - none
   * - noise
     - fs_cold_rc_high
     - iload=50u
     - noise_uvrms 52.77
     - none
   * - startup
     - fs_cold_rc_high
     - as in the deck
     - supply_settle_us 3.2951, enable_settle_us 6.8398, late_enable_settle_us 6.8398, event_peak_v 1.3748, dip_peak_v 1.3748, fast_dip_peak_v 1.54
     - event_peak
   * - short
     - fs_cold_rc_high
     - as in the deck
     - short_ma 160.66, short_release_peak_v 1.6188
     - short_current, short_release
   * - off_state
     - fs_cold_rc_high
     - as in the deck
     - off_vout_mv 4.0276e-06, off_iq_ua 0.0015871, off_ramp_peak_mv 22.684
     - none
   * - enable_threshold
     - fs_cold_rc_high
     - as in the deck
     - en_on_v 0.62235, en_off_v 0.57463
     - none
   * - enable_pulse
     - fs_cold_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 0.042, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - iload=50u
     - error_mv 0.411, pair_vds_mv 635.59
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - iload=2m
     - error_mv -0.037, pair_vds_mv 595.72
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.411, pair_vds_mv 635.59
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.037, pair_vds_mv 595.72
     - none
   * - dropout
     - fs_hot_low_supply_rc_high
     - temp=-40
     - dropout_mv 50.719
     - none
   * - dropout
     - fs_hot_low_supply_rc_high
     - temp=100
     - dropout_mv 25.91
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.57, gain_margin_db 28.684, ugf_hz 5.349e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.889, gain_margin_db 26.295, ugf_hz 6.0955e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.428, gain_margin_db 21.008, ugf_hz 7.4216e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.513, gain_margin_db 13.971, ugf_hz 9.6021e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.2, gain_margin_db 9.6716, ugf_hz 1.1884e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0
     - phase_margin_deg 39.533, gain_margin_db 30.114, ugf_hz 3.8638e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.533, gain_margin_db 30.114, ugf_hz 3.8638e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.522, gain_margin_db 30.852, ugf_hz 3.9042e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.57, gain_margin_db 28.684, ugf_hz 5.349e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.438, gain_margin_db 28.756, ugf_hz 5.4146e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.889, gain_margin_db 26.295, ugf_hz 6.0955e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.747, gain_margin_db 26.259, ugf_hz 6.1836e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.428, gain_margin_db 21.008, ugf_hz 7.4216e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.454, gain_margin_db 20.872, ugf_hz 7.5604e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 93.513, gain_margin_db 13.971, ugf_hz 9.6021e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.819, gain_margin_db 13.76, ugf_hz 9.8019e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 99.2, gain_margin_db 9.6716, ugf_hz 1.1884e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.663, gain_margin_db 9.3608, ugf_hz 1.2159e+06
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.070651
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.18981
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.17179
     - none
   * - load_step
     - fs_hot_low_supply_rc_high
     - as in the deck
     - undershoot_mv 106.19, no_load_undershoot_mv 164.62
     - none
   * - psrr
     - fs_hot_low_supply_rc_high
     - as in the deck
     - psrr_10k_db 62.795, psrr_100k_db 28.009, psrr_peak_db -4.5872, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - fs_hot_low_supply_rc_high
     - temp=100
     - psrr_10k_db 62.795, psrr_100k_db 28.009, psrr_peak_db -4.5872, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - fs_hot_low_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.213, line_undershoot_mv 24.571
     - none
   * - quiescent
     - fs_hot_low_supply_rc_high
     - as in the deck
     - iq_ua 50.165, ripple_mv 0
     - none
   * - noise
     - fs_hot_low_supply_rc_high
     - iload=50u
     - noise_uvrms 74.14
     - none
   * - startup
     - fs_hot_low_supply_rc_high
     - as in the deck
     - supply_settle_us 4.0636, enable_settle_us 4.1055, late_enable_settle_us 4.1055, event_peak_v 1.3994, dip_peak_v 1.3994, fast_dip_peak_v 1.5828
     - event_peak
   * - short
     - fs_hot_low_supply_rc_high
     - as in the deck
     - short_ma 186.08, short_release_peak_v 1.6191
     - short_current, short_release
   * - off_state
     - fs_hot_low_supply_rc_high
     - as in the deck
     - off_vout_mv 0.026381, off_iq_ua 0.25866, off_ramp_peak_mv 73.264
     - none
   * - enable_threshold
     - fs_hot_low_supply_rc_high
     - as in the deck
     - en_on_v 0.54781, en_off_v 0.521
     - none
   * - enable_pulse
     - fs_hot_low_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 0.817, pulse_1u_dip_mv 1200.4
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - iload=50u
     - error_mv -0.201, pair_vds_mv 993.82
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - iload=2m
     - error_mv -0.113, pair_vds_mv 953.97
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv -0.201, pair_vds_mv 993.82
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.113, pair_vds_mv 953.97
     - none
   * - dropout
     - fs_hot_high_supply_rc_high
     - temp=-40
     - dropout_mv 50.719
     - none
   * - dropout
     - fs_hot_high_supply_rc_high
     - temp=100
     - dropout_mv 25.91
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.438, gain_margin_db 28.756, ugf_hz 5.4146e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.747, gain_margin_db 26.259, ugf_hz 6.1836e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.454, gain_margin_db 20.872, ugf_hz 7.5604e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.819, gain_margin_db 13.76, ugf_hz 9.8019e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.663, gain_margin_db 9.3608, ugf_hz 1.2159e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0
     - phase_margin_deg 39.522, gain_margin_db 30.852, ugf_hz 3.9042e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.533, gain_margin_db 30.114, ugf_hz 3.8638e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.522, gain_margin_db 30.852, ugf_hz 3.9042e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.57, gain_margin_db 28.684, ugf_hz 5.349e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.438, gain_margin_db 28.756, ugf_hz 5.4146e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.889, gain_margin_db 26.295, ugf_hz 6.0955e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.747, gain_margin_db 26.259, ugf_hz 6.1836e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.428, gain_margin_db 21.008, ugf_hz 7.4216e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.454, gain_margin_db 20.872, ugf_hz 7.5604e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 93.513, gain_margin_db 13.971, ugf_hz 9.6021e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.819, gain_margin_db 13.76, ugf_hz 9.8019e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 99.2, gain_margin_db 9.6716, ugf_hz 1.1884e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.663, gain_margin_db 9.3608, ugf_hz 1.2159e+06
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.1634
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.28692
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.24401
     - none
   * - load_step
     - fs_hot_high_supply_rc_high
     - as in the deck
     - undershoot_mv 106.08, no_load_undershoot_mv 164.1
     - none
   * - psrr
     - fs_hot_high_supply_rc_high
     - as in the deck
     - psrr_10k_db 62.775, psrr_100k_db 28.289, psrr_peak_db -4.8502, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - fs_hot_high_supply_rc_high
     - temp=100
     - psrr_10k_db 62.775, psrr_100k_db 28.289, psrr_peak_db -4.8502, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - fs_hot_high_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.213, line_undershoot_mv 24.571
     - none
   * - quiescent
     - fs_hot_high_supply_rc_high
     - as in the deck
     - iq_ua 50.723, ripple_mv 0
     - none
   * - noise
     - fs_hot_high_supply_rc_high
     - iload=50u
     - noise_uvrms 74.827
     - none
   * - startup
     - fs_hot_high_supply_rc_high
     - as in the deck
     - supply_settle_us 3.6873, enable_settle_us 3.4377, late_enable_settle_us 3.4377, event_peak_v 1.4864, dip_peak_v 1.4864, fast_dip_peak_v 1.8203
     - event_peak
   * - short
     - fs_hot_high_supply_rc_high
     - as in the deck
     - short_ma 296.41, short_release_peak_v 1.9794
     - short_current, short_release
   * - off_state
     - fs_hot_high_supply_rc_high
     - as in the deck
     - off_vout_mv 0.031592, off_iq_ua 0.36951, off_ramp_peak_mv 73.853
     - none
   * - enable_threshold
     - fs_hot_high_supply_rc_high
     - as in the deck
     - en_on_v 0.60709, en_off_v 0.58069
     - none
   * - enable_pulse
     - fs_hot_high_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.001, pulse_200n_dip_mv 297.76, pulse_1u_dip_mv 1200.4
     - none

Commands:

- ``signoff sim bench/crossings.toml regulation --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ss_hot_rc_high --samples 0 -j 1 --out build/crossings/ss_hot_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/dropout``
- ``signoff sim bench/crossings.toml loop --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/startup``
- ``signoff sim bench/crossings.toml short --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/short``
- ``signoff sim bench/crossings.toml off_state --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ff_hot_low_supply --samples 0 -j 1 --out build/crossings/ff_hot_low_supply/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/dropout``
- ``signoff sim bench/crossings.toml loop --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/startup``
- ``signoff sim bench/crossings.toml short --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/short``
- ``signoff sim bench/crossings.toml off_state --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ss_cold_high_supply --samples 0 -j 1 --out build/crossings/ss_cold_high_supply/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/dropout``
- ``signoff sim bench/crossings.toml loop --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/startup``
- ``signoff sim bench/crossings.toml short --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/short``
- ``signoff sim bench/crossings.toml off_state --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ff_cold_high_supply --samples 0 -j 1 --out build/crossings/ff_cold_high_supply/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_cold_rc_high --samples 0 -j 1 --out build/crossings/sf_cold_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_low_supply_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/sf_hot_high_supply_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_cold_rc_low --samples 0 -j 1 --out build/crossings/fs_cold_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_low_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_high_supply_rc_low --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_cold_rc_high --samples 0 -j 1 --out build/crossings/fs_cold_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_low_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_low_supply_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_high_supply_rc_high --samples 0 -j 1 --out build/crossings/fs_hot_high_supply_rc_high/enable_pulse``
