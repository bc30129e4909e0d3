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
     - 176.325 mV
     - sf_cold_rc_high temp=-40
     - no
   * - enable_level
     - met
     - 0 mV
     - ss_hot_rc_high en_level=1.62 iload=50u
     - no
   * - event_peak
     - missed
     - 1.30015 V
     - ff_cold_high_supply
     - no
   * - gain_margin
     - met
     - 6.4899 dB
     - fs_cold_rc_high iload=2m vdd=1.98
     - no
   * - inner_loop
     - met
     - 0.337554
     - fs_hot_high_supply_rc_low iload=1m
     - no
   * - no_load_margin
     - met
     - 37.9185 deg
     - sf_hot_high_supply_rc_low iload=0
     - no
   * - no_load_ripple
     - met
     - 0 mV
     - ss_hot_rc_high
     - no
   * - noise
     - met
     - 78.8177 uV
     - fs_hot_high_supply_rc_low iload=50u
     - no
   * - off_state_ramp
     - met
     - 72.8893 mV
     - fs_hot_high_supply_rc_high
     - no
   * - off_state_vout
     - met
     - 0.0315932 mV
     - fs_hot_high_supply_rc_high
     - no
   * - pair_headroom
     - met
     - 255.368 mV
     - sf_cold_rc_high iload=2m
     - no
   * - phase_margin
     - met
     - 51.2683 deg
     - sf_hot_high_supply_rc_low iload=50u
     - no
   * - psrr_100k
     - met
     - 27.9708 dB
     - ss_hot_rc_high
     - no
   * - psrr_10k
     - met
     - 61.7438 dB
     - sf_hot_low_supply_rc_high
     - no
   * - psrr_10k_hot
     - met
     - 61.7438 dB
     - sf_cold_rc_high temp=100
     - no
   * - psrr_10k_margin
     - met
     - 61.7438 dB
     - sf_hot_low_supply_rc_high
     - no
   * - quiescent
     - met
     - 72.4051 uA
     - fs_hot_high_supply_rc_low
     - no
   * - regulation
     - met
     - 0.575 mV
     - ff_hot_low_supply iload=50u
     - no
   * - regulation_typical
     - met
     - 0.575 mV
     - ff_hot_low_supply iload=50u
     - no
   * - release_dip
     - met
     - 18.42 mV
     - sf_hot_low_supply_rc_low
     - no
   * - short_current
     - missed
     - 10.3767 mA
     - ff_cold_high_supply
     - no
   * - short_release
     - met
     - 1.205 V
     - sf_hot_high_supply_rc_low
     - no
   * - startup_enable
     - met
     - 16.5432 us
     - fs_cold_rc_high
     - no
   * - startup_late_enable
     - met
     - 16.5432 us
     - fs_cold_rc_high
     - no
   * - startup_supply
     - met
     - 13.9856 us
     - ss_hot_rc_high
     - no
   * - undershoot
     - met
     - 107.136 mV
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
     - error_mv 0.428, pair_vds_mv 574.37
     - none
   * - regulation
     - ss_hot_rc_high
     - iload=2m
     - error_mv -0.059, pair_vds_mv 536.3
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.428, pair_vds_mv 574.37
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
     - dropout_mv 129.49
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u
     - phase_margin_deg 56.445, gain_margin_db 28.633, ugf_hz 5.4079e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u
     - phase_margin_deg 65.599, gain_margin_db 26.391, ugf_hz 6.1394e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u
     - phase_margin_deg 80.855, gain_margin_db 21.471, ugf_hz 7.4175e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m
     - phase_margin_deg 92.657, gain_margin_db 14.633, ugf_hz 9.4804e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m
     - phase_margin_deg 98.264, gain_margin_db 10.156, ugf_hz 1.1679e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0
     - phase_margin_deg 39.618, gain_margin_db 29.942, ugf_hz 3.9371e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.618, gain_margin_db 29.942, ugf_hz 3.9371e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.46, gain_margin_db 30.42, ugf_hz 3.9984e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.445, gain_margin_db 28.633, ugf_hz 5.4079e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.16, gain_margin_db 28.644, ugf_hz 5.5e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.599, gain_margin_db 26.391, ugf_hz 6.1394e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.317, gain_margin_db 26.322, ugf_hz 6.2549e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 80.855, gain_margin_db 21.471, ugf_hz 7.4175e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 80.821, gain_margin_db 21.291, ugf_hz 7.5809e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.657, gain_margin_db 14.633, ugf_hz 9.4804e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.006, gain_margin_db 14.383, ugf_hz 9.7001e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.264, gain_margin_db 10.156, ugf_hz 1.1679e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 98.789, gain_margin_db 9.8201, ugf_hz 1.1974e+06
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=50u
     - inner_loop_gain 0.050142
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=1m
     - inner_loop_gain 0.17169
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=2m
     - inner_loop_gain 0.1645
     - none
   * - load_step
     - ss_hot_rc_high
     - as in the deck
     - undershoot_mv 106.63, no_load_undershoot_mv 163.8
     - none
   * - psrr
     - ss_hot_rc_high
     - as in the deck
     - psrr_10k_db 62.376, psrr_100k_db 27.971, psrr_peak_db -4.4941, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - ss_hot_rc_high
     - temp=100
     - psrr_10k_db 62.376, psrr_100k_db 27.971, psrr_peak_db -4.4941, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - ss_hot_rc_high
     - as in the deck
     - line_overshoot_mv 42.363, line_undershoot_mv 24.824
     - none
   * - quiescent
     - ss_hot_rc_high
     - as in the deck
     - iq_ua 52.032, ripple_mv 0
     - none
   * - noise
     - ss_hot_rc_high
     - iload=50u
     - noise_uvrms 74.369
     - none
   * - startup
     - ss_hot_rc_high
     - as in the deck
     - supply_settle_us 13.986, enable_settle_us 15.816, late_enable_settle_us 15.816, event_peak_v 1.2015, dip_peak_v 1.2004, fast_dip_peak_v 1.2004
     - none
   * - short
     - ss_hot_rc_high
     - as in the deck
     - short_ma 4.1326, short_release_peak_v 1.2015
     - none
   * - off_state
     - ss_hot_rc_high
     - as in the deck
     - off_vout_mv 0.0014025, off_iq_ua 0.017263, off_ramp_peak_mv 63.401
     - none
   * - enable_threshold
     - ss_hot_rc_high
     - as in the deck
     - en_on_v 0.52748, en_off_v 0.48746
     - none
   * - enable_pulse
     - ss_hot_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 0.042, pulse_1u_dip_mv 1200.7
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
     - dropout_mv 124
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u
     - phase_margin_deg 56.486, gain_margin_db 22.523, ugf_hz 9.2564e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u
     - phase_margin_deg 64.452, gain_margin_db 22.027, ugf_hz 1.0255e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u
     - phase_margin_deg 77.369, gain_margin_db 19.531, ugf_hz 1.2052e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m
     - phase_margin_deg 87.448, gain_margin_db 14.597, ugf_hz 1.5424e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m
     - phase_margin_deg 92.467, gain_margin_db 11.066, ugf_hz 1.9299e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0
     - phase_margin_deg 41.991, gain_margin_db 21.34, ugf_hz 7.2276e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 41.991, gain_margin_db 21.34, ugf_hz 7.2276e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 41.503, gain_margin_db 21.64, ugf_hz 7.3673e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 56.486, gain_margin_db 22.523, ugf_hz 9.2564e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 55.955, gain_margin_db 22.545, ugf_hz 9.4855e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 64.452, gain_margin_db 22.027, ugf_hz 1.0255e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 64.023, gain_margin_db 21.923, ugf_hz 1.0545e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 77.369, gain_margin_db 19.531, ugf_hz 1.2052e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 77.408, gain_margin_db 19.289, ugf_hz 1.2447e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.448, gain_margin_db 14.597, ugf_hz 1.5424e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.911, gain_margin_db 14.257, ugf_hz 1.5916e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 92.467, gain_margin_db 11.066, ugf_hz 1.9299e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 93.129, gain_margin_db 10.581, ugf_hz 1.9915e+06
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=50u
     - inner_loop_gain 0.03278
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=1m
     - inner_loop_gain 0.088517
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=2m
     - inner_loop_gain 0.0081828
     - none
   * - load_step
     - ss_cold_rc_low
     - as in the deck
     - undershoot_mv 58.691, no_load_undershoot_mv 91.197
     - none
   * - psrr
     - ss_cold_rc_low
     - as in the deck
     - psrr_10k_db 66.922, psrr_100k_db 34.905, psrr_peak_db -4.6284, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - ss_cold_rc_low
     - temp=100
     - psrr_10k_db 64.487, psrr_100k_db 34.126, psrr_peak_db -2.716, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ss_cold_rc_low
     - as in the deck
     - line_overshoot_mv 24.189, line_undershoot_mv 16.972
     - none
   * - quiescent
     - ss_cold_rc_low
     - as in the deck
     - iq_ua 64.529, ripple_mv 0
     - none
   * - noise
     - ss_cold_rc_low
     - iload=50u
     - noise_uvrms 53.558
     - none
   * - startup
     - ss_cold_rc_low
     - as in the deck
     - supply_settle_us 10.331, enable_settle_us 12.73, late_enable_settle_us 12.73, event_peak_v 1.2368, dip_peak_v 1.2368, fast_dip_peak_v 1.2164
     - none
   * - short
     - ss_cold_rc_low
     - as in the deck
     - short_ma 8.384, short_release_peak_v 1.2009
     - none
   * - off_state
     - ss_cold_rc_low
     - as in the deck
     - off_vout_mv 2.3928e-06, off_iq_ua 0.0012621, off_ramp_peak_mv 15.639
     - none
   * - enable_threshold
     - ss_cold_rc_low
     - as in the deck
     - en_on_v 0.60413, en_off_v 0.54457
     - none
   * - enable_pulse
     - ss_cold_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 0.052, pulse_1u_dip_mv 1200.7
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=50u
     - error_mv 0.575, pair_vds_mv 570.18
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=2m
     - error_mv -0.092, pair_vds_mv 544.6
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=50u
     - error_mv 0.575, pair_vds_mv 570.18
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=2m
     - error_mv -0.092, pair_vds_mv 544.6
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=-40
     - dropout_mv 103.79
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=100
     - dropout_mv 116.57
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u
     - phase_margin_deg 52.092, gain_margin_db 24.587, ugf_hz 7.7224e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u
     - phase_margin_deg 60.384, gain_margin_db 23.916, ugf_hz 8.7284e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u
     - phase_margin_deg 75.541, gain_margin_db 20.951, ugf_hz 1.0482e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m
     - phase_margin_deg 87.48, gain_margin_db 15.989, ugf_hz 1.2883e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m
     - phase_margin_deg 92.275, gain_margin_db 12.758, ugf_hz 1.5224e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0
     - phase_margin_deg 38.411, gain_margin_db 22.934, ugf_hz 5.8651e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 38.411, gain_margin_db 22.934, ugf_hz 5.8651e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 38.165, gain_margin_db 23.269, ugf_hz 5.9408e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 52.092, gain_margin_db 24.587, ugf_hz 7.7224e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 51.73, gain_margin_db 24.7, ugf_hz 7.8419e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 60.384, gain_margin_db 23.916, ugf_hz 8.7284e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 60.027, gain_margin_db 23.901, ugf_hz 8.8828e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 75.541, gain_margin_db 20.951, ugf_hz 1.0482e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 75.408, gain_margin_db 20.794, ugf_hz 1.0709e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 87.48, gain_margin_db 15.989, ugf_hz 1.2883e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 87.731, gain_margin_db 15.727, ugf_hz 1.318e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 92.275, gain_margin_db 12.758, ugf_hz 1.5224e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 92.695, gain_margin_db 12.422, ugf_hz 1.5591e+06
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=50u
     - inner_loop_gain 0.041085
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=1m
     - inner_loop_gain 0.16371
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=2m
     - inner_loop_gain 0.17466
     - none
   * - load_step
     - ff_hot_low_supply
     - as in the deck
     - undershoot_mv 92.473, no_load_undershoot_mv 139.75
     - none
   * - psrr
     - ff_hot_low_supply
     - as in the deck
     - psrr_10k_db 65.09, psrr_100k_db 34.581, psrr_peak_db -2.7362, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - ff_hot_low_supply
     - temp=100
     - psrr_10k_db 65.09, psrr_100k_db 34.581, psrr_peak_db -2.7362, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ff_hot_low_supply
     - as in the deck
     - line_overshoot_mv 27.783, line_undershoot_mv 19.378
     - none
   * - quiescent
     - ff_hot_low_supply
     - as in the deck
     - iq_ua 69.013, ripple_mv 0
     - none
   * - noise
     - ff_hot_low_supply
     - iload=50u
     - noise_uvrms 77.64
     - none
   * - startup
     - ff_hot_low_supply
     - as in the deck
     - supply_settle_us 7.1912, enable_settle_us 8.1219, late_enable_settle_us 8.1219, event_peak_v 1.2221, dip_peak_v 1.2221, fast_dip_peak_v 1.2006
     - none
   * - short
     - ff_hot_low_supply
     - as in the deck
     - short_ma 6.3848, short_release_peak_v 1.2029
     - none
   * - off_state
     - ff_hot_low_supply
     - as in the deck
     - off_vout_mv 0.031331, off_iq_ua 0.33121, off_ramp_peak_mv 54.548
     - none
   * - enable_threshold
     - ff_hot_low_supply
     - as in the deck
     - en_on_v 0.47333, en_off_v 0.43823
     - none
   * - enable_pulse
     - ff_hot_low_supply
     - as in the deck
     - pulse_50n_dip_mv 0.003, pulse_200n_dip_mv 0.758, pulse_1u_dip_mv 1200.4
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
     - dropout_mv 129.49
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u
     - phase_margin_deg 61.489, gain_margin_db 26.178, ugf_hz 6.3462e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u
     - phase_margin_deg 70.475, gain_margin_db 24.025, ugf_hz 7.112e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u
     - phase_margin_deg 83.881, gain_margin_db 19.174, ugf_hz 8.5692e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m
     - phase_margin_deg 94.883, gain_margin_db 11.894, ugf_hz 1.1736e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m
     - phase_margin_deg 101.53, gain_margin_db 7.0434, ugf_hz 1.5652e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0
     - phase_margin_deg 43.119, gain_margin_db 28.02, ugf_hz 4.6644e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 43.62, gain_margin_db 27.607, ugf_hz 4.5764e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 43.119, gain_margin_db 28.02, ugf_hz 4.6644e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 61.988, gain_margin_db 26.217, ugf_hz 6.1876e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 61.489, gain_margin_db 26.178, ugf_hz 6.3462e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 70.805, gain_margin_db 24.147, ugf_hz 6.9112e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 70.475, gain_margin_db 24.025, ugf_hz 7.112e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 83.728, gain_margin_db 19.403, ugf_hz 8.3052e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 83.881, gain_margin_db 19.174, ugf_hz 8.5692e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 94.314, gain_margin_db 12.232, ugf_hz 1.1387e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 94.883, gain_margin_db 11.894, ugf_hz 1.1736e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 100.71, gain_margin_db 7.6091, ugf_hz 1.5165e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 101.53, gain_margin_db 7.0434, ugf_hz 1.5652e+06
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=50u
     - inner_loop_gain 0.074572
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=1m
     - inner_loop_gain 0.23273
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=2m
     - inner_loop_gain 0.1953
     - none
   * - load_step
     - ss_cold_high_supply
     - as in the deck
     - undershoot_mv 67.951, no_load_undershoot_mv 110.26
     - none
   * - psrr
     - ss_cold_high_supply
     - as in the deck
     - psrr_10k_db 63.8, psrr_100k_db 29.202, psrr_peak_db -7.6423, psrr_peak_hz 1.4125e+07
     - none
   * - psrr
     - ss_cold_high_supply
     - temp=100
     - psrr_10k_db 62.736, psrr_100k_db 28.267, psrr_peak_db -4.7332, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - ss_cold_high_supply
     - as in the deck
     - line_overshoot_mv 35.417, line_undershoot_mv 20.996
     - none
   * - quiescent
     - ss_cold_high_supply
     - as in the deck
     - iq_ua 51.852, ripple_mv 0
     - none
   * - noise
     - ss_cold_high_supply
     - iload=50u
     - noise_uvrms 53.247
     - none
   * - startup
     - ss_cold_high_supply
     - as in the deck
     - supply_settle_us 7.1939, enable_settle_us 11.793, late_enable_settle_us 11.793, event_peak_v 1.297, dip_peak_v 1.297, fast_dip_peak_v 1.2778
     - none
   * - short
     - ss_cold_high_supply
     - as in the deck
     - short_ma 6.0153, short_release_peak_v 1.2015
     - none
   * - off_state
     - ss_cold_high_supply
     - as in the deck
     - off_vout_mv 2.2113e-05, off_iq_ua 0.0019472, off_ramp_peak_mv 13.885
     - none
   * - enable_threshold
     - ss_cold_high_supply
     - as in the deck
     - en_on_v 0.67701, en_off_v 0.64465
     - none
   * - enable_pulse
     - ss_cold_high_supply
     - as in the deck
     - pulse_50n_dip_mv 0.008, pulse_200n_dip_mv 48.077, pulse_1u_dip_mv 1200.9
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
     - dropout_mv 116.57
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u
     - phase_margin_deg 57.289, gain_margin_db 22.671, ugf_hz 9.4106e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u
     - phase_margin_deg 65.452, gain_margin_db 21.857, ugf_hz 1.0456e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u
     - phase_margin_deg 78.767, gain_margin_db 18.88, ugf_hz 1.2368e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m
     - phase_margin_deg 89.165, gain_margin_db 13.825, ugf_hz 1.5936e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m
     - phase_margin_deg 94.334, gain_margin_db 10.391, ugf_hz 1.9981e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0
     - phase_margin_deg 42.417, gain_margin_db 21.999, ugf_hz 7.303e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 42.903, gain_margin_db 21.694, ugf_hz 7.1644e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 42.417, gain_margin_db 21.999, ugf_hz 7.303e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 57.789, gain_margin_db 22.636, ugf_hz 9.1832e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 57.289, gain_margin_db 22.671, ugf_hz 9.4106e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 65.841, gain_margin_db 21.929, ugf_hz 1.0173e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 65.452, gain_margin_db 21.857, ugf_hz 1.0456e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 78.705, gain_margin_db 19.058, ugf_hz 1.1997e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 78.767, gain_margin_db 18.88, ugf_hz 1.2368e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 88.682, gain_margin_db 14.132, ugf_hz 1.5482e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 89.165, gain_margin_db 13.825, ugf_hz 1.5936e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 93.641, gain_margin_db 10.874, ugf_hz 1.9403e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 94.334, gain_margin_db 10.391, ugf_hz 1.9981e+06
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=50u
     - inner_loop_gain 0.05958
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=1m
     - inner_loop_gain 0.18442
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=2m
     - inner_loop_gain 0.16087
     - none
   * - load_step
     - ff_cold_high_supply
     - as in the deck
     - undershoot_mv 56.005, no_load_undershoot_mv 87.941
     - none
   * - psrr
     - ff_cold_high_supply
     - as in the deck
     - psrr_10k_db 67.21, psrr_100k_db 35.915, psrr_peak_db -4.7092, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - ff_cold_high_supply
     - temp=100
     - psrr_10k_db 66.493, psrr_100k_db 34.946, psrr_peak_db -2.8505, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ff_cold_high_supply
     - as in the deck
     - line_overshoot_mv 24.244, line_undershoot_mv 16.459
     - none
   * - quiescent
     - ff_cold_high_supply
     - as in the deck
     - iq_ua 68.149, ripple_mv 0
     - none
   * - noise
     - ff_cold_high_supply
     - iload=50u
     - noise_uvrms 52.889
     - none
   * - startup
     - ff_cold_high_supply
     - as in the deck
     - supply_settle_us 3.7403, enable_settle_us 6.1285, late_enable_settle_us 6.1285, event_peak_v 1.3001, dip_peak_v 1.3001, fast_dip_peak_v 1.3029
     - event_peak
   * - short
     - ff_cold_high_supply
     - as in the deck
     - short_ma 10.377, short_release_peak_v 1.2033
     - short_current
   * - off_state
     - ff_cold_high_supply
     - as in the deck
     - off_vout_mv 6.1371e-05, off_iq_ua 0.0027094, off_ramp_peak_mv 11.939
     - none
   * - enable_threshold
     - ff_cold_high_supply
     - as in the deck
     - en_on_v 0.60908, en_off_v 0.58323
     - none
   * - enable_pulse
     - ff_cold_high_supply
     - as in the deck
     - pulse_50n_dip_mv 0.009, pulse_200n_dip_mv 828.57, pulse_1u_dip_mv 1201.3
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - iload=50u
     - error_mv 0.503, pair_vds_mv 508.89
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - iload=2m
     - error_mv -0.062, pair_vds_mv 484.53
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.503, pair_vds_mv 508.89
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.062, pair_vds_mv 484.53
     - none
   * - dropout
     - sf_hot_low_supply_rc_low
     - temp=-40
     - dropout_mv 152.06
     - none
   * - dropout
     - sf_hot_low_supply_rc_low
     - temp=100
     - dropout_mv 99.57
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.621, gain_margin_db 24.45, ugf_hz 7.8282e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.78, gain_margin_db 23.91, ugf_hz 8.8262e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u
     - phase_margin_deg 74.736, gain_margin_db 21.343, ugf_hz 1.0545e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m
     - phase_margin_deg 86.507, gain_margin_db 16.701, ugf_hz 1.282e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.249, gain_margin_db 13.334, ugf_hz 1.5071e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0
     - phase_margin_deg 38.155, gain_margin_db 22.762, ugf_hz 5.9792e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.155, gain_margin_db 22.762, ugf_hz 5.9792e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 37.919, gain_margin_db 23.099, ugf_hz 6.0714e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.621, gain_margin_db 24.45, ugf_hz 7.8282e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.268, gain_margin_db 24.559, ugf_hz 7.9633e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 59.78, gain_margin_db 23.91, ugf_hz 8.8262e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.419, gain_margin_db 23.881, ugf_hz 8.9945e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 74.736, gain_margin_db 21.343, ugf_hz 1.0545e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 74.628, gain_margin_db 21.119, ugf_hz 1.0794e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 86.507, gain_margin_db 16.701, ugf_hz 1.282e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 86.829, gain_margin_db 16.374, ugf_hz 1.3155e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.249, gain_margin_db 13.334, ugf_hz 1.5071e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 91.759, gain_margin_db 12.944, ugf_hz 1.5492e+06
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.041315
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.16452
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.17695
     - none
   * - load_step
     - sf_hot_low_supply_rc_low
     - as in the deck
     - undershoot_mv 93.315, no_load_undershoot_mv 139.36
     - none
   * - psrr
     - sf_hot_low_supply_rc_low
     - as in the deck
     - psrr_10k_db 63.196, psrr_100k_db 34.596, psrr_peak_db -2.7392, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_hot_low_supply_rc_low
     - temp=100
     - psrr_10k_db 63.196, psrr_100k_db 34.596, psrr_peak_db -2.7392, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - sf_hot_low_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.571, line_undershoot_mv 19.479
     - none
   * - quiescent
     - sf_hot_low_supply_rc_low
     - as in the deck
     - iq_ua 68.526, ripple_mv 0
     - none
   * - noise
     - sf_hot_low_supply_rc_low
     - iload=50u
     - noise_uvrms 78.053
     - none
   * - startup
     - sf_hot_low_supply_rc_low
     - as in the deck
     - supply_settle_us 8.1944, enable_settle_us 9.1951, late_enable_settle_us 9.1951, event_peak_v 1.2299, dip_peak_v 1.2299, fast_dip_peak_v 1.2005
     - none
   * - short
     - sf_hot_low_supply_rc_low
     - as in the deck
     - short_ma 5.9431, short_release_peak_v 1.2026
     - none
   * - off_state
     - sf_hot_low_supply_rc_low
     - as in the deck
     - off_vout_mv 0.0011271, off_iq_ua 0.01727, off_ramp_peak_mv 40.891
     - none
   * - enable_threshold
     - sf_hot_low_supply_rc_low
     - as in the deck
     - en_on_v 0.43909, en_off_v 0.40681
     - none
   * - enable_pulse
     - sf_hot_low_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.002, pulse_200n_dip_mv 0.062, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - iload=50u
     - error_mv 0.293, pair_vds_mv 867.32
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - iload=2m
     - error_mv -0.183, pair_vds_mv 842.92
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.293, pair_vds_mv 867.32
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
     - dropout_mv 99.57
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.268, gain_margin_db 24.559, ugf_hz 7.9633e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.419, gain_margin_db 23.881, ugf_hz 8.9945e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u
     - phase_margin_deg 74.628, gain_margin_db 21.119, ugf_hz 1.0794e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m
     - phase_margin_deg 86.829, gain_margin_db 16.374, ugf_hz 1.3155e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.759, gain_margin_db 12.944, ugf_hz 1.5492e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0
     - phase_margin_deg 37.919, gain_margin_db 23.099, ugf_hz 6.0714e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.155, gain_margin_db 22.762, ugf_hz 5.9792e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 37.919, gain_margin_db 23.099, ugf_hz 6.0714e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.621, gain_margin_db 24.45, ugf_hz 7.8282e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.268, gain_margin_db 24.559, ugf_hz 7.9633e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 59.78, gain_margin_db 23.91, ugf_hz 8.8262e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.419, gain_margin_db 23.881, ugf_hz 8.9945e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 74.736, gain_margin_db 21.343, ugf_hz 1.0545e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 74.628, gain_margin_db 21.119, ugf_hz 1.0794e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 86.507, gain_margin_db 16.701, ugf_hz 1.282e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 86.829, gain_margin_db 16.374, ugf_hz 1.3155e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.249, gain_margin_db 13.334, ugf_hz 1.5071e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 91.759, gain_margin_db 12.944, ugf_hz 1.5492e+06
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.048619
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.20635
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.24046
     - none
   * - load_step
     - sf_hot_high_supply_rc_low
     - as in the deck
     - undershoot_mv 92.944, no_load_undershoot_mv 138.63
     - none
   * - psrr
     - sf_hot_high_supply_rc_low
     - as in the deck
     - psrr_10k_db 65.697, psrr_100k_db 35.003, psrr_peak_db -2.8283, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_hot_high_supply_rc_low
     - temp=100
     - psrr_10k_db 65.697, psrr_100k_db 35.003, psrr_peak_db -2.8283, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - sf_hot_high_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.571, line_undershoot_mv 19.479
     - none
   * - quiescent
     - sf_hot_high_supply_rc_low
     - as in the deck
     - iq_ua 71.08, ripple_mv 0
     - none
   * - noise
     - sf_hot_high_supply_rc_low
     - iload=50u
     - noise_uvrms 78.013
     - none
   * - startup
     - sf_hot_high_supply_rc_low
     - as in the deck
     - supply_settle_us 4.4043, enable_settle_us 6.0128, late_enable_settle_us 6.0128, event_peak_v 1.2946, dip_peak_v 1.2946, fast_dip_peak_v 1.2623
     - none
   * - short
     - sf_hot_high_supply_rc_low
     - as in the deck
     - short_ma 5.7738, short_release_peak_v 1.205
     - none
   * - off_state
     - sf_hot_high_supply_rc_low
     - as in the deck
     - off_vout_mv 0.001443, off_iq_ua 0.024264, off_ramp_peak_mv 41.83
     - none
   * - enable_threshold
     - sf_hot_high_supply_rc_low
     - as in the deck
     - en_on_v 0.49669, en_off_v 0.46371
     - none
   * - enable_pulse
     - sf_hot_high_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 21.525, pulse_1u_dip_mv 1201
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
     - dropout_mv 108.45
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u
     - phase_margin_deg 62.269, gain_margin_db 26.285, ugf_hz 6.1565e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u
     - phase_margin_deg 71.078, gain_margin_db 24.277, ugf_hz 6.861e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u
     - phase_margin_deg 83.854, gain_margin_db 19.679, ugf_hz 8.1916e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m
     - phase_margin_deg 94.133, gain_margin_db 12.72, ugf_hz 1.1108e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m
     - phase_margin_deg 100.27, gain_margin_db 8.4133, ugf_hz 1.4703e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0
     - phase_margin_deg 43.697, gain_margin_db 27.564, ugf_hz 4.5544e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 43.697, gain_margin_db 27.564, ugf_hz 4.5544e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 43.227, gain_margin_db 28.106, ugf_hz 4.6466e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 62.269, gain_margin_db 26.285, ugf_hz 6.1565e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 61.847, gain_margin_db 26.281, ugf_hz 6.3257e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 71.078, gain_margin_db 24.277, ugf_hz 6.861e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 70.855, gain_margin_db 24.16, ugf_hz 7.0749e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 83.854, gain_margin_db 19.679, ugf_hz 8.1916e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 84.149, gain_margin_db 19.404, ugf_hz 8.4744e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 94.133, gain_margin_db 12.72, ugf_hz 1.1108e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 94.924, gain_margin_db 12.302, ugf_hz 1.1491e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 100.27, gain_margin_db 8.4133, ugf_hz 1.4703e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 101.46, gain_margin_db 7.5618, ugf_hz 1.5258e+06
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=50u
     - inner_loop_gain 0.033504
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=1m
     - inner_loop_gain 0.041841
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=2m
     - inner_loop_gain -0.31991
     - none
   * - load_step
     - sf_cold_rc_high
     - as in the deck
     - undershoot_mv 67.871, no_load_undershoot_mv 110.75
     - none
   * - psrr
     - sf_cold_rc_high
     - as in the deck
     - psrr_10k_db 70.468, psrr_100k_db 29.341, psrr_peak_db -6.7695, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_cold_rc_high
     - temp=100
     - psrr_10k_db 61.744, psrr_100k_db 28.436, psrr_peak_db -4.5314, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_cold_rc_high
     - as in the deck
     - line_overshoot_mv 35.934, line_undershoot_mv 20.672
     - none
   * - quiescent
     - sf_cold_rc_high
     - as in the deck
     - iq_ua 48.173, ripple_mv 0
     - none
   * - noise
     - sf_cold_rc_high
     - iload=50u
     - noise_uvrms 53.241
     - none
   * - startup
     - sf_cold_rc_high
     - as in the deck
     - supply_settle_us 10.981, enable_settle_us 14.089, late_enable_settle_us 14.089, event_peak_v 1.2638, dip_peak_v 1.263, fast_dip_peak_v 1.2416
     - none
   * - short
     - sf_cold_rc_high
     - as in the deck
     - short_ma 7.249, short_release_peak_v 1.2011
     - none
   * - off_state
     - sf_cold_rc_high
     - as in the deck
     - off_vout_mv 4.0808e-06, off_iq_ua 0.0017049, off_ramp_peak_mv 10.468
     - none
   * - enable_threshold
     - sf_cold_rc_high
     - as in the deck
     - en_on_v 0.51219, en_off_v 0.46248
     - none
   * - enable_pulse
     - sf_cold_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.002, pulse_200n_dip_mv 0.017, pulse_1u_dip_mv 1200.7
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - iload=50u
     - error_mv 0.474, pair_vds_mv 506.14
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - iload=2m
     - error_mv -0.041, pair_vds_mv 467.95
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.474, pair_vds_mv 506.14
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.041, pair_vds_mv 467.95
     - none
   * - dropout
     - sf_hot_low_supply_rc_high
     - temp=-40
     - dropout_mv 176.32
     - none
   * - dropout
     - sf_hot_low_supply_rc_high
     - temp=100
     - dropout_mv 108.45
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.393, gain_margin_db 28.826, ugf_hz 5.3783e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.666, gain_margin_db 26.572, ugf_hz 6.1145e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.055, gain_margin_db 21.65, ugf_hz 7.3873e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m
     - phase_margin_deg 92.859, gain_margin_db 14.842, ugf_hz 9.4183e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m
     - phase_margin_deg 98.482, gain_margin_db 10.335, ugf_hz 1.1595e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0
     - phase_margin_deg 39.314, gain_margin_db 29.989, ugf_hz 3.8904e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.314, gain_margin_db 29.989, ugf_hz 3.8904e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.097, gain_margin_db 30.449, ugf_hz 3.9519e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.393, gain_margin_db 28.826, ugf_hz 5.3783e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.064, gain_margin_db 28.824, ugf_hz 5.4733e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.666, gain_margin_db 26.572, ugf_hz 6.1145e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.359, gain_margin_db 26.479, ugf_hz 6.2354e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.055, gain_margin_db 21.65, ugf_hz 7.3873e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.041, gain_margin_db 21.428, ugf_hz 7.5597e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.859, gain_margin_db 14.842, ugf_hz 9.4183e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.271, gain_margin_db 14.536, ugf_hz 9.6526e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.482, gain_margin_db 10.335, ugf_hz 1.1595e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.092, gain_margin_db 9.9327, ugf_hz 1.1913e+06
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.042588
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.15884
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.15293
     - none
   * - load_step
     - sf_hot_low_supply_rc_high
     - as in the deck
     - undershoot_mv 107.14, no_load_undershoot_mv 165.91
     - none
   * - psrr
     - sf_hot_low_supply_rc_high
     - as in the deck
     - psrr_10k_db 61.744, psrr_100k_db 28.436, psrr_peak_db -4.5314, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - sf_hot_low_supply_rc_high
     - temp=100
     - psrr_10k_db 61.744, psrr_100k_db 28.436, psrr_peak_db -4.5314, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_hot_low_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.213, line_undershoot_mv 24.237
     - none
   * - quiescent
     - sf_hot_low_supply_rc_high
     - as in the deck
     - iq_ua 51.703, ripple_mv 0
     - none
   * - noise
     - sf_hot_low_supply_rc_high
     - iload=50u
     - noise_uvrms 74.271
     - none
   * - startup
     - sf_hot_low_supply_rc_high
     - as in the deck
     - supply_settle_us 10.772, enable_settle_us 12.235, late_enable_settle_us 12.235, event_peak_v 1.227, dip_peak_v 1.227, fast_dip_peak_v 1.2064
     - none
   * - short
     - sf_hot_low_supply_rc_high
     - as in the deck
     - short_ma 4.3175, short_release_peak_v 1.2024
     - none
   * - off_state
     - sf_hot_low_supply_rc_high
     - as in the deck
     - off_vout_mv 0.0011283, off_iq_ua 0.017705, off_ramp_peak_mv 45.605
     - none
   * - enable_threshold
     - sf_hot_low_supply_rc_high
     - as in the deck
     - en_on_v 0.44274, en_off_v 0.40647
     - none
   * - enable_pulse
     - sf_hot_low_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.003, pulse_200n_dip_mv 0.032, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - iload=50u
     - error_mv 0.277, pair_vds_mv 864.43
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - iload=2m
     - error_mv -0.134, pair_vds_mv 826.13
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.277, pair_vds_mv 864.43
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
     - dropout_mv 108.45
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.064, gain_margin_db 28.824, ugf_hz 5.4733e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.359, gain_margin_db 26.479, ugf_hz 6.2354e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.041, gain_margin_db 21.428, ugf_hz 7.5597e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.271, gain_margin_db 14.536, ugf_hz 9.6526e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.092, gain_margin_db 9.9327, ugf_hz 1.1913e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0
     - phase_margin_deg 39.097, gain_margin_db 30.449, ugf_hz 3.9519e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.314, gain_margin_db 29.989, ugf_hz 3.8904e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.097, gain_margin_db 30.449, ugf_hz 3.9519e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.393, gain_margin_db 28.826, ugf_hz 5.3783e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.064, gain_margin_db 28.824, ugf_hz 5.4733e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.666, gain_margin_db 26.572, ugf_hz 6.1145e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.359, gain_margin_db 26.479, ugf_hz 6.2354e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.055, gain_margin_db 21.65, ugf_hz 7.3873e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.041, gain_margin_db 21.428, ugf_hz 7.5597e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.859, gain_margin_db 14.842, ugf_hz 9.4183e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.271, gain_margin_db 14.536, ugf_hz 9.6526e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.482, gain_margin_db 10.335, ugf_hz 1.1595e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.092, gain_margin_db 9.9327, ugf_hz 1.1913e+06
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.052179
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.20938
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.23344
     - none
   * - load_step
     - sf_hot_high_supply_rc_high
     - as in the deck
     - undershoot_mv 106.75, no_load_undershoot_mv 165.06
     - none
   * - psrr
     - sf_hot_high_supply_rc_high
     - as in the deck
     - psrr_10k_db 62.831, psrr_100k_db 28.763, psrr_peak_db -4.7765, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - sf_hot_high_supply_rc_high
     - temp=100
     - psrr_10k_db 62.831, psrr_100k_db 28.763, psrr_peak_db -4.7765, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_hot_high_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.211, line_undershoot_mv 24.237
     - none
   * - quiescent
     - sf_hot_high_supply_rc_high
     - as in the deck
     - iq_ua 54.093, ripple_mv 0
     - none
   * - noise
     - sf_hot_high_supply_rc_high
     - iload=50u
     - noise_uvrms 74.447
     - none
   * - startup
     - sf_hot_high_supply_rc_high
     - as in the deck
     - supply_settle_us 5.5202, enable_settle_us 7.9856, late_enable_settle_us 7.9856, event_peak_v 1.2958, dip_peak_v 1.2958, fast_dip_peak_v 1.2675
     - none
   * - short
     - sf_hot_high_supply_rc_high
     - as in the deck
     - short_ma 4.1478, short_release_peak_v 1.2043
     - none
   * - off_state
     - sf_hot_high_supply_rc_high
     - as in the deck
     - off_vout_mv 0.0014444, off_iq_ua 0.024699, off_ramp_peak_mv 45.956
     - none
   * - enable_threshold
     - sf_hot_high_supply_rc_high
     - as in the deck
     - en_on_v 0.49985, en_off_v 0.46341
     - none
   * - enable_pulse
     - sf_hot_high_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 9.437, pulse_1u_dip_mv 1201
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
     - dropout_mv 92.05
     - none
   * - dropout
     - fs_cold_rc_low
     - temp=100
     - dropout_mv 142.81
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u
     - phase_margin_deg 57.176, gain_margin_db 22.419, ugf_hz 9.2576e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u
     - phase_margin_deg 65.215, gain_margin_db 21.695, ugf_hz 1.0283e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u
     - phase_margin_deg 78.259, gain_margin_db 18.783, ugf_hz 1.2207e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m
     - phase_margin_deg 88.522, gain_margin_db 13.728, ugf_hz 1.5898e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m
     - phase_margin_deg 93.616, gain_margin_db 10.357, ugf_hz 2.0007e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0
     - phase_margin_deg 42.524, gain_margin_db 21.544, ugf_hz 7.212e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 42.524, gain_margin_db 21.544, ugf_hz 7.212e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 42.014, gain_margin_db 21.808, ugf_hz 7.3441e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 57.176, gain_margin_db 22.419, ugf_hz 9.2576e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 56.624, gain_margin_db 22.442, ugf_hz 9.4732e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 65.215, gain_margin_db 21.695, ugf_hz 1.0283e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 64.758, gain_margin_db 21.625, ugf_hz 1.0553e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 78.259, gain_margin_db 18.783, ugf_hz 1.2207e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 78.242, gain_margin_db 18.622, ugf_hz 1.2564e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 88.522, gain_margin_db 13.728, ugf_hz 1.5898e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 88.896, gain_margin_db 13.468, ugf_hz 1.6338e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 93.616, gain_margin_db 10.357, ugf_hz 2.0007e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 94.168, gain_margin_db 9.9661, ugf_hz 2.0573e+06
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=50u
     - inner_loop_gain 0.03292
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=1m
     - inner_loop_gain 0.066456
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=2m
     - inner_loop_gain 0.012641
     - none
   * - load_step
     - fs_cold_rc_low
     - as in the deck
     - undershoot_mv 57.198, no_load_undershoot_mv 89.406
     - none
   * - psrr
     - fs_cold_rc_low
     - as in the deck
     - psrr_10k_db 67.55, psrr_100k_db 35.028, psrr_peak_db -4.6925, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - fs_cold_rc_low
     - temp=100
     - psrr_10k_db 65.093, psrr_100k_db 34.143, psrr_peak_db -2.7264, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_cold_rc_low
     - as in the deck
     - line_overshoot_mv 23.907, line_undershoot_mv 16.601
     - none
   * - quiescent
     - fs_cold_rc_low
     - as in the deck
     - iq_ua 65.08, ripple_mv 0
     - none
   * - noise
     - fs_cold_rc_low
     - iload=50u
     - noise_uvrms 53.152
     - none
   * - startup
     - fs_cold_rc_low
     - as in the deck
     - supply_settle_us 9.7823, enable_settle_us 11.848, late_enable_settle_us 11.848, event_peak_v 1.2277, dip_peak_v 1.2277, fast_dip_peak_v 1.2095
     - none
   * - short
     - fs_cold_rc_low
     - as in the deck
     - short_ma 8.7232, short_release_peak_v 1.201
     - none
   * - off_state
     - fs_cold_rc_low
     - as in the deck
     - off_vout_mv 4.4177e-06, off_iq_ua 0.0012919, off_ramp_peak_mv 19.234
     - none
   * - enable_threshold
     - fs_cold_rc_low
     - as in the deck
     - en_on_v 0.62782, en_off_v 0.57349
     - none
   * - enable_pulse
     - fs_cold_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 0.237, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - iload=50u
     - error_mv 0.447, pair_vds_mv 638.49
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - iload=2m
     - error_mv -0.04, pair_vds_mv 613.47
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.447, pair_vds_mv 638.49
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.04, pair_vds_mv 613.47
     - none
   * - dropout
     - fs_hot_low_supply_rc_low
     - temp=-40
     - dropout_mv 92.05
     - none
   * - dropout
     - fs_hot_low_supply_rc_low
     - temp=100
     - dropout_mv 142.81
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.902, gain_margin_db 24.315, ugf_hz 7.7686e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u
     - phase_margin_deg 60.072, gain_margin_db 23.63, ugf_hz 8.7766e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u
     - phase_margin_deg 75.127, gain_margin_db 20.694, ugf_hz 1.0556e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m
     - phase_margin_deg 87.089, gain_margin_db 15.769, ugf_hz 1.3006e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.843, gain_margin_db 12.579, ugf_hz 1.5356e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0
     - phase_margin_deg 38.513, gain_margin_db 22.875, ugf_hz 5.9269e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.513, gain_margin_db 22.875, ugf_hz 5.9269e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.562, gain_margin_db 23.507, ugf_hz 5.9781e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.902, gain_margin_db 24.315, ugf_hz 7.7686e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.831, gain_margin_db 24.567, ugf_hz 7.8513e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 60.072, gain_margin_db 23.63, ugf_hz 8.7766e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.97, gain_margin_db 23.687, ugf_hz 8.8888e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 75.127, gain_margin_db 20.694, ugf_hz 1.0556e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 75.138, gain_margin_db 20.552, ugf_hz 1.0742e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.089, gain_margin_db 15.769, ugf_hz 1.3006e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.353, gain_margin_db 15.536, ugf_hz 1.3279e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.843, gain_margin_db 12.579, ugf_hz 1.5356e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 92.236, gain_margin_db 12.286, ugf_hz 1.5701e+06
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.069521
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.20058
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.18835
     - none
   * - load_step
     - fs_hot_low_supply_rc_low
     - as in the deck
     - undershoot_mv 92.623, no_load_undershoot_mv 138.77
     - none
   * - psrr
     - fs_hot_low_supply_rc_low
     - as in the deck
     - psrr_10k_db 65.093, psrr_100k_db 34.143, psrr_peak_db -2.7264, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_hot_low_supply_rc_low
     - temp=100
     - psrr_10k_db 65.093, psrr_100k_db 34.143, psrr_peak_db -2.7264, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_hot_low_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.91, line_undershoot_mv 19.718
     - none
   * - quiescent
     - fs_hot_low_supply_rc_low
     - as in the deck
     - iq_ua 69.435, ripple_mv 0
     - none
   * - noise
     - fs_hot_low_supply_rc_low
     - iload=50u
     - noise_uvrms 78.104
     - none
   * - startup
     - fs_hot_low_supply_rc_low
     - as in the deck
     - supply_settle_us 9.35, enable_settle_us 10.633, late_enable_settle_us 10.633, event_peak_v 1.2017, dip_peak_v 1.2005, fast_dip_peak_v 1.2005
     - none
   * - short
     - fs_hot_low_supply_rc_low
     - as in the deck
     - short_ma 5.777, short_release_peak_v 1.2017
     - none
   * - off_state
     - fs_hot_low_supply_rc_low
     - as in the deck
     - off_vout_mv 0.026351, off_iq_ua 0.25893, off_ramp_peak_mv 66.23
     - none
   * - enable_threshold
     - fs_hot_low_supply_rc_low
     - as in the deck
     - en_on_v 0.55768, en_off_v 0.52099
     - none
   * - enable_pulse
     - fs_hot_low_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.005, pulse_200n_dip_mv 1.763, pulse_1u_dip_mv 1200.4
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - iload=50u
     - error_mv -0.296, pair_vds_mv 996.88
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - iload=2m
     - error_mv -0.161, pair_vds_mv 971.94
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv -0.296, pair_vds_mv 996.88
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.161, pair_vds_mv 971.94
     - none
   * - dropout
     - fs_hot_high_supply_rc_low
     - temp=-40
     - dropout_mv 92.05
     - none
   * - dropout
     - fs_hot_high_supply_rc_low
     - temp=100
     - dropout_mv 142.81
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.831, gain_margin_db 24.567, ugf_hz 7.8513e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.97, gain_margin_db 23.687, ugf_hz 8.8888e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u
     - phase_margin_deg 75.138, gain_margin_db 20.552, ugf_hz 1.0742e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m
     - phase_margin_deg 87.353, gain_margin_db 15.536, ugf_hz 1.3279e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m
     - phase_margin_deg 92.236, gain_margin_db 12.286, ugf_hz 1.5701e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0
     - phase_margin_deg 38.562, gain_margin_db 23.507, ugf_hz 5.9781e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.513, gain_margin_db 22.875, ugf_hz 5.9269e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.562, gain_margin_db 23.507, ugf_hz 5.9781e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.902, gain_margin_db 24.315, ugf_hz 7.7686e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.831, gain_margin_db 24.567, ugf_hz 7.8513e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 60.072, gain_margin_db 23.63, ugf_hz 8.7766e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.97, gain_margin_db 23.687, ugf_hz 8.8888e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 75.127, gain_margin_db 20.694, ugf_hz 1.0556e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 75.138, gain_margin_db 20.552, ugf_hz 1.0742e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.089, gain_margin_db 15.769, ugf_hz 1.3006e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.353, gain_margin_db 15.536, ugf_hz 1.3279e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.843, gain_margin_db 12.579, ugf_hz 1.5356e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 92.236, gain_margin_db 12.286, ugf_hz 1.5701e+06
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.1576
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.33755
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.27285
     - none
   * - load_step
     - fs_hot_high_supply_rc_low
     - as in the deck
     - undershoot_mv 92.398, no_load_undershoot_mv 138.26
     - none
   * - psrr
     - fs_hot_high_supply_rc_low
     - as in the deck
     - psrr_10k_db 64.336, psrr_100k_db 34.423, psrr_peak_db -2.8453, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_hot_high_supply_rc_low
     - temp=100
     - psrr_10k_db 64.336, psrr_100k_db 34.423, psrr_peak_db -2.8453, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_hot_high_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.91, line_undershoot_mv 19.718
     - none
   * - quiescent
     - fs_hot_high_supply_rc_low
     - as in the deck
     - iq_ua 72.405, ripple_mv 0
     - none
   * - noise
     - fs_hot_high_supply_rc_low
     - iload=50u
     - noise_uvrms 78.818
     - none
   * - startup
     - fs_hot_high_supply_rc_low
     - as in the deck
     - supply_settle_us 5.1261, enable_settle_us 7.4124, late_enable_settle_us 7.4124, event_peak_v 1.2499, dip_peak_v 1.2499, fast_dip_peak_v 1.2223
     - none
   * - short
     - fs_hot_high_supply_rc_low
     - as in the deck
     - short_ma 5.6969, short_release_peak_v 1.2026
     - none
   * - off_state
     - fs_hot_high_supply_rc_low
     - as in the deck
     - off_vout_mv 0.03156, off_iq_ua 0.37003, off_ramp_peak_mv 67.752
     - none
   * - enable_threshold
     - fs_hot_high_supply_rc_low
     - as in the deck
     - en_on_v 0.61869, en_off_v 0.58068
     - none
   * - enable_pulse
     - fs_hot_high_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 0.008, pulse_200n_dip_mv 83.428, pulse_1u_dip_mv 1200.4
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
     - dropout_mv 92.546
     - none
   * - dropout
     - fs_cold_rc_high
     - temp=100
     - dropout_mv 150.34
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u
     - phase_margin_deg 62.637, gain_margin_db 25.96, ugf_hz 6.1881e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u
     - phase_margin_deg 71.522, gain_margin_db 23.677, ugf_hz 6.9356e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u
     - phase_margin_deg 84.611, gain_margin_db 18.55, ugf_hz 8.4398e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m
     - phase_margin_deg 95.51, gain_margin_db 11.346, ugf_hz 1.18e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m
     - phase_margin_deg 102.03, gain_margin_db 6.932, ugf_hz 1.5807e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0
     - phase_margin_deg 44.112, gain_margin_db 27.806, ugf_hz 4.5633e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 44.112, gain_margin_db 27.806, ugf_hz 4.5633e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 43.588, gain_margin_db 28.152, ugf_hz 4.6472e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 62.637, gain_margin_db 25.96, ugf_hz 6.1881e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 62.12, gain_margin_db 25.934, ugf_hz 6.3384e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 71.522, gain_margin_db 23.677, ugf_hz 6.9356e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 71.161, gain_margin_db 23.601, ugf_hz 7.1235e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 84.611, gain_margin_db 18.55, ugf_hz 8.4398e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 84.699, gain_margin_db 18.409, ugf_hz 8.6794e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 95.51, gain_margin_db 11.346, ugf_hz 1.18e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 95.982, gain_margin_db 11.078, ugf_hz 1.2112e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 102.03, gain_margin_db 6.932, ugf_hz 1.5807e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 102.72, gain_margin_db 6.4899, ugf_hz 1.6275e+06
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=50u
     - inner_loop_gain 0.033788
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=1m
     - inner_loop_gain 0.039932
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=2m
     - inner_loop_gain -0.044337
     - none
   * - load_step
     - fs_cold_rc_high
     - as in the deck
     - undershoot_mv 66.197, no_load_undershoot_mv 108.4
     - none
   * - psrr
     - fs_cold_rc_high
     - as in the deck
     - psrr_10k_db 65.518, psrr_100k_db 28.972, psrr_peak_db -7.3863, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_cold_rc_high
     - temp=100
     - psrr_10k_db 62.711, psrr_100k_db 28.008, psrr_peak_db -4.613, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - fs_cold_rc_high
     - as in the deck
     - line_overshoot_mv 34.83, line_undershoot_mv 20.565
     - none
   * - quiescent
     - fs_cold_rc_high
     - as in the deck
     - iq_ua 49.18, ripple_mv 0
     - none
   * - noise
     - fs_cold_rc_high
     - iload=50u
     - noise_uvrms 52.765
     - none
   * - startup
     - fs_cold_rc_high
     - as in the deck
     - supply_settle_us 12.936, enable_settle_us 16.543, late_enable_settle_us 16.543, event_peak_v 1.2262, dip_peak_v 1.2262, fast_dip_peak_v 1.2174
     - none
   * - short
     - fs_cold_rc_high
     - as in the deck
     - short_ma 6.6656, short_release_peak_v 1.2008
     - none
   * - off_state
     - fs_cold_rc_high
     - as in the deck
     - off_vout_mv 4.4225e-06, off_iq_ua 0.0015997, off_ramp_peak_mv 20.977
     - none
   * - enable_threshold
     - fs_cold_rc_high
     - as in the deck
     - en_on_v 0.63275, en_off_v 0.57143
     - none
   * - enable_pulse
     - fs_cold_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.004, pulse_200n_dip_mv 0.237, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - iload=50u
     - error_mv 0.402, pair_vds_mv 635.6
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - iload=2m
     - error_mv -0.044, pair_vds_mv 595.72
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.402, pair_vds_mv 635.6
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.044, pair_vds_mv 595.72
     - none
   * - dropout
     - fs_hot_low_supply_rc_high
     - temp=-40
     - dropout_mv 92.546
     - none
   * - dropout
     - fs_hot_low_supply_rc_high
     - temp=100
     - dropout_mv 150.34
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.587, gain_margin_db 28.661, ugf_hz 5.3423e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.887, gain_margin_db 26.271, ugf_hz 6.0902e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.421, gain_margin_db 20.986, ugf_hz 7.42e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.519, gain_margin_db 13.947, ugf_hz 9.6036e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.216, gain_margin_db 9.6419, ugf_hz 1.1888e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0
     - phase_margin_deg 39.614, gain_margin_db 30.104, ugf_hz 3.8562e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.614, gain_margin_db 30.104, ugf_hz 3.8562e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.637, gain_margin_db 30.861, ugf_hz 3.892e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.587, gain_margin_db 28.661, ugf_hz 5.3423e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.484, gain_margin_db 28.738, ugf_hz 5.403e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.887, gain_margin_db 26.271, ugf_hz 6.0902e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.767, gain_margin_db 26.241, ugf_hz 6.1736e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.421, gain_margin_db 20.986, ugf_hz 7.42e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.46, gain_margin_db 20.85, ugf_hz 7.5556e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 93.519, gain_margin_db 13.947, ugf_hz 9.6036e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.839, gain_margin_db 13.732, ugf_hz 9.8015e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 99.216, gain_margin_db 9.6419, ugf_hz 1.1888e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.693, gain_margin_db 9.3257, ugf_hz 1.216e+06
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.0707
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.19031
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.17125
     - none
   * - load_step
     - fs_hot_low_supply_rc_high
     - as in the deck
     - undershoot_mv 106.42, no_load_undershoot_mv 164.93
     - none
   * - psrr
     - fs_hot_low_supply_rc_high
     - as in the deck
     - psrr_10k_db 62.711, psrr_100k_db 28.008, psrr_peak_db -4.613, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - fs_hot_low_supply_rc_high
     - temp=100
     - psrr_10k_db 62.711, psrr_100k_db 28.008, psrr_peak_db -4.613, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - fs_hot_low_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.217, line_undershoot_mv 24.568
     - none
   * - quiescent
     - fs_hot_low_supply_rc_high
     - as in the deck
     - iq_ua 52.569, ripple_mv 0
     - none
   * - noise
     - fs_hot_low_supply_rc_high
     - iload=50u
     - noise_uvrms 74.104
     - none
   * - startup
     - fs_hot_low_supply_rc_high
     - as in the deck
     - supply_settle_us 12.225, enable_settle_us 14.358, late_enable_settle_us 14.358, event_peak_v 1.2016, dip_peak_v 1.2004, fast_dip_peak_v 1.2004
     - none
   * - short
     - fs_hot_low_supply_rc_high
     - as in the deck
     - short_ma 4.2509, short_release_peak_v 1.2016
     - none
   * - off_state
     - fs_hot_low_supply_rc_high
     - as in the deck
     - off_vout_mv 0.026383, off_iq_ua 0.25937, off_ramp_peak_mv 72.337
     - none
   * - enable_threshold
     - fs_hot_low_supply_rc_high
     - as in the deck
     - en_on_v 0.56208, en_off_v 0.52067
     - none
   * - enable_pulse
     - fs_hot_low_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.005, pulse_200n_dip_mv 2.183, pulse_1u_dip_mv 1200.4
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - iload=50u
     - error_mv -0.214, pair_vds_mv 993.83
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - iload=2m
     - error_mv -0.123, pair_vds_mv 953.97
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv -0.214, pair_vds_mv 993.83
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.123, pair_vds_mv 953.97
     - none
   * - dropout
     - fs_hot_high_supply_rc_high
     - temp=-40
     - dropout_mv 92.546
     - none
   * - dropout
     - fs_hot_high_supply_rc_high
     - temp=100
     - dropout_mv 150.34
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.484, gain_margin_db 28.738, ugf_hz 5.403e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.767, gain_margin_db 26.241, ugf_hz 6.1736e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.46, gain_margin_db 20.85, ugf_hz 7.5556e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.839, gain_margin_db 13.732, ugf_hz 9.8015e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.693, gain_margin_db 9.3257, ugf_hz 1.216e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0
     - phase_margin_deg 39.637, gain_margin_db 30.861, ugf_hz 3.892e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.614, gain_margin_db 30.104, ugf_hz 3.8562e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.637, gain_margin_db 30.861, ugf_hz 3.892e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.587, gain_margin_db 28.661, ugf_hz 5.3423e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.484, gain_margin_db 28.738, ugf_hz 5.403e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.887, gain_margin_db 26.271, ugf_hz 6.0902e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.767, gain_margin_db 26.241, ugf_hz 6.1736e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.421, gain_margin_db 20.986, ugf_hz 7.42e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.46, gain_margin_db 20.85, ugf_hz 7.5556e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 93.519, gain_margin_db 13.947, ugf_hz 9.6036e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.839, gain_margin_db 13.732, ugf_hz 9.8015e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 99.216, gain_margin_db 9.6419, ugf_hz 1.1888e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.693, gain_margin_db 9.3257, ugf_hz 1.216e+06
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.16358
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.28841
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.24409
     - none
   * - load_step
     - fs_hot_high_supply_rc_high
     - as in the deck
     - undershoot_mv 106.31, no_load_undershoot_mv 164.4
     - none
   * - psrr
     - fs_hot_high_supply_rc_high
     - as in the deck
     - psrr_10k_db 62.631, psrr_100k_db 28.285, psrr_peak_db -4.8911, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - fs_hot_high_supply_rc_high
     - temp=100
     - psrr_10k_db 62.631, psrr_100k_db 28.285, psrr_peak_db -4.8911, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - fs_hot_high_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.217, line_undershoot_mv 24.567
     - none
   * - quiescent
     - fs_hot_high_supply_rc_high
     - as in the deck
     - iq_ua 55.394, ripple_mv 0
     - none
   * - noise
     - fs_hot_high_supply_rc_high
     - iload=50u
     - noise_uvrms 74.758
     - none
   * - startup
     - fs_hot_high_supply_rc_high
     - as in the deck
     - supply_settle_us 6.8584, enable_settle_us 9.8419, late_enable_settle_us 9.8419, event_peak_v 1.2445, dip_peak_v 1.2445, fast_dip_peak_v 1.2265
     - none
   * - short
     - fs_hot_high_supply_rc_high
     - as in the deck
     - short_ma 4.1305, short_release_peak_v 1.2023
     - none
   * - off_state
     - fs_hot_high_supply_rc_high
     - as in the deck
     - off_vout_mv 0.031593, off_iq_ua 0.37047, off_ramp_peak_mv 72.889
     - none
   * - enable_threshold
     - fs_hot_high_supply_rc_high
     - as in the deck
     - en_on_v 0.62202, en_off_v 0.58044
     - none
   * - enable_pulse
     - fs_hot_high_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 0.01, pulse_200n_dip_mv 48.986, pulse_1u_dip_mv 1200.4
     - none

Commands:

- ``signoff sim bench/crossings.toml regulation --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ss_hot_rc_high --samples 0 -j 2 --out build/crossings/ss_hot_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ss_cold_rc_low --samples 0 -j 2 --out build/crossings/ss_cold_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/dropout``
- ``signoff sim bench/crossings.toml loop --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/startup``
- ``signoff sim bench/crossings.toml short --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/short``
- ``signoff sim bench/crossings.toml off_state --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ff_hot_low_supply --samples 0 -j 2 --out build/crossings/ff_hot_low_supply/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/dropout``
- ``signoff sim bench/crossings.toml loop --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/startup``
- ``signoff sim bench/crossings.toml short --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/short``
- ``signoff sim bench/crossings.toml off_state --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ss_cold_high_supply --samples 0 -j 2 --out build/crossings/ss_cold_high_supply/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/dropout``
- ``signoff sim bench/crossings.toml loop --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/load_step``
- ``signoff sim bench/crossings.toml psrr --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/psrr``
- ``signoff sim bench/crossings.toml line_step --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/quiescent``
- ``signoff sim bench/crossings.toml noise --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/startup``
- ``signoff sim bench/crossings.toml short --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/short``
- ``signoff sim bench/crossings.toml off_state --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner ff_cold_high_supply --samples 0 -j 2 --out build/crossings/ff_cold_high_supply/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_cold_rc_high --samples 0 -j 2 --out build/crossings/sf_cold_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_low_supply_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner sf_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/sf_hot_high_supply_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_cold_rc_low --samples 0 -j 2 --out build/crossings/fs_cold_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_low_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_high_supply_rc_low --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_low/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_cold_rc_high --samples 0 -j 2 --out build/crossings/fs_cold_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_low_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_low_supply_rc_high/enable_pulse``
- ``signoff sim bench/crossings.toml regulation --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/regulation --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/dropout``
- ``signoff sim bench/crossings.toml loop --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/loop``
- ``signoff sim bench/crossings.toml inner_loop --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/inner_loop --at iload=50u,1m,2m``
- ``signoff sim bench/crossings.toml load_step --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/load_step``
- ``signoff sim bench/crossings.toml psrr --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/psrr``
- ``signoff sim bench/crossings.toml line_step --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/line_step``
- ``signoff sim bench/crossings.toml quiescent --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/quiescent``
- ``signoff sim bench/crossings.toml noise --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/noise --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/startup``
- ``signoff sim bench/crossings.toml short --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/short``
- ``signoff sim bench/crossings.toml off_state --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/off_state``
- ``signoff sim bench/crossings.toml enable_threshold --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/enable_threshold``
- ``signoff sim bench/crossings.toml enable_pulse --corner fs_hot_high_supply_rc_high --samples 0 -j 2 --out build/crossings/fs_hot_high_supply_rc_high/enable_pulse``
