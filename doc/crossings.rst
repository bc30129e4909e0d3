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
     - 166.127 mV
     - sf_cold_rc_high temp=-40
     - no
   * - enable_level
     - met
     - 0 mV
     - ss_hot_rc_high en_level=1.62 iload=50u
     - no
   * - event_peak
     - missed
     - 1.30362 V
     - ss_cold_high_supply
     - no
   * - gain_margin
     - met
     - 7.20845 dB
     - fs_cold_rc_high iload=2m vdd=1.98
     - no
   * - inner_loop
     - met
     - -0.408306
     - sf_cold_rc_high iload=2m
     - no
   * - no_load_margin
     - met
     - 38.0167 deg
     - sf_hot_high_supply_rc_low iload=0
     - no
   * - no_load_ripple
     - met
     - 0 mV
     - ss_hot_rc_high
     - no
   * - noise
     - met
     - 78.6908 uV
     - fs_hot_high_supply_rc_low iload=50u
     - no
   * - off_state_ramp
     - met
     - 95.5659 mV
     - fs_hot_high_supply_rc_high
     - no
   * - off_state_vout
     - met
     - 0.0345502 mV
     - fs_hot_high_supply_rc_high
     - no
   * - pair_headroom
     - met
     - 253.015 mV
     - sf_cold_rc_high iload=2m
     - no
   * - phase_margin
     - met
     - 51.3798 deg
     - sf_hot_high_supply_rc_low iload=50u
     - no
   * - psrr_100k
     - met
     - 27.7504 dB
     - fs_hot_low_supply_rc_high
     - no
   * - psrr_10k
     - met
     - 61.2426 dB
     - sf_hot_low_supply_rc_high
     - no
   * - psrr_10k_hot
     - met
     - 61.2426 dB
     - sf_cold_rc_high temp=100
     - no
   * - psrr_10k_margin
     - met
     - 61.2426 dB
     - sf_hot_low_supply_rc_high
     - no
   * - quiescent
     - met
     - 72.1041 uA
     - fs_hot_high_supply_rc_low
     - no
   * - regulation
     - met
     - 0.58 mV
     - ff_hot_low_supply iload=50u
     - no
   * - regulation_typical
     - met
     - 0.58 mV
     - ff_hot_low_supply iload=50u
     - no
   * - release_dip
     - met
     - 24.155 mV
     - sf_hot_low_supply_rc_high
     - no
   * - short_current
     - met
     - 4.24438 mA
     - sf_hot_low_supply_rc_high
     - no
   * - short_release
     - met
     - 1.20288 V
     - fs_hot_high_supply_rc_low
     - no
   * - short_ripple
     - met
     - 0.0278572 mA
     - ss_cold_high_supply
     - no
   * - startup_enable
     - met
     - 17.8618 us
     - sf_cold_rc_high
     - no
   * - startup_late_enable
     - met
     - 17.8618 us
     - sf_cold_rc_high
     - no
   * - startup_supply
     - met
     - 14.1271 us
     - sf_cold_rc_high
     - no
   * - undershoot
     - met
     - 106.517 mV
     - fs_hot_high_supply_rc_high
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
     - error_mv 0.424, pair_vds_mv 574.3
     - none
   * - regulation
     - ss_hot_rc_high
     - iload=2m
     - error_mv -0.06, pair_vds_mv 535.85
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.424, pair_vds_mv 574.3
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.06, pair_vds_mv 535.85
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=-40
     - dropout_mv 116.38
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=100
     - dropout_mv 117.05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u
     - phase_margin_deg 56.514, gain_margin_db 28.774, ugf_hz 5.3468e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u
     - phase_margin_deg 65.654, gain_margin_db 26.523, ugf_hz 6.0691e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u
     - phase_margin_deg 80.872, gain_margin_db 21.596, ugf_hz 7.3358e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m
     - phase_margin_deg 92.641, gain_margin_db 14.782, ugf_hz 9.3884e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m
     - phase_margin_deg 98.226, gain_margin_db 10.369, ugf_hz 1.1569e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0
     - phase_margin_deg 39.683, gain_margin_db 30.101, ugf_hz 3.8938e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.683, gain_margin_db 30.101, ugf_hz 3.8938e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.524, gain_margin_db 30.572, ugf_hz 3.9545e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.514, gain_margin_db 28.774, ugf_hz 5.3468e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.23, gain_margin_db 28.783, ugf_hz 5.4368e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.654, gain_margin_db 26.523, ugf_hz 6.0691e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.371, gain_margin_db 26.455, ugf_hz 6.182e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 80.872, gain_margin_db 21.596, ugf_hz 7.3358e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 80.834, gain_margin_db 21.417, ugf_hz 7.4956e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.641, gain_margin_db 14.782, ugf_hz 9.3884e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 92.984, gain_margin_db 14.535, ugf_hz 9.604e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.226, gain_margin_db 10.369, ugf_hz 1.1569e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 98.746, gain_margin_db 10.038, ugf_hz 1.1861e+06
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=50u
     - inner_loop_gain 0.050498
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=1m
     - inner_loop_gain 0.17221
     - none
   * - inner_loop
     - ss_hot_rc_high
     - iload=2m
     - inner_loop_gain 0.1637
     - none
   * - load_step
     - ss_hot_rc_high
     - as in the deck
     - undershoot_mv 105.44, no_load_undershoot_mv 162.4
     - none
   * - psrr
     - ss_hot_rc_high
     - as in the deck
     - psrr_10k_db 61.733, psrr_100k_db 27.867, psrr_peak_db -4.2232, psrr_peak_hz 1e+07
     - none
   * - psrr
     - ss_hot_rc_high
     - temp=100
     - psrr_10k_db 61.733, psrr_100k_db 27.867, psrr_peak_db -4.2232, psrr_peak_hz 1e+07
     - none
   * - line_step
     - ss_hot_rc_high
     - as in the deck
     - line_overshoot_mv 42.948, line_undershoot_mv 25.11
     - none
   * - quiescent
     - ss_hot_rc_high
     - as in the deck
     - iq_ua 51.997, ripple_mv 0
     - none
   * - noise
     - ss_hot_rc_high
     - iload=50u
     - noise_uvrms 74.011
     - none
   * - startup
     - ss_hot_rc_high
     - as in the deck
     - supply_settle_us 12.941, enable_settle_us 15.165, late_enable_settle_us 15.165, event_peak_v 1.2013, dip_peak_v 1.2007, fast_dip_peak_v 1.2068
     - none
   * - short
     - ss_hot_rc_high
     - as in the deck
     - short_ma 4.5583, short_ripple_ma 0.0088282, short_release_peak_v 1.2012
     - none
   * - off_state
     - ss_hot_rc_high
     - as in the deck
     - off_vout_mv 0.0014348, off_iq_ua 0.017469, off_ramp_peak_mv 85.262
     - none
   * - enable_threshold
     - ss_hot_rc_high
     - as in the deck
     - en_on_v 0.52855, en_off_v 0.48465
     - none
   * - enable_pulse
     - ss_hot_rc_high
     - as in the deck
     - pulse_50n_dip_mv 3.818, pulse_200n_dip_mv 2.737, pulse_1u_dip_mv 1196
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=50u
     - error_mv 0.273, pair_vds_mv 360.29
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=2m
     - error_mv -0.033, pair_vds_mv 334.16
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.273, pair_vds_mv 360.29
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.033, pair_vds_mv 334.16
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=-40
     - dropout_mv 113.3
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=100
     - dropout_mv 115.46
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u
     - phase_margin_deg 56.629, gain_margin_db 22.704, ugf_hz 9.135e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u
     - phase_margin_deg 64.588, gain_margin_db 22.188, ugf_hz 1.0122e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u
     - phase_margin_deg 77.463, gain_margin_db 19.657, ugf_hz 1.1907e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m
     - phase_margin_deg 87.52, gain_margin_db 14.712, ugf_hz 1.5274e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m
     - phase_margin_deg 92.519, gain_margin_db 11.231, ugf_hz 1.9123e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0
     - phase_margin_deg 42.114, gain_margin_db 21.533, ugf_hz 7.1344e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 42.114, gain_margin_db 21.533, ugf_hz 7.1344e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 41.632, gain_margin_db 21.831, ugf_hz 7.2701e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 56.629, gain_margin_db 22.704, ugf_hz 9.135e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 56.099, gain_margin_db 22.725, ugf_hz 9.3571e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 64.588, gain_margin_db 22.188, ugf_hz 1.0122e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 64.157, gain_margin_db 22.084, ugf_hz 1.0404e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 77.463, gain_margin_db 19.657, ugf_hz 1.1907e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 77.495, gain_margin_db 19.418, ugf_hz 1.2291e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.52, gain_margin_db 14.712, ugf_hz 1.5274e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.98, gain_margin_db 14.38, ugf_hz 1.5755e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 92.519, gain_margin_db 11.231, ugf_hz 1.9123e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 93.178, gain_margin_db 10.757, ugf_hz 1.973e+06
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=50u
     - inner_loop_gain 0.033267
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=1m
     - inner_loop_gain 0.087944
     - none
   * - inner_loop
     - ss_cold_rc_low
     - iload=2m
     - inner_loop_gain 0.0039027
     - none
   * - load_step
     - ss_cold_rc_low
     - as in the deck
     - undershoot_mv 57.742, no_load_undershoot_mv 89.226
     - none
   * - psrr
     - ss_cold_rc_low
     - as in the deck
     - psrr_10k_db 66.988, psrr_100k_db 34.82, psrr_peak_db -4.4284, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - ss_cold_rc_low
     - temp=100
     - psrr_10k_db 63.874, psrr_100k_db 33.953, psrr_peak_db -2.5478, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ss_cold_rc_low
     - as in the deck
     - line_overshoot_mv 24.579, line_undershoot_mv 17.161
     - none
   * - quiescent
     - ss_cold_rc_low
     - as in the deck
     - iq_ua 64.505, ripple_mv 0
     - none
   * - noise
     - ss_cold_rc_low
     - iload=50u
     - noise_uvrms 53.458
     - none
   * - startup
     - ss_cold_rc_low
     - as in the deck
     - supply_settle_us 9.4092, enable_settle_us 12.051, late_enable_settle_us 12.051, event_peak_v 1.2361, dip_peak_v 1.2361, fast_dip_peak_v 1.2367
     - none
   * - short
     - ss_cold_rc_low
     - as in the deck
     - short_ma 8.3629, short_ripple_ma 0.0036935, short_release_peak_v 1.2006
     - none
   * - off_state
     - ss_cold_rc_low
     - as in the deck
     - off_vout_mv 3.9627e-05, off_iq_ua 0.0016885, off_ramp_peak_mv 45.564
     - none
   * - enable_threshold
     - ss_cold_rc_low
     - as in the deck
     - en_on_v 0.6093, en_off_v 0.6022
     - none
   * - enable_pulse
     - ss_cold_rc_low
     - as in the deck
     - pulse_50n_dip_mv 3.442, pulse_200n_dip_mv 3.338, pulse_1u_dip_mv 1200.6
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=50u
     - error_mv 0.58, pair_vds_mv 570.17
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=2m
     - error_mv -0.092, pair_vds_mv 544.85
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=50u
     - error_mv 0.58, pair_vds_mv 570.17
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=2m
     - error_mv -0.092, pair_vds_mv 544.85
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=-40
     - dropout_mv 113.09
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=100
     - dropout_mv 122.36
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u
     - phase_margin_deg 52.225, gain_margin_db 24.781, ugf_hz 7.6067e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u
     - phase_margin_deg 60.513, gain_margin_db 24.098, ugf_hz 8.5919e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u
     - phase_margin_deg 75.631, gain_margin_db 21.123, ugf_hz 1.0304e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m
     - phase_margin_deg 87.479, gain_margin_db 16.204, ugf_hz 1.2638e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m
     - phase_margin_deg 92.212, gain_margin_db 13.029, ugf_hz 1.4919e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0
     - phase_margin_deg 38.513, gain_margin_db 23.111, ugf_hz 5.7834e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 38.513, gain_margin_db 23.111, ugf_hz 5.7834e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 38.274, gain_margin_db 23.444, ugf_hz 5.8576e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 52.225, gain_margin_db 24.781, ugf_hz 7.6067e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 51.867, gain_margin_db 24.892, ugf_hz 7.7235e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 60.513, gain_margin_db 24.098, ugf_hz 8.5919e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 60.157, gain_margin_db 24.083, ugf_hz 8.7427e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 75.631, gain_margin_db 21.123, ugf_hz 1.0304e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 75.496, gain_margin_db 20.966, ugf_hz 1.0525e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 87.479, gain_margin_db 16.204, ugf_hz 1.2638e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 87.725, gain_margin_db 15.943, ugf_hz 1.2928e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 92.212, gain_margin_db 13.029, ugf_hz 1.4919e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 92.626, gain_margin_db 12.698, ugf_hz 1.5277e+06
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=50u
     - inner_loop_gain 0.040596
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=1m
     - inner_loop_gain 0.16312
     - none
   * - inner_loop
     - ff_hot_low_supply
     - iload=2m
     - inner_loop_gain 0.17517
     - none
   * - load_step
     - ff_hot_low_supply
     - as in the deck
     - undershoot_mv 90.703, no_load_undershoot_mv 138.79
     - none
   * - psrr
     - ff_hot_low_supply
     - as in the deck
     - psrr_10k_db 63.833, psrr_100k_db 34.305, psrr_peak_db -2.5494, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - ff_hot_low_supply
     - temp=100
     - psrr_10k_db 63.833, psrr_100k_db 34.305, psrr_peak_db -2.5494, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ff_hot_low_supply
     - as in the deck
     - line_overshoot_mv 28.506, line_undershoot_mv 19.817
     - none
   * - quiescent
     - ff_hot_low_supply
     - as in the deck
     - iq_ua 69.118, ripple_mv 0
     - none
   * - noise
     - ff_hot_low_supply
     - iload=50u
     - noise_uvrms 77.458
     - none
   * - startup
     - ff_hot_low_supply
     - as in the deck
     - supply_settle_us 8.3125, enable_settle_us 9.6026, late_enable_settle_us 9.6026, event_peak_v 1.2048, dip_peak_v 1.2048, fast_dip_peak_v 1.2006
     - none
   * - short
     - ff_hot_low_supply
     - as in the deck
     - short_ma 6.2583, short_ripple_ma 0.00063913, short_release_peak_v 1.2018
     - none
   * - off_state
     - ff_hot_low_supply
     - as in the deck
     - off_vout_mv 0.03213, off_iq_ua 0.33816, off_ramp_peak_mv 74.147
     - none
   * - enable_threshold
     - ff_hot_low_supply
     - as in the deck
     - en_on_v 0.47641, en_off_v 0.43671
     - none
   * - enable_pulse
     - ff_hot_low_supply
     - as in the deck
     - pulse_50n_dip_mv 3.05, pulse_200n_dip_mv 2.69, pulse_1u_dip_mv 1200.2
     - none
   * - regulation
     - ss_cold_high_supply
     - iload=50u
     - error_mv 0.034, pair_vds_mv 718.41
     - none
   * - regulation
     - ss_cold_high_supply
     - iload=2m
     - error_mv -0.138, pair_vds_mv 679.24
     - none
   * - regulation
     - ss_cold_high_supply
     - en_level=1.62 iload=50u
     - error_mv 0.034, pair_vds_mv 718.41
     - none
   * - regulation
     - ss_cold_high_supply
     - en_level=1.62 iload=2m
     - error_mv -0.138, pair_vds_mv 679.24
     - none
   * - dropout
     - ss_cold_high_supply
     - temp=-40
     - dropout_mv 116.38
     - none
   * - dropout
     - ss_cold_high_supply
     - temp=100
     - dropout_mv 117.05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u
     - phase_margin_deg 61.557, gain_margin_db 26.31, ugf_hz 6.281e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u
     - phase_margin_deg 70.527, gain_margin_db 24.143, ugf_hz 7.041e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u
     - phase_margin_deg 83.911, gain_margin_db 19.271, ugf_hz 8.4978e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m
     - phase_margin_deg 94.919, gain_margin_db 12.018, ugf_hz 1.1672e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m
     - phase_margin_deg 101.55, gain_margin_db 7.2284, ugf_hz 1.558e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0
     - phase_margin_deg 43.188, gain_margin_db 28.19, ugf_hz 4.6166e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 43.68, gain_margin_db 27.784, ugf_hz 4.5309e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 43.188, gain_margin_db 28.19, ugf_hz 4.6166e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 62.048, gain_margin_db 26.351, ugf_hz 6.1255e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 61.557, gain_margin_db 26.31, ugf_hz 6.281e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 70.851, gain_margin_db 24.265, ugf_hz 6.8449e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 70.527, gain_margin_db 24.143, ugf_hz 7.041e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 83.763, gain_margin_db 19.496, ugf_hz 8.2402e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 83.911, gain_margin_db 19.271, ugf_hz 8.4978e+05
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 94.356, gain_margin_db 12.348, ugf_hz 1.1328e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 94.919, gain_margin_db 12.018, ugf_hz 1.1672e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 100.73, gain_margin_db 7.8215, ugf_hz 1.5096e+06
     - none
   * - loop
     - ss_cold_high_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 101.55, gain_margin_db 7.2284, ugf_hz 1.558e+06
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=50u
     - inner_loop_gain 0.075775
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=1m
     - inner_loop_gain 0.233
     - none
   * - inner_loop
     - ss_cold_high_supply
     - iload=2m
     - inner_loop_gain 0.19371
     - none
   * - load_step
     - ss_cold_high_supply
     - as in the deck
     - undershoot_mv 67.747, no_load_undershoot_mv 106.02
     - none
   * - psrr
     - ss_cold_high_supply
     - as in the deck
     - psrr_10k_db 63.647, psrr_100k_db 29.146, psrr_peak_db -7.3062, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - ss_cold_high_supply
     - temp=100
     - psrr_10k_db 62.162, psrr_100k_db 28.162, psrr_peak_db -4.428, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - ss_cold_high_supply
     - as in the deck
     - line_overshoot_mv 35.757, line_undershoot_mv 21.108
     - none
   * - quiescent
     - ss_cold_high_supply
     - as in the deck
     - iq_ua 51.692, ripple_mv 0
     - none
   * - noise
     - ss_cold_high_supply
     - iload=50u
     - noise_uvrms 53.05
     - none
   * - startup
     - ss_cold_high_supply
     - as in the deck
     - supply_settle_us 6.0731, enable_settle_us 10.849, late_enable_settle_us 10.849, event_peak_v 1.3036, dip_peak_v 1.3036, fast_dip_peak_v 1.2897
     - event_peak
   * - short
     - ss_cold_high_supply
     - as in the deck
     - short_ma 6.4819, short_ripple_ma 0.027857, short_release_peak_v 1.2013
     - none
   * - off_state
     - ss_cold_high_supply
     - as in the deck
     - off_vout_mv 6.0251e-05, off_iq_ua 0.0024737, off_ramp_peak_mv 47.31
     - none
   * - enable_threshold
     - ss_cold_high_supply
     - as in the deck
     - en_on_v 0.67723, en_off_v 0.64206
     - none
   * - enable_pulse
     - ss_cold_high_supply
     - as in the deck
     - pulse_50n_dip_mv 5.957, pulse_200n_dip_mv 3.264, pulse_1u_dip_mv 1201
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=50u
     - error_mv 0.241, pair_vds_mv 711.58
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=2m
     - error_mv 0.032, pair_vds_mv 684.83
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=50u
     - error_mv 0.241, pair_vds_mv 711.58
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=2m
     - error_mv 0.032, pair_vds_mv 684.83
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=-40
     - dropout_mv 113.09
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=100
     - dropout_mv 122.36
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u
     - phase_margin_deg 57.447, gain_margin_db 22.853, ugf_hz 9.2686e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u
     - phase_margin_deg 65.601, gain_margin_db 22.029, ugf_hz 1.0289e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u
     - phase_margin_deg 78.837, gain_margin_db 19.064, ugf_hz 1.2142e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m
     - phase_margin_deg 89.12, gain_margin_db 14.098, ugf_hz 1.5589e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m
     - phase_margin_deg 94.207, gain_margin_db 10.742, ugf_hz 1.9508e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0
     - phase_margin_deg 42.553, gain_margin_db 22.189, ugf_hz 7.2025e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0 vdd=1.62
     - phase_margin_deg 43.033, gain_margin_db 21.887, ugf_hz 7.067e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0 vdd=1.98
     - phase_margin_deg 42.553, gain_margin_db 22.189, ugf_hz 7.2025e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u vdd=1.62
     - phase_margin_deg 57.947, gain_margin_db 22.819, ugf_hz 9.0471e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u vdd=1.98
     - phase_margin_deg 57.447, gain_margin_db 22.853, ugf_hz 9.2686e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u vdd=1.62
     - phase_margin_deg 65.993, gain_margin_db 22.101, ugf_hz 1.0013e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u vdd=1.98
     - phase_margin_deg 65.601, gain_margin_db 22.029, ugf_hz 1.0289e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u vdd=1.62
     - phase_margin_deg 78.782, gain_margin_db 19.243, ugf_hz 1.178e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u vdd=1.98
     - phase_margin_deg 78.837, gain_margin_db 19.064, ugf_hz 1.2142e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m vdd=1.62
     - phase_margin_deg 88.643, gain_margin_db 14.399, ugf_hz 1.5148e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m vdd=1.98
     - phase_margin_deg 89.12, gain_margin_db 14.098, ugf_hz 1.5589e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m vdd=1.62
     - phase_margin_deg 93.527, gain_margin_db 11.217, ugf_hz 1.8947e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m vdd=1.98
     - phase_margin_deg 94.207, gain_margin_db 10.742, ugf_hz 1.9508e+06
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=50u
     - inner_loop_gain 0.058397
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=1m
     - inner_loop_gain 0.18425
     - none
   * - inner_loop
     - ff_cold_high_supply
     - iload=2m
     - inner_loop_gain 0.16236
     - none
   * - load_step
     - ff_cold_high_supply
     - as in the deck
     - undershoot_mv 56.308, no_load_undershoot_mv 85.621
     - none
   * - psrr
     - ff_cold_high_supply
     - as in the deck
     - psrr_10k_db 66.452, psrr_100k_db 35.673, psrr_peak_db -4.4577, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - ff_cold_high_supply
     - temp=100
     - psrr_10k_db 65.049, psrr_100k_db 34.671, psrr_peak_db -2.6675, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - ff_cold_high_supply
     - as in the deck
     - line_overshoot_mv 24.921, line_undershoot_mv 16.815
     - none
   * - quiescent
     - ff_cold_high_supply
     - as in the deck
     - iq_ua 68.379, ripple_mv 0
     - none
   * - noise
     - ff_cold_high_supply
     - iload=50u
     - noise_uvrms 52.836
     - none
   * - startup
     - ff_cold_high_supply
     - as in the deck
     - supply_settle_us 4.2315, enable_settle_us 7.0542, late_enable_settle_us 7.0542, event_peak_v 1.297, dip_peak_v 1.297, fast_dip_peak_v 1.2939
     - none
   * - short
     - ff_cold_high_supply
     - as in the deck
     - short_ma 9.382, short_ripple_ma 0.00043849, short_release_peak_v 1.2022
     - none
   * - off_state
     - ff_cold_high_supply
     - as in the deck
     - off_vout_mv 8.675e-05, off_iq_ua 0.0032366, off_ramp_peak_mv 40.914
     - none
   * - enable_threshold
     - ff_cold_high_supply
     - as in the deck
     - en_on_v 0.61157, en_off_v 0.58175
     - none
   * - enable_pulse
     - ff_cold_high_supply
     - as in the deck
     - pulse_50n_dip_mv 3.996, pulse_200n_dip_mv 4.967, pulse_1u_dip_mv 1201.5
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - iload=50u
     - error_mv 0.488, pair_vds_mv 508.77
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - iload=2m
     - error_mv -0.067, pair_vds_mv 483.49
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.488, pair_vds_mv 508.77
     - none
   * - regulation
     - sf_hot_low_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.067, pair_vds_mv 483.49
     - none
   * - dropout
     - sf_hot_low_supply_rc_low
     - temp=-40
     - dropout_mv 140
     - none
   * - dropout
     - sf_hot_low_supply_rc_low
     - temp=100
     - dropout_mv 114.92
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.729, gain_margin_db 24.644, ugf_hz 7.724e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.875, gain_margin_db 24.086, ugf_hz 8.7114e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u
     - phase_margin_deg 74.8, gain_margin_db 21.477, ugf_hz 1.043e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m
     - phase_margin_deg 86.591, gain_margin_db 16.755, ugf_hz 1.2745e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.363, gain_margin_db 13.376, ugf_hz 1.5025e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0
     - phase_margin_deg 38.248, gain_margin_db 22.942, ugf_hz 5.9004e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.248, gain_margin_db 22.942, ugf_hz 5.9004e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.017, gain_margin_db 23.277, ugf_hz 5.9908e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.729, gain_margin_db 24.644, ugf_hz 7.724e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.38, gain_margin_db 24.751, ugf_hz 7.8568e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 59.875, gain_margin_db 24.086, ugf_hz 8.7114e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.526, gain_margin_db 24.053, ugf_hz 8.8781e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 74.8, gain_margin_db 21.477, ugf_hz 1.043e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 74.694, gain_margin_db 21.25, ugf_hz 1.0672e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 86.591, gain_margin_db 16.755, ugf_hz 1.2745e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 86.911, gain_margin_db 16.432, ugf_hz 1.3074e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.363, gain_margin_db 13.376, ugf_hz 1.5025e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 91.873, gain_margin_db 12.989, ugf_hz 1.5443e+06
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.042722
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.16713
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.17491
     - none
   * - load_step
     - sf_hot_low_supply_rc_low
     - as in the deck
     - undershoot_mv 92.723, no_load_undershoot_mv 138.33
     - none
   * - psrr
     - sf_hot_low_supply_rc_low
     - as in the deck
     - psrr_10k_db 62.743, psrr_100k_db 34.479, psrr_peak_db -2.6477, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_hot_low_supply_rc_low
     - temp=100
     - psrr_10k_db 62.743, psrr_100k_db 34.479, psrr_peak_db -2.6477, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - sf_hot_low_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.891, line_undershoot_mv 19.657
     - none
   * - quiescent
     - sf_hot_low_supply_rc_low
     - as in the deck
     - iq_ua 68.709, ripple_mv 0
     - none
   * - noise
     - sf_hot_low_supply_rc_low
     - iload=50u
     - noise_uvrms 77.835
     - none
   * - startup
     - sf_hot_low_supply_rc_low
     - as in the deck
     - supply_settle_us 10.243, enable_settle_us 11.583, late_enable_settle_us 11.583, event_peak_v 1.2039, dip_peak_v 1.2039, fast_dip_peak_v 1.2067
     - none
   * - short
     - sf_hot_low_supply_rc_low
     - as in the deck
     - short_ma 5.7145, short_ripple_ma 0.00016656, short_release_peak_v 1.2012
     - none
   * - off_state
     - sf_hot_low_supply_rc_low
     - as in the deck
     - off_vout_mv 0.0010842, off_iq_ua 0.016947, off_ramp_peak_mv 66.434
     - none
   * - enable_threshold
     - sf_hot_low_supply_rc_low
     - as in the deck
     - en_on_v 0.44263, en_off_v 0.4047
     - none
   * - enable_pulse
     - sf_hot_low_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 3.011, pulse_200n_dip_mv 2.701, pulse_1u_dip_mv 1200.7
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - iload=50u
     - error_mv 0.278, pair_vds_mv 867.21
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - iload=2m
     - error_mv -0.185, pair_vds_mv 841.87
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.278, pair_vds_mv 867.21
     - none
   * - regulation
     - sf_hot_high_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.185, pair_vds_mv 841.87
     - none
   * - dropout
     - sf_hot_high_supply_rc_low
     - temp=-40
     - dropout_mv 140
     - none
   * - dropout
     - sf_hot_high_supply_rc_low
     - temp=100
     - dropout_mv 114.92
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.38, gain_margin_db 24.751, ugf_hz 7.8568e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u
     - phase_margin_deg 59.526, gain_margin_db 24.053, ugf_hz 8.8781e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u
     - phase_margin_deg 74.694, gain_margin_db 21.25, ugf_hz 1.0672e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m
     - phase_margin_deg 86.911, gain_margin_db 16.432, ugf_hz 1.3074e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.873, gain_margin_db 12.989, ugf_hz 1.5443e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0
     - phase_margin_deg 38.017, gain_margin_db 23.277, ugf_hz 5.9908e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.248, gain_margin_db 22.942, ugf_hz 5.9004e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.017, gain_margin_db 23.277, ugf_hz 5.9908e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 51.729, gain_margin_db 24.644, ugf_hz 7.724e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.38, gain_margin_db 24.751, ugf_hz 7.8568e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 59.875, gain_margin_db 24.086, ugf_hz 8.7114e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 59.526, gain_margin_db 24.053, ugf_hz 8.8781e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 74.8, gain_margin_db 21.477, ugf_hz 1.043e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 74.694, gain_margin_db 21.25, ugf_hz 1.0672e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 86.591, gain_margin_db 16.755, ugf_hz 1.2745e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 86.911, gain_margin_db 16.432, ugf_hz 1.3074e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.363, gain_margin_db 13.376, ugf_hz 1.5025e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 91.873, gain_margin_db 12.989, ugf_hz 1.5443e+06
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.05041
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.21077
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.24197
     - none
   * - load_step
     - sf_hot_high_supply_rc_low
     - as in the deck
     - undershoot_mv 92.113, no_load_undershoot_mv 137.57
     - none
   * - psrr
     - sf_hot_high_supply_rc_low
     - as in the deck
     - psrr_10k_db 64.911, psrr_100k_db 34.882, psrr_peak_db -2.7409, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_hot_high_supply_rc_low
     - temp=100
     - psrr_10k_db 64.911, psrr_100k_db 34.882, psrr_peak_db -2.7409, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - sf_hot_high_supply_rc_low
     - as in the deck
     - line_overshoot_mv 27.891, line_undershoot_mv 19.657
     - none
   * - quiescent
     - sf_hot_high_supply_rc_low
     - as in the deck
     - iq_ua 71.375, ripple_mv 0
     - none
   * - noise
     - sf_hot_high_supply_rc_low
     - iload=50u
     - noise_uvrms 77.814
     - none
   * - startup
     - sf_hot_high_supply_rc_low
     - as in the deck
     - supply_settle_us 5.7085, enable_settle_us 7.6667, late_enable_settle_us 7.6667, event_peak_v 1.2654, dip_peak_v 1.2654, fast_dip_peak_v 1.2384
     - none
   * - short
     - sf_hot_high_supply_rc_low
     - as in the deck
     - short_ma 5.8666, short_ripple_ma 0.0020524, short_release_peak_v 1.2027
     - none
   * - off_state
     - sf_hot_high_supply_rc_low
     - as in the deck
     - off_vout_mv 0.0013775, off_iq_ua 0.023729, off_ramp_peak_mv 65.558
     - none
   * - enable_threshold
     - sf_hot_high_supply_rc_low
     - as in the deck
     - en_on_v 0.49964, en_off_v 0.46265
     - none
   * - enable_pulse
     - sf_hot_high_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 3.803, pulse_200n_dip_mv 3.334, pulse_1u_dip_mv 1200.9
     - none
   * - regulation
     - sf_cold_rc_high
     - iload=50u
     - error_mv 0.276, pair_vds_mv 292.59
     - none
   * - regulation
     - sf_cold_rc_high
     - iload=2m
     - error_mv -0.071, pair_vds_mv 253.01
     - none
   * - regulation
     - sf_cold_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.276, pair_vds_mv 292.59
     - none
   * - regulation
     - sf_cold_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.071, pair_vds_mv 253.01
     - none
   * - dropout
     - sf_cold_rc_high
     - temp=-40
     - dropout_mv 166.13
     - none
   * - dropout
     - sf_cold_rc_high
     - temp=100
     - dropout_mv 120.41
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u
     - phase_margin_deg 62.281, gain_margin_db 26.406, ugf_hz 6.1149e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u
     - phase_margin_deg 71.085, gain_margin_db 24.364, ugf_hz 6.831e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u
     - phase_margin_deg 83.93, gain_margin_db 19.648, ugf_hz 8.2192e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m
     - phase_margin_deg 94.438, gain_margin_db 12.531, ugf_hz 1.1286e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m
     - phase_margin_deg 100.64, gain_margin_db 8.5118, ugf_hz 1.5018e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0
     - phase_margin_deg 43.727, gain_margin_db 27.74, ugf_hz 4.5145e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 43.727, gain_margin_db 27.74, ugf_hz 4.5145e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 43.271, gain_margin_db 28.274, ugf_hz 4.6043e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 62.281, gain_margin_db 26.406, ugf_hz 6.1149e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 61.873, gain_margin_db 26.396, ugf_hz 6.28e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 71.085, gain_margin_db 24.364, ugf_hz 6.831e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 70.871, gain_margin_db 24.241, ugf_hz 7.0393e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 83.93, gain_margin_db 19.648, ugf_hz 8.2192e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 84.227, gain_margin_db 19.381, ugf_hz 8.4959e+05
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 94.438, gain_margin_db 12.531, ugf_hz 1.1286e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 95.235, gain_margin_db 12.107, ugf_hz 1.1672e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 100.64, gain_margin_db 8.5118, ugf_hz 1.5018e+06
     - none
   * - loop
     - sf_cold_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 101.91, gain_margin_db 7.4203, ugf_hz 1.5594e+06
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=50u
     - inner_loop_gain 0.035419
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=1m
     - inner_loop_gain 0.027444
     - none
   * - inner_loop
     - sf_cold_rc_high
     - iload=2m
     - inner_loop_gain -0.40831
     - none
   * - load_step
     - sf_cold_rc_high
     - as in the deck
     - undershoot_mv 67.156, no_load_undershoot_mv 106.86
     - none
   * - psrr
     - sf_cold_rc_high
     - as in the deck
     - psrr_10k_db 71.001, psrr_100k_db 29.498, psrr_peak_db -6.5636, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - sf_cold_rc_high
     - temp=100
     - psrr_10k_db 61.243, psrr_100k_db 28.417, psrr_peak_db -4.3839, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_cold_rc_high
     - as in the deck
     - line_overshoot_mv 35.568, line_undershoot_mv 20.545
     - none
   * - quiescent
     - sf_cold_rc_high
     - as in the deck
     - iq_ua 48.362, ripple_mv 0
     - none
   * - noise
     - sf_cold_rc_high
     - iload=50u
     - noise_uvrms 53.007
     - none
   * - startup
     - sf_cold_rc_high
     - as in the deck
     - supply_settle_us 14.127, enable_settle_us 17.862, late_enable_settle_us 17.862, event_peak_v 1.2542, dip_peak_v 1.2484, fast_dip_peak_v 1.2483
     - none
   * - short
     - sf_cold_rc_high
     - as in the deck
     - short_ma 6.3419, short_ripple_ma 0.0045739, short_release_peak_v 1.2005
     - none
   * - off_state
     - sf_cold_rc_high
     - as in the deck
     - off_vout_mv 3.4661e-05, off_iq_ua 0.0021344, off_ramp_peak_mv 27.212
     - none
   * - enable_threshold
     - sf_cold_rc_high
     - as in the deck
     - en_on_v 0.51964, en_off_v 0.45498
     - none
   * - enable_pulse
     - sf_cold_rc_high
     - as in the deck
     - pulse_50n_dip_mv 4.577, pulse_200n_dip_mv 2.927, pulse_1u_dip_mv 1200.2
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - iload=50u
     - error_mv 0.461, pair_vds_mv 505.98
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - iload=2m
     - error_mv -0.046, pair_vds_mv 466.31
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.461, pair_vds_mv 505.98
     - none
   * - regulation
     - sf_hot_low_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.046, pair_vds_mv 466.31
     - none
   * - dropout
     - sf_hot_low_supply_rc_high
     - temp=-40
     - dropout_mv 166.13
     - none
   * - dropout
     - sf_hot_low_supply_rc_high
     - temp=100
     - dropout_mv 120.41
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.439, gain_margin_db 28.96, ugf_hz 5.3253e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.694, gain_margin_db 26.692, ugf_hz 6.0582e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.066, gain_margin_db 21.734, ugf_hz 7.3423e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m
     - phase_margin_deg 92.944, gain_margin_db 14.851, ugf_hz 9.4207e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m
     - phase_margin_deg 98.627, gain_margin_db 10.367, ugf_hz 1.1635e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0
     - phase_margin_deg 39.364, gain_margin_db 30.148, ugf_hz 3.8504e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.364, gain_margin_db 30.148, ugf_hz 3.8504e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.155, gain_margin_db 30.602, ugf_hz 3.9109e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.439, gain_margin_db 28.96, ugf_hz 5.3253e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.115, gain_margin_db 28.956, ugf_hz 5.4184e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.694, gain_margin_db 26.692, ugf_hz 6.0582e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.391, gain_margin_db 26.596, ugf_hz 6.1764e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.066, gain_margin_db 21.734, ugf_hz 7.3423e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.054, gain_margin_db 21.509, ugf_hz 7.5111e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.944, gain_margin_db 14.851, ugf_hz 9.4207e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.355, gain_margin_db 14.55, ugf_hz 9.6524e+05
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.627, gain_margin_db 10.367, ugf_hz 1.1635e+06
     - none
   * - loop
     - sf_hot_low_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.239, gain_margin_db 9.9653, ugf_hz 1.1954e+06
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.043903
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.16064
     - none
   * - inner_loop
     - sf_hot_low_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.14874
     - none
   * - load_step
     - sf_hot_low_supply_rc_high
     - as in the deck
     - undershoot_mv 106.46, no_load_undershoot_mv 164.57
     - none
   * - psrr
     - sf_hot_low_supply_rc_high
     - as in the deck
     - psrr_10k_db 61.243, psrr_100k_db 28.417, psrr_peak_db -4.3839, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - sf_hot_low_supply_rc_high
     - temp=100
     - psrr_10k_db 61.243, psrr_100k_db 28.417, psrr_peak_db -4.3839, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_hot_low_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.353, line_undershoot_mv 24.345
     - none
   * - quiescent
     - sf_hot_low_supply_rc_high
     - as in the deck
     - iq_ua 51.87, ripple_mv 0
     - none
   * - noise
     - sf_hot_low_supply_rc_high
     - iload=50u
     - noise_uvrms 73.903
     - none
   * - startup
     - sf_hot_low_supply_rc_high
     - as in the deck
     - supply_settle_us 13.453, enable_settle_us 15.53, late_enable_settle_us 15.53, event_peak_v 1.2052, dip_peak_v 1.2052, fast_dip_peak_v 1.2113
     - none
   * - short
     - sf_hot_low_supply_rc_high
     - as in the deck
     - short_ma 4.2444, short_ripple_ma 0.013421, short_release_peak_v 1.2013
     - none
   * - off_state
     - sf_hot_low_supply_rc_high
     - as in the deck
     - off_vout_mv 0.0010858, off_iq_ua 0.017375, off_ramp_peak_mv 68.926
     - none
   * - enable_threshold
     - sf_hot_low_supply_rc_high
     - as in the deck
     - en_on_v 0.44684, en_off_v 0.4044
     - none
   * - enable_pulse
     - sf_hot_low_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 3.85, pulse_200n_dip_mv 2.709, pulse_1u_dip_mv 1200.6
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - iload=50u
     - error_mv 0.263, pair_vds_mv 864.28
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - iload=2m
     - error_mv -0.135, pair_vds_mv 824.47
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.263, pair_vds_mv 864.28
     - none
   * - regulation
     - sf_hot_high_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.135, pair_vds_mv 824.47
     - none
   * - dropout
     - sf_hot_high_supply_rc_high
     - temp=-40
     - dropout_mv 166.13
     - none
   * - dropout
     - sf_hot_high_supply_rc_high
     - temp=100
     - dropout_mv 120.41
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.115, gain_margin_db 28.956, ugf_hz 5.4184e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.391, gain_margin_db 26.596, ugf_hz 6.1764e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.054, gain_margin_db 21.509, ugf_hz 7.5111e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.355, gain_margin_db 14.55, ugf_hz 9.6524e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.239, gain_margin_db 9.9653, ugf_hz 1.1954e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0
     - phase_margin_deg 39.155, gain_margin_db 30.602, ugf_hz 3.9109e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.364, gain_margin_db 30.148, ugf_hz 3.8504e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.155, gain_margin_db 30.602, ugf_hz 3.9109e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.439, gain_margin_db 28.96, ugf_hz 5.3253e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.115, gain_margin_db 28.956, ugf_hz 5.4184e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.694, gain_margin_db 26.692, ugf_hz 6.0582e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.391, gain_margin_db 26.596, ugf_hz 6.1764e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.066, gain_margin_db 21.734, ugf_hz 7.3423e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.054, gain_margin_db 21.509, ugf_hz 7.5111e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 92.944, gain_margin_db 14.851, ugf_hz 9.4207e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.355, gain_margin_db 14.55, ugf_hz 9.6524e+05
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.627, gain_margin_db 10.367, ugf_hz 1.1635e+06
     - none
   * - loop
     - sf_hot_high_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.239, gain_margin_db 9.9653, ugf_hz 1.1954e+06
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.053975
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.21324
     - none
   * - inner_loop
     - sf_hot_high_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.23434
     - none
   * - load_step
     - sf_hot_high_supply_rc_high
     - as in the deck
     - undershoot_mv 104.24, no_load_undershoot_mv 163.54
     - none
   * - psrr
     - sf_hot_high_supply_rc_high
     - as in the deck
     - psrr_10k_db 62.185, psrr_100k_db 28.739, psrr_peak_db -4.6398, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - sf_hot_high_supply_rc_high
     - temp=100
     - psrr_10k_db 62.185, psrr_100k_db 28.739, psrr_peak_db -4.6398, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - sf_hot_high_supply_rc_high
     - as in the deck
     - line_overshoot_mv 42.351, line_undershoot_mv 24.345
     - none
   * - quiescent
     - sf_hot_high_supply_rc_high
     - as in the deck
     - iq_ua 54.374, ripple_mv 0
     - none
   * - noise
     - sf_hot_high_supply_rc_high
     - iload=50u
     - noise_uvrms 74.086
     - none
   * - startup
     - sf_hot_high_supply_rc_high
     - as in the deck
     - supply_settle_us 6.8055, enable_settle_us 10.127, late_enable_settle_us 10.127, event_peak_v 1.2655, dip_peak_v 1.2655, fast_dip_peak_v 1.2492
     - none
   * - short
     - sf_hot_high_supply_rc_high
     - as in the deck
     - short_ma 4.385, short_ripple_ma 0.014919, short_release_peak_v 1.2026
     - none
   * - off_state
     - sf_hot_high_supply_rc_high
     - as in the deck
     - off_vout_mv 0.0013791, off_iq_ua 0.024144, off_ramp_peak_mv 70.473
     - none
   * - enable_threshold
     - sf_hot_high_supply_rc_high
     - as in the deck
     - en_on_v 0.50375, en_off_v 0.46236
     - none
   * - enable_pulse
     - sf_hot_high_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 4.696, pulse_200n_dip_mv 3.222, pulse_1u_dip_mv 1201
     - none
   * - regulation
     - fs_cold_rc_low
     - iload=50u
     - error_mv 0.406, pair_vds_mv 421.39
     - none
   * - regulation
     - fs_cold_rc_low
     - iload=2m
     - error_mv 0.096, pair_vds_mv 395.15
     - none
   * - regulation
     - fs_cold_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.406, pair_vds_mv 421.39
     - none
   * - regulation
     - fs_cold_rc_low
     - en_level=1.62 iload=2m
     - error_mv 0.096, pair_vds_mv 395.15
     - none
   * - dropout
     - fs_cold_rc_low
     - temp=-40
     - dropout_mv 76.057
     - none
   * - dropout
     - fs_cold_rc_low
     - temp=100
     - dropout_mv 123.02
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u
     - phase_margin_deg 57.38, gain_margin_db 22.623, ugf_hz 9.0929e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u
     - phase_margin_deg 65.411, gain_margin_db 21.906, ugf_hz 1.0075e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u
     - phase_margin_deg 78.321, gain_margin_db 19.064, ugf_hz 1.1873e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m
     - phase_margin_deg 88.325, gain_margin_db 14.205, ugf_hz 1.5291e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m
     - phase_margin_deg 93.266, gain_margin_db 10.948, ugf_hz 1.915e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0
     - phase_margin_deg 42.687, gain_margin_db 21.745, ugf_hz 7.1047e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 42.687, gain_margin_db 21.745, ugf_hz 7.1047e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 42.18, gain_margin_db 22.006, ugf_hz 7.2336e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 57.38, gain_margin_db 22.623, ugf_hz 9.0929e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 56.823, gain_margin_db 22.644, ugf_hz 9.3035e+05
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 65.411, gain_margin_db 21.906, ugf_hz 1.0075e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 64.947, gain_margin_db 21.834, ugf_hz 1.0339e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 78.321, gain_margin_db 19.064, ugf_hz 1.1873e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 78.293, gain_margin_db 18.902, ugf_hz 1.2223e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 88.325, gain_margin_db 14.205, ugf_hz 1.5291e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 88.702, gain_margin_db 13.947, ugf_hz 1.571e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 93.266, gain_margin_db 10.948, ugf_hz 1.915e+06
     - none
   * - loop
     - fs_cold_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 93.805, gain_margin_db 10.582, ugf_hz 1.9673e+06
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=50u
     - inner_loop_gain 0.030867
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=1m
     - inner_loop_gain 0.069429
     - none
   * - inner_loop
     - fs_cold_rc_low
     - iload=2m
     - inner_loop_gain 0.021851
     - none
   * - load_step
     - fs_cold_rc_low
     - as in the deck
     - undershoot_mv 57.342, no_load_undershoot_mv 88.374
     - none
   * - psrr
     - fs_cold_rc_low
     - as in the deck
     - psrr_10k_db 66.607, psrr_100k_db 34.666, psrr_peak_db -4.2479, psrr_peak_hz 1.5849e+07
     - none
   * - psrr
     - fs_cold_rc_low
     - temp=100
     - psrr_10k_db 64.014, psrr_100k_db 33.829, psrr_peak_db -2.4652, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_cold_rc_low
     - as in the deck
     - line_overshoot_mv 24.986, line_undershoot_mv 17.15
     - none
   * - quiescent
     - fs_cold_rc_low
     - as in the deck
     - iq_ua 64.888, ripple_mv 0
     - none
   * - noise
     - fs_cold_rc_low
     - iload=50u
     - noise_uvrms 53.142
     - none
   * - startup
     - fs_cold_rc_low
     - as in the deck
     - supply_settle_us 7.9002, enable_settle_us 10.06, late_enable_settle_us 10.06, event_peak_v 1.2378, dip_peak_v 1.2378, fast_dip_peak_v 1.2204
     - none
   * - short
     - fs_cold_rc_low
     - as in the deck
     - short_ma 8.9338, short_ripple_ma 0.0065071, short_release_peak_v 1.201
     - none
   * - off_state
     - fs_cold_rc_low
     - as in the deck
     - off_vout_mv 3.8112e-05, off_iq_ua 0.001716, off_ramp_peak_mv 48.523
     - none
   * - enable_threshold
     - fs_cold_rc_low
     - as in the deck
     - en_on_v 0.63195, en_off_v 0.62538
     - none
   * - enable_pulse
     - fs_cold_rc_low
     - as in the deck
     - pulse_50n_dip_mv 3.437, pulse_200n_dip_mv 3.386, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - iload=50u
     - error_mv 0.465, pair_vds_mv 638.54
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - iload=2m
     - error_mv -0.037, pair_vds_mv 614.41
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.465, pair_vds_mv 638.54
     - none
   * - regulation
     - fs_hot_low_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.037, pair_vds_mv 614.41
     - none
   * - dropout
     - fs_hot_low_supply_rc_low
     - temp=-40
     - dropout_mv 76.057
     - none
   * - dropout
     - fs_hot_low_supply_rc_low
     - temp=100
     - dropout_mv 123.02
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u
     - phase_margin_deg 52.061, gain_margin_db 24.517, ugf_hz 7.6414e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u
     - phase_margin_deg 60.229, gain_margin_db 23.826, ugf_hz 8.6219e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u
     - phase_margin_deg 75.232, gain_margin_db 20.901, ugf_hz 1.0334e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m
     - phase_margin_deg 87.04, gain_margin_db 16.074, ugf_hz 1.2657e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m
     - phase_margin_deg 91.69, gain_margin_db 12.964, ugf_hz 1.4904e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0
     - phase_margin_deg 38.636, gain_margin_db 23.058, ugf_hz 5.8393e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.636, gain_margin_db 23.058, ugf_hz 5.8393e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.687, gain_margin_db 23.69, ugf_hz 5.8891e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 52.061, gain_margin_db 24.517, ugf_hz 7.6414e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.988, gain_margin_db 24.769, ugf_hz 7.7214e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 60.229, gain_margin_db 23.826, ugf_hz 8.6219e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 60.124, gain_margin_db 23.884, ugf_hz 8.7304e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 75.232, gain_margin_db 20.901, ugf_hz 1.0334e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 75.239, gain_margin_db 20.761, ugf_hz 1.0515e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.04, gain_margin_db 16.074, ugf_hz 1.2657e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.294, gain_margin_db 15.841, ugf_hz 1.2922e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.69, gain_margin_db 12.964, ugf_hz 1.4904e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 92.069, gain_margin_db 12.676, ugf_hz 1.5237e+06
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.066788
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.19986
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.19185
     - none
   * - load_step
     - fs_hot_low_supply_rc_low
     - as in the deck
     - undershoot_mv 91.464, no_load_undershoot_mv 138.76
     - none
   * - psrr
     - fs_hot_low_supply_rc_low
     - as in the deck
     - psrr_10k_db 64.014, psrr_100k_db 33.829, psrr_peak_db -2.4652, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_hot_low_supply_rc_low
     - temp=100
     - psrr_10k_db 64.014, psrr_100k_db 33.829, psrr_peak_db -2.4652, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_hot_low_supply_rc_low
     - as in the deck
     - line_overshoot_mv 28.876, line_undershoot_mv 20.286
     - none
   * - quiescent
     - fs_hot_low_supply_rc_low
     - as in the deck
     - iq_ua 69.281, ripple_mv 0
     - none
   * - noise
     - fs_hot_low_supply_rc_low
     - iload=50u
     - noise_uvrms 77.955
     - none
   * - startup
     - fs_hot_low_supply_rc_low
     - as in the deck
     - supply_settle_us 8.0495, enable_settle_us 9.549, late_enable_settle_us 9.549, event_peak_v 1.2025, dip_peak_v 1.2025, fast_dip_peak_v 1.2005
     - none
   * - short
     - fs_hot_low_supply_rc_low
     - as in the deck
     - short_ma 6.4668, short_ripple_ma 0.0059746, short_release_peak_v 1.2017
     - none
   * - off_state
     - fs_hot_low_supply_rc_low
     - as in the deck
     - off_vout_mv 0.028859, off_iq_ua 0.2784, off_ramp_peak_mv 94.08
     - none
   * - enable_threshold
     - fs_hot_low_supply_rc_low
     - as in the deck
     - en_on_v 0.55823, en_off_v 0.51887
     - none
   * - enable_pulse
     - fs_hot_low_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 3.035, pulse_200n_dip_mv 2.723, pulse_1u_dip_mv 1200.3
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - iload=50u
     - error_mv -0.284, pair_vds_mv 996.93
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - iload=2m
     - error_mv -0.163, pair_vds_mv 972.9
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - en_level=1.62 iload=50u
     - error_mv -0.284, pair_vds_mv 996.93
     - none
   * - regulation
     - fs_hot_high_supply_rc_low
     - en_level=1.62 iload=2m
     - error_mv -0.163, pair_vds_mv 972.9
     - none
   * - dropout
     - fs_hot_high_supply_rc_low
     - temp=-40
     - dropout_mv 76.057
     - none
   * - dropout
     - fs_hot_high_supply_rc_low
     - temp=100
     - dropout_mv 123.02
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u
     - phase_margin_deg 51.988, gain_margin_db 24.769, ugf_hz 7.7214e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u
     - phase_margin_deg 60.124, gain_margin_db 23.884, ugf_hz 8.7304e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u
     - phase_margin_deg 75.239, gain_margin_db 20.761, ugf_hz 1.0515e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m
     - phase_margin_deg 87.294, gain_margin_db 15.841, ugf_hz 1.2922e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m
     - phase_margin_deg 92.069, gain_margin_db 12.676, ugf_hz 1.5237e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0
     - phase_margin_deg 38.687, gain_margin_db 23.69, ugf_hz 5.8891e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0 vdd=1.62
     - phase_margin_deg 38.636, gain_margin_db 23.058, ugf_hz 5.8393e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=0 vdd=1.98
     - phase_margin_deg 38.687, gain_margin_db 23.69, ugf_hz 5.8891e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u vdd=1.62
     - phase_margin_deg 52.061, gain_margin_db 24.517, ugf_hz 7.6414e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=50u vdd=1.98
     - phase_margin_deg 51.988, gain_margin_db 24.769, ugf_hz 7.7214e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u vdd=1.62
     - phase_margin_deg 60.229, gain_margin_db 23.826, ugf_hz 8.6219e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=100u vdd=1.98
     - phase_margin_deg 60.124, gain_margin_db 23.884, ugf_hz 8.7304e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u vdd=1.62
     - phase_margin_deg 75.232, gain_margin_db 20.901, ugf_hz 1.0334e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=300u vdd=1.98
     - phase_margin_deg 75.239, gain_margin_db 20.761, ugf_hz 1.0515e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m vdd=1.62
     - phase_margin_deg 87.04, gain_margin_db 16.074, ugf_hz 1.2657e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=1m vdd=1.98
     - phase_margin_deg 87.294, gain_margin_db 15.841, ugf_hz 1.2922e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m vdd=1.62
     - phase_margin_deg 91.69, gain_margin_db 12.964, ugf_hz 1.4904e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_low
     - iload=2m vdd=1.98
     - phase_margin_deg 92.069, gain_margin_db 12.676, ugf_hz 1.5237e+06
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=50u
     - inner_loop_gain 0.1508
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=1m
     - inner_loop_gain 0.34047
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_low
     - iload=2m
     - inner_loop_gain 0.27724
     - none
   * - load_step
     - fs_hot_high_supply_rc_low
     - as in the deck
     - undershoot_mv 92.788, no_load_undershoot_mv 138.22
     - none
   * - psrr
     - fs_hot_high_supply_rc_low
     - as in the deck
     - psrr_10k_db 63.446, psrr_100k_db 34.111, psrr_peak_db -2.5843, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_hot_high_supply_rc_low
     - temp=100
     - psrr_10k_db 63.446, psrr_100k_db 34.111, psrr_peak_db -2.5843, psrr_peak_hz 1.2589e+07
     - none
   * - line_step
     - fs_hot_high_supply_rc_low
     - as in the deck
     - line_overshoot_mv 28.876, line_undershoot_mv 20.286
     - none
   * - quiescent
     - fs_hot_high_supply_rc_low
     - as in the deck
     - iq_ua 72.104, ripple_mv 0
     - none
   * - noise
     - fs_hot_high_supply_rc_low
     - iload=50u
     - noise_uvrms 78.691
     - none
   * - startup
     - fs_hot_high_supply_rc_low
     - as in the deck
     - supply_settle_us 4.4054, enable_settle_us 6.5066, late_enable_settle_us 6.5066, event_peak_v 1.2644, dip_peak_v 1.2644, fast_dip_peak_v 1.2278
     - none
   * - short
     - fs_hot_high_supply_rc_low
     - as in the deck
     - short_ma 6.6353, short_ripple_ma 0.0021239, short_release_peak_v 1.2029
     - none
   * - off_state
     - fs_hot_high_supply_rc_low
     - as in the deck
     - off_vout_mv 0.034514, off_iq_ua 0.39678, off_ramp_peak_mv 94.309
     - none
   * - enable_threshold
     - fs_hot_high_supply_rc_low
     - as in the deck
     - en_on_v 0.6174, en_off_v 0.57955
     - none
   * - enable_pulse
     - fs_hot_high_supply_rc_low
     - as in the deck
     - pulse_50n_dip_mv 3.769, pulse_200n_dip_mv 3.338, pulse_1u_dip_mv 1200.2
     - none
   * - regulation
     - fs_cold_rc_high
     - iload=50u
     - error_mv 0.363, pair_vds_mv 421.62
     - none
   * - regulation
     - fs_cold_rc_high
     - iload=2m
     - error_mv 0.053, pair_vds_mv 382.51
     - none
   * - regulation
     - fs_cold_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.363, pair_vds_mv 421.62
     - none
   * - regulation
     - fs_cold_rc_high
     - en_level=1.62 iload=2m
     - error_mv 0.053, pair_vds_mv 382.51
     - none
   * - dropout
     - fs_cold_rc_high
     - temp=-40
     - dropout_mv 76.57
     - none
   * - dropout
     - fs_cold_rc_high
     - temp=100
     - dropout_mv 124.89
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u
     - phase_margin_deg 62.754, gain_margin_db 26.134, ugf_hz 6.0896e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u
     - phase_margin_deg 71.609, gain_margin_db 23.876, ugf_hz 6.8037e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u
     - phase_margin_deg 84.545, gain_margin_db 18.874, ugf_hz 8.2042e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m
     - phase_margin_deg 95.091, gain_margin_db 11.958, ugf_hz 1.1309e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m
     - phase_margin_deg 101.4, gain_margin_db 7.666, ugf_hz 1.5063e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0
     - phase_margin_deg 44.208, gain_margin_db 27.979, ugf_hz 4.5085e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 44.208, gain_margin_db 27.979, ugf_hz 4.5085e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 43.692, gain_margin_db 28.318, ugf_hz 4.5905e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 62.754, gain_margin_db 26.134, ugf_hz 6.0896e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 62.239, gain_margin_db 26.105, ugf_hz 6.2378e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 71.609, gain_margin_db 23.876, ugf_hz 6.8037e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 71.251, gain_margin_db 23.798, ugf_hz 6.989e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 84.545, gain_margin_db 18.874, ugf_hz 8.2042e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 84.626, gain_margin_db 18.729, ugf_hz 8.44e+05
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 95.091, gain_margin_db 11.958, ugf_hz 1.1309e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 95.552, gain_margin_db 11.695, ugf_hz 1.1611e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 101.4, gain_margin_db 7.666, ugf_hz 1.5063e+06
     - none
   * - loop
     - fs_cold_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 102.06, gain_margin_db 7.2085, ugf_hz 1.5485e+06
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=50u
     - inner_loop_gain 0.031833
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=1m
     - inner_loop_gain 0.045402
     - none
   * - inner_loop
     - fs_cold_rc_high
     - iload=2m
     - inner_loop_gain -0.030781
     - none
   * - load_step
     - fs_cold_rc_high
     - as in the deck
     - undershoot_mv 66.8, no_load_undershoot_mv 105.3
     - none
   * - psrr
     - fs_cold_rc_high
     - as in the deck
     - psrr_10k_db 64.27, psrr_100k_db 28.621, psrr_peak_db -6.8738, psrr_peak_hz 1.2589e+07
     - none
   * - psrr
     - fs_cold_rc_high
     - temp=100
     - psrr_10k_db 61.678, psrr_100k_db 27.75, psrr_peak_db -4.1055, psrr_peak_hz 1e+07
     - none
   * - line_step
     - fs_cold_rc_high
     - as in the deck
     - line_overshoot_mv 36.33, line_undershoot_mv 21.129
     - none
   * - quiescent
     - fs_cold_rc_high
     - as in the deck
     - iq_ua 48.993, ripple_mv 0
     - none
   * - noise
     - fs_cold_rc_high
     - iload=50u
     - noise_uvrms 52.616
     - none
   * - startup
     - fs_cold_rc_high
     - as in the deck
     - supply_settle_us 10.168, enable_settle_us 13.636, late_enable_settle_us 13.636, event_peak_v 1.2392, dip_peak_v 1.2392, fast_dip_peak_v 1.2256
     - none
   * - short
     - fs_cold_rc_high
     - as in the deck
     - short_ma 6.8495, short_ripple_ma 0.009774, short_release_peak_v 1.2009
     - none
   * - off_state
     - fs_cold_rc_high
     - as in the deck
     - off_vout_mv 3.8145e-05, off_iq_ua 0.0020236, off_ramp_peak_mv 50.588
     - none
   * - enable_threshold
     - fs_cold_rc_high
     - as in the deck
     - en_on_v 0.63633, en_off_v 0.62799
     - none
   * - enable_pulse
     - fs_cold_rc_high
     - as in the deck
     - pulse_50n_dip_mv 4.741, pulse_200n_dip_mv 2.891, pulse_1u_dip_mv 1200.8
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - iload=50u
     - error_mv 0.419, pair_vds_mv 635.67
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - iload=2m
     - error_mv -0.04, pair_vds_mv 597.25
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.419, pair_vds_mv 635.67
     - none
   * - regulation
     - fs_hot_low_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.04, pair_vds_mv 597.25
     - none
   * - dropout
     - fs_hot_low_supply_rc_high
     - temp=-40
     - dropout_mv 76.57
     - none
   * - dropout
     - fs_hot_low_supply_rc_high
     - temp=100
     - dropout_mv 124.89
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.68, gain_margin_db 28.811, ugf_hz 5.2695e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.97, gain_margin_db 26.427, ugf_hz 5.9978e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.427, gain_margin_db 21.195, ugf_hz 7.2754e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.32, gain_margin_db 14.319, ugf_hz 9.3487e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m
     - phase_margin_deg 98.879, gain_margin_db 10.133, ugf_hz 1.1528e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0
     - phase_margin_deg 39.688, gain_margin_db 30.25, ugf_hz 3.8099e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.688, gain_margin_db 30.25, ugf_hz 3.8099e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.716, gain_margin_db 30.999, ugf_hz 3.8446e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.68, gain_margin_db 28.811, ugf_hz 5.2695e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.577, gain_margin_db 28.887, ugf_hz 5.3285e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.97, gain_margin_db 26.427, ugf_hz 5.9978e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.849, gain_margin_db 26.398, ugf_hz 6.0789e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.427, gain_margin_db 21.195, ugf_hz 7.2754e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.462, gain_margin_db 21.058, ugf_hz 7.4075e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 93.32, gain_margin_db 14.319, ugf_hz 9.3487e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.63, gain_margin_db 14.104, ugf_hz 9.5416e+05
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.879, gain_margin_db 10.133, ugf_hz 1.1528e+06
     - none
   * - loop
     - fs_hot_low_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.341, gain_margin_db 9.8272, ugf_hz 1.1792e+06
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.068096
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.19007
     - none
   * - inner_loop
     - fs_hot_low_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.17622
     - none
   * - load_step
     - fs_hot_low_supply_rc_high
     - as in the deck
     - undershoot_mv 104.61, no_load_undershoot_mv 163.51
     - none
   * - psrr
     - fs_hot_low_supply_rc_high
     - as in the deck
     - psrr_10k_db 61.678, psrr_100k_db 27.75, psrr_peak_db -4.1055, psrr_peak_hz 1e+07
     - none
   * - psrr
     - fs_hot_low_supply_rc_high
     - temp=100
     - psrr_10k_db 61.678, psrr_100k_db 27.75, psrr_peak_db -4.1055, psrr_peak_hz 1e+07
     - none
   * - line_step
     - fs_hot_low_supply_rc_high
     - as in the deck
     - line_overshoot_mv 43.523, line_undershoot_mv 25.228
     - none
   * - quiescent
     - fs_hot_low_supply_rc_high
     - as in the deck
     - iq_ua 52.416, ripple_mv 0
     - none
   * - noise
     - fs_hot_low_supply_rc_high
     - iload=50u
     - noise_uvrms 73.771
     - none
   * - startup
     - fs_hot_low_supply_rc_high
     - as in the deck
     - supply_settle_us 10.235, enable_settle_us 12.354, late_enable_settle_us 12.354, event_peak_v 1.2018, dip_peak_v 1.2004, fast_dip_peak_v 1.2004
     - none
   * - short
     - fs_hot_low_supply_rc_high
     - as in the deck
     - short_ma 4.888, short_ripple_ma 0.0027256, short_release_peak_v 1.2017
     - none
   * - off_state
     - fs_hot_low_supply_rc_high
     - as in the deck
     - off_vout_mv 0.028894, off_iq_ua 0.27883, off_ramp_peak_mv 95.333
     - none
   * - enable_threshold
     - fs_hot_low_supply_rc_high
     - as in the deck
     - en_on_v 0.56178, en_off_v 0.51854
     - none
   * - enable_pulse
     - fs_hot_low_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 3.868, pulse_200n_dip_mv 2.761, pulse_1u_dip_mv 1200.1
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - iload=50u
     - error_mv -0.203, pair_vds_mv 993.9
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - iload=2m
     - error_mv -0.123, pair_vds_mv 955.53
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - en_level=1.62 iload=50u
     - error_mv -0.203, pair_vds_mv 993.9
     - none
   * - regulation
     - fs_hot_high_supply_rc_high
     - en_level=1.62 iload=2m
     - error_mv -0.123, pair_vds_mv 955.53
     - none
   * - dropout
     - fs_hot_high_supply_rc_high
     - temp=-40
     - dropout_mv 76.57
     - none
   * - dropout
     - fs_hot_high_supply_rc_high
     - temp=100
     - dropout_mv 124.89
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u
     - phase_margin_deg 56.577, gain_margin_db 28.887, ugf_hz 5.3285e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u
     - phase_margin_deg 65.849, gain_margin_db 26.398, ugf_hz 6.0789e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u
     - phase_margin_deg 81.462, gain_margin_db 21.058, ugf_hz 7.4075e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m
     - phase_margin_deg 93.63, gain_margin_db 14.104, ugf_hz 9.5416e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m
     - phase_margin_deg 99.341, gain_margin_db 9.8272, ugf_hz 1.1792e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0
     - phase_margin_deg 39.716, gain_margin_db 30.999, ugf_hz 3.8446e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0 vdd=1.62
     - phase_margin_deg 39.688, gain_margin_db 30.25, ugf_hz 3.8099e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=0 vdd=1.98
     - phase_margin_deg 39.716, gain_margin_db 30.999, ugf_hz 3.8446e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u vdd=1.62
     - phase_margin_deg 56.68, gain_margin_db 28.811, ugf_hz 5.2695e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=50u vdd=1.98
     - phase_margin_deg 56.577, gain_margin_db 28.887, ugf_hz 5.3285e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u vdd=1.62
     - phase_margin_deg 65.97, gain_margin_db 26.427, ugf_hz 5.9978e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=100u vdd=1.98
     - phase_margin_deg 65.849, gain_margin_db 26.398, ugf_hz 6.0789e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u vdd=1.62
     - phase_margin_deg 81.427, gain_margin_db 21.195, ugf_hz 7.2754e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=300u vdd=1.98
     - phase_margin_deg 81.462, gain_margin_db 21.058, ugf_hz 7.4075e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m vdd=1.62
     - phase_margin_deg 93.32, gain_margin_db 14.319, ugf_hz 9.3487e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=1m vdd=1.98
     - phase_margin_deg 93.63, gain_margin_db 14.104, ugf_hz 9.5416e+05
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m vdd=1.62
     - phase_margin_deg 98.879, gain_margin_db 10.133, ugf_hz 1.1528e+06
     - none
   * - loop
     - fs_hot_high_supply_rc_high
     - iload=2m vdd=1.98
     - phase_margin_deg 99.341, gain_margin_db 9.8272, ugf_hz 1.1792e+06
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=50u
     - inner_loop_gain 0.15699
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=1m
     - inner_loop_gain 0.29043
     - none
   * - inner_loop
     - fs_hot_high_supply_rc_high
     - iload=2m
     - inner_loop_gain 0.24805
     - none
   * - load_step
     - fs_hot_high_supply_rc_high
     - as in the deck
     - undershoot_mv 106.52, no_load_undershoot_mv 162.74
     - none
   * - psrr
     - fs_hot_high_supply_rc_high
     - as in the deck
     - psrr_10k_db 61.76, psrr_100k_db 28.027, psrr_peak_db -4.3491, psrr_peak_hz 1.122e+07
     - none
   * - psrr
     - fs_hot_high_supply_rc_high
     - temp=100
     - psrr_10k_db 61.76, psrr_100k_db 28.027, psrr_peak_db -4.3491, psrr_peak_hz 1.122e+07
     - none
   * - line_step
     - fs_hot_high_supply_rc_high
     - as in the deck
     - line_overshoot_mv 43.523, line_undershoot_mv 25.228
     - none
   * - quiescent
     - fs_hot_high_supply_rc_high
     - as in the deck
     - iq_ua 55.095, ripple_mv 0
     - none
   * - noise
     - fs_hot_high_supply_rc_high
     - iload=50u
     - noise_uvrms 74.439
     - none
   * - startup
     - fs_hot_high_supply_rc_high
     - as in the deck
     - supply_settle_us 5.6509, enable_settle_us 8.3471, late_enable_settle_us 8.3471, event_peak_v 1.2596, dip_peak_v 1.2596, fast_dip_peak_v 1.2355
     - none
   * - short
     - fs_hot_high_supply_rc_high
     - as in the deck
     - short_ma 5.0323, short_ripple_ma 0.002893, short_release_peak_v 1.2027
     - none
   * - off_state
     - fs_hot_high_supply_rc_high
     - as in the deck
     - off_vout_mv 0.03455, off_iq_ua 0.39721, off_ramp_peak_mv 95.566
     - none
   * - enable_threshold
     - fs_hot_high_supply_rc_high
     - as in the deck
     - en_on_v 0.62055, en_off_v 0.5794
     - none
   * - enable_pulse
     - fs_hot_high_supply_rc_high
     - as in the deck
     - pulse_50n_dip_mv 4.813, pulse_200n_dip_mv 3.573, pulse_1u_dip_mv 1200.2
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
