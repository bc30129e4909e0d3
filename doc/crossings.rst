..
   Written by bench/crossings.py (make crossings) from signoff sim runs on the netlists that
   signoff/gopal.toml names; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Case
     - Figures
     - Rows missed
   * - regulation
     - ss_hot_rc_high
     - iload=50u
     - error_mv 0.304, pair_vds_mv 467.91
     - none
   * - regulation
     - ss_hot_rc_high
     - iload=2m
     - error_mv 0.07, pair_vds_mv 425.26
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.304, pair_vds_mv 467.91
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=2m
     - error_mv 0.07, pair_vds_mv 425.26
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=-40
     - dropout_mv 222.81
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=100
     - dropout_mv 113.64
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u
     - phase_margin_deg 57.018, gain_margin_db 29.222, ugf_hz 5.5064e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u
     - phase_margin_deg 66.311, gain_margin_db 26.692, ugf_hz 6.2461e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u
     - phase_margin_deg 81.781, gain_margin_db 21.263, ugf_hz 7.5418e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m
     - phase_margin_deg 93.832, gain_margin_db 14.125, ugf_hz 9.6604e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m
     - phase_margin_deg 99.48, gain_margin_db 9.8485, ugf_hz 1.1904e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0
     - phase_margin_deg 39.871, gain_margin_db 31.387, ugf_hz 4.0146e+05
     - none
   * - load_step
     - ss_hot_rc_high
     - as in the deck
     - undershoot_mv 102.59, no_load_undershoot_mv 158.59
     - none
   * - psrr
     - ss_hot_rc_high
     - as in the deck
     - psrr_10k_db 56.38, psrr_100k_db 27.939
     - none
   * - psrr
     - ss_hot_rc_high
     - temp=100
     - psrr_10k_db 56.38, psrr_100k_db 27.939
     - none
   * - quiescent
     - ss_hot_rc_high
     - as in the deck
     - iq_ua 50.197, ripple_mv 0
     - none
   * - noise
     - ss_hot_rc_high
     - iload=50u
     - noise_uvrms 73.769
     - none
   * - startup
     - ss_hot_rc_high
     - as in the deck
     - supply_settle_us 4.2715, enable_settle_us 4.4799, late_enable_settle_us 4.4799, supply_peak_v 1.2515, dip_peak_v 1.4749
     - none
   * - off_state
     - ss_hot_rc_high
     - as in the deck
     - off_vout_mv 0.0028341, off_iq_ua 0.016977
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=50u
     - error_mv 0.312, pair_vds_mv 278.65
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=2m
     - error_mv 0.162, pair_vds_mv 253.44
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.312, pair_vds_mv 278.65
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=2m
     - error_mv 0.162, pair_vds_mv 253.44
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=-40
     - dropout_mv 230.81
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=100
     - dropout_mv 121.23
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u
     - phase_margin_deg 57.627, gain_margin_db 23.027, ugf_hz 9.3896e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u
     - phase_margin_deg 65.726, gain_margin_db 22.057, ugf_hz 1.0408e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u
     - phase_margin_deg 78.811, gain_margin_db 18.895, ugf_hz 1.2259e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m
     - phase_margin_deg 88.816, gain_margin_db 13.925, ugf_hz 1.5724e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m
     - phase_margin_deg 93.578, gain_margin_db 10.794, ugf_hz 1.9639e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0
     - phase_margin_deg 42.807, gain_margin_db 22.636, ugf_hz 7.3284e+05
     - none
   * - load_step
     - ss_cold_rc_low
     - as in the deck
     - undershoot_mv 55.751, no_load_undershoot_mv 86.964
     - none
   * - psrr
     - ss_cold_rc_low
     - as in the deck
     - psrr_10k_db 52.504, psrr_100k_db 34.105
     - none
   * - psrr
     - ss_cold_rc_low
     - temp=100
     - psrr_10k_db 56.782, psrr_100k_db 33.638
     - none
   * - quiescent
     - ss_cold_rc_low
     - as in the deck
     - iq_ua 62.808, ripple_mv 0
     - none
   * - noise
     - ss_cold_rc_low
     - iload=50u
     - noise_uvrms 53.372
     - none
   * - startup
     - ss_cold_rc_low
     - as in the deck
     - supply_settle_us 3.8237, enable_settle_us 5.5631, late_enable_settle_us 5.5631, supply_peak_v 1.3467, dip_peak_v 1.451
     - none
   * - off_state
     - ss_cold_rc_low
     - as in the deck
     - off_vout_mv 3.9551e-06, off_iq_ua 0.001133
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=50u
     - error_mv 0.241, pair_vds_mv 459.64
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=2m
     - error_mv -0.083, pair_vds_mv 429.75
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=50u
     - error_mv 0.241, pair_vds_mv 459.64
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=2m
     - error_mv -0.083, pair_vds_mv 429.75
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=-40
     - dropout_mv 243.43
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=100
     - dropout_mv 133.27
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u
     - phase_margin_deg 52.603, gain_margin_db 25.383, ugf_hz 7.7791e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u
     - phase_margin_deg 61.002, gain_margin_db 24.501, ugf_hz 8.7821e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u
     - phase_margin_deg 76.248, gain_margin_db 21.143, ugf_hz 1.0528e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m
     - phase_margin_deg 88.254, gain_margin_db 15.845, ugf_hz 1.2943e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m
     - phase_margin_deg 93.079, gain_margin_db 12.597, ugf_hz 1.5296e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0
     - phase_margin_deg 38.649, gain_margin_db 23.853, ugf_hz 5.9178e+05
     - none
   * - load_step
     - ff_hot_low_supply
     - as in the deck
     - undershoot_mv 89.543, no_load_undershoot_mv 135.7
     - none
   * - psrr
     - ff_hot_low_supply
     - as in the deck
     - psrr_10k_db 56.303, psrr_100k_db 33.848
     - none
   * - psrr
     - ff_hot_low_supply
     - temp=100
     - psrr_10k_db 56.303, psrr_100k_db 33.848
     - none
   * - quiescent
     - ff_hot_low_supply
     - as in the deck
     - iq_ua 66.684, ripple_mv 0
     - none
   * - noise
     - ff_hot_low_supply
     - iload=50u
     - noise_uvrms 77.06
     - none
   * - startup
     - ff_hot_low_supply
     - as in the deck
     - supply_settle_us 3.6794, enable_settle_us 3.3594, late_enable_settle_us 3.3594, supply_peak_v 1.2607, dip_peak_v 1.4613
     - none
   * - off_state
     - ff_hot_low_supply
     - as in the deck
     - off_vout_mv 0.058631, off_iq_ua 0.32979
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=50u
     - error_mv 0.077, pair_vds_mv 627.18
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=2m
     - error_mv -0.011, pair_vds_mv 600.44
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=50u
     - error_mv 0.077, pair_vds_mv 627.18
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=2m
     - error_mv -0.011, pair_vds_mv 600.44
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=-40
     - dropout_mv 243.43
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=100
     - dropout_mv 133.27
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u
     - phase_margin_deg 58.285, gain_margin_db 23.363, ugf_hz 9.4719e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u
     - phase_margin_deg 66.512, gain_margin_db 22.254, ugf_hz 1.0514e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u
     - phase_margin_deg 79.827, gain_margin_db 18.89, ugf_hz 1.2425e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m
     - phase_margin_deg 90.163, gain_margin_db 13.657, ugf_hz 1.6019e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m
     - phase_margin_deg 95.284, gain_margin_db 10.342, ugf_hz 2.0094e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0
     - phase_margin_deg 43.156, gain_margin_db 23.248, ugf_hz 7.3642e+05
     - none
   * - load_step
     - ff_cold_high_supply
     - as in the deck
     - undershoot_mv 54.091, no_load_undershoot_mv 85.427
     - none
   * - psrr
     - ff_cold_high_supply
     - as in the deck
     - psrr_10k_db 62.815, psrr_100k_db 35.679
     - none
   * - psrr
     - ff_cold_high_supply
     - temp=100
     - psrr_10k_db 60.919, psrr_100k_db 34.525
     - none
   * - quiescent
     - ff_cold_high_supply
     - as in the deck
     - iq_ua 63.301, ripple_mv 0
     - none
   * - noise
     - ff_cold_high_supply
     - iload=50u
     - noise_uvrms 53.111
     - none
   * - startup
     - ff_cold_high_supply
     - as in the deck
     - supply_settle_us 1.9428, enable_settle_us 4.1086, late_enable_settle_us 4.1086, supply_peak_v 1.361, dip_peak_v 1.5496
     - none
   * - off_state
     - ff_cold_high_supply
     - as in the deck
     - off_vout_mv 0.00014772, off_iq_ua 0.0024368
     - none

Commands:

- ``signoff sim bench/crossings.toml regulation --corner ss_hot_rc_high --samples 0 -j 3 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_hot_rc_high --samples 0 -j 3``
- ``signoff sim bench/crossings.toml loop --corner ss_hot_rc_high --samples 0 -j 3``
- ``signoff sim bench/crossings.toml load_step --corner ss_hot_rc_high --samples 0 -j 3``
- ``signoff sim bench/crossings.toml psrr --corner ss_hot_rc_high --samples 0 -j 3``
- ``signoff sim bench/crossings.toml quiescent --corner ss_hot_rc_high --samples 0 -j 3``
- ``signoff sim bench/crossings.toml noise --corner ss_hot_rc_high --samples 0 -j 3 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_hot_rc_high --samples 0 -j 3``
- ``signoff sim bench/crossings.toml off_state --corner ss_hot_rc_high --samples 0 -j 3``
- ``signoff sim bench/crossings.toml regulation --corner ss_cold_rc_low --samples 0 -j 3 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_cold_rc_low --samples 0 -j 3``
- ``signoff sim bench/crossings.toml loop --corner ss_cold_rc_low --samples 0 -j 3``
- ``signoff sim bench/crossings.toml load_step --corner ss_cold_rc_low --samples 0 -j 3``
- ``signoff sim bench/crossings.toml psrr --corner ss_cold_rc_low --samples 0 -j 3``
- ``signoff sim bench/crossings.toml quiescent --corner ss_cold_rc_low --samples 0 -j 3``
- ``signoff sim bench/crossings.toml noise --corner ss_cold_rc_low --samples 0 -j 3 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 3``
- ``signoff sim bench/crossings.toml off_state --corner ss_cold_rc_low --samples 0 -j 3``
- ``signoff sim bench/crossings.toml regulation --corner ff_hot_low_supply --samples 0 -j 3 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_hot_low_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml loop --corner ff_hot_low_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml load_step --corner ff_hot_low_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml psrr --corner ff_hot_low_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml quiescent --corner ff_hot_low_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml noise --corner ff_hot_low_supply --samples 0 -j 3 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_hot_low_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml off_state --corner ff_hot_low_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml regulation --corner ff_cold_high_supply --samples 0 -j 3 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_cold_high_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml loop --corner ff_cold_high_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml load_step --corner ff_cold_high_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml psrr --corner ff_cold_high_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml quiescent --corner ff_cold_high_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml noise --corner ff_cold_high_supply --samples 0 -j 3 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_cold_high_supply --samples 0 -j 3``
- ``signoff sim bench/crossings.toml off_state --corner ff_cold_high_supply --samples 0 -j 3``
