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
     - error_mv 0.297, pair_vds_mv 467.48
     - none
   * - regulation
     - ss_hot_rc_high
     - iload=2m
     - error_mv 0.067, pair_vds_mv 423.92
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=50u
     - error_mv 0.297, pair_vds_mv 467.48
     - none
   * - regulation
     - ss_hot_rc_high
     - en_level=1.62 iload=2m
     - error_mv 0.067, pair_vds_mv 423.92
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=-40
     - dropout_mv 223.37
     - none
   * - dropout
     - ss_hot_rc_high
     - temp=100
     - dropout_mv 114.69
     - none
   * - loop
     - ss_hot_rc_high
     - iload=50u
     - phase_margin_deg 56.069, gain_margin_db 28.439, ugf_hz 5.4768e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=100u
     - phase_margin_deg 65.303, gain_margin_db 26.273, ugf_hz 6.2124e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=300u
     - phase_margin_deg 80.737, gain_margin_db 21.221, ugf_hz 7.4994e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=1m
     - phase_margin_deg 92.75, gain_margin_db 14.333, ugf_hz 9.6064e+05
     - none
   * - loop
     - ss_hot_rc_high
     - iload=2m
     - phase_margin_deg 98.321, gain_margin_db 10.127, ugf_hz 1.1837e+06
     - none
   * - loop
     - ss_hot_rc_high
     - iload=0
     - phase_margin_deg 39.118, gain_margin_db 28.998, ugf_hz 3.9928e+05
     - none
   * - load_step
     - ss_hot_rc_high
     - as in the deck
     - undershoot_mv 104.81, no_load_undershoot_mv 161.72
     - none
   * - psrr
     - ss_hot_rc_high
     - as in the deck
     - psrr_10k_db 57.531, psrr_100k_db 28.022
     - none
   * - psrr
     - ss_hot_rc_high
     - temp=100
     - psrr_10k_db 57.531, psrr_100k_db 28.022
     - none
   * - quiescent
     - ss_hot_rc_high
     - as in the deck
     - iq_ua 50.153, ripple_mv 0
     - none
   * - noise
     - ss_hot_rc_high
     - iload=50u
     - noise_uvrms 74.842
     - none
   * - startup
     - ss_hot_rc_high
     - as in the deck
     - supply_settle_us 4.3516, enable_settle_us 4.488, late_enable_settle_us 4.488, supply_peak_v 1.2519, dip_peak_v 1.4757
     - none
   * - off_state
     - ss_hot_rc_high
     - as in the deck
     - off_vout_mv 0.0028337, off_iq_ua 0.017137
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=50u
     - error_mv 0.309, pair_vds_mv 278.37
     - none
   * - regulation
     - ss_cold_rc_low
     - iload=2m
     - error_mv 0.161, pair_vds_mv 252.52
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=50u
     - error_mv 0.309, pair_vds_mv 278.37
     - none
   * - regulation
     - ss_cold_rc_low
     - en_level=1.62 iload=2m
     - error_mv 0.161, pair_vds_mv 252.52
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=-40
     - dropout_mv 231.32
     - none
   * - dropout
     - ss_cold_rc_low
     - temp=100
     - dropout_mv 122.18
     - none
   * - loop
     - ss_cold_rc_low
     - iload=50u
     - phase_margin_deg 56.479, gain_margin_db 22.238, ugf_hz 9.3115e+05
     - none
   * - loop
     - ss_cold_rc_low
     - iload=100u
     - phase_margin_deg 64.53, gain_margin_db 21.648, ugf_hz 1.0318e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=300u
     - phase_margin_deg 77.563, gain_margin_db 18.97, ugf_hz 1.2148e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=1m
     - phase_margin_deg 87.513, gain_margin_db 14.309, ugf_hz 1.5588e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=2m
     - phase_margin_deg 92.177, gain_margin_db 11.297, ugf_hz 1.9471e+06
     - none
   * - loop
     - ss_cold_rc_low
     - iload=0
     - phase_margin_deg 41.831, gain_margin_db 21.116, ugf_hz 7.2709e+05
     - none
   * - load_step
     - ss_cold_rc_low
     - as in the deck
     - undershoot_mv 57.35, no_load_undershoot_mv 89.239
     - none
   * - psrr
     - ss_cold_rc_low
     - as in the deck
     - psrr_10k_db 52.494, psrr_100k_db 34.13
     - none
   * - psrr
     - ss_cold_rc_low
     - temp=100
     - psrr_10k_db 57.626, psrr_100k_db 33.911
     - none
   * - quiescent
     - ss_cold_rc_low
     - as in the deck
     - iq_ua 62.751, ripple_mv 0
     - none
   * - noise
     - ss_cold_rc_low
     - iload=50u
     - noise_uvrms 54.1
     - none
   * - startup
     - ss_cold_rc_low
     - as in the deck
     - supply_settle_us 3.8083, enable_settle_us 5.589, late_enable_settle_us 5.589, supply_peak_v 1.3471, dip_peak_v 1.4535
     - none
   * - off_state
     - ss_cold_rc_low
     - as in the deck
     - off_vout_mv 3.9896e-06, off_iq_ua 0.0012389
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=50u
     - error_mv 0.242, pair_vds_mv 458.84
     - none
   * - regulation
     - ff_hot_low_supply
     - iload=2m
     - error_mv -0.081, pair_vds_mv 428.31
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=50u
     - error_mv 0.242, pair_vds_mv 458.84
     - none
   * - regulation
     - ff_hot_low_supply
     - en_level=1.62 iload=2m
     - error_mv -0.081, pair_vds_mv 428.31
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=-40
     - dropout_mv 245.07
     - none
   * - dropout
     - ff_hot_low_supply
     - temp=100
     - dropout_mv 135.16
     - none
   * - loop
     - ff_hot_low_supply
     - iload=50u
     - phase_margin_deg 51.531, gain_margin_db 24.24, ugf_hz 7.7684e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=100u
     - phase_margin_deg 59.875, gain_margin_db 23.803, ugf_hz 8.7734e+05
     - none
   * - loop
     - ff_hot_low_supply
     - iload=300u
     - phase_margin_deg 75.125, gain_margin_db 21.012, ugf_hz 1.0519e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=1m
     - phase_margin_deg 87.158, gain_margin_db 16.025, ugf_hz 1.2921e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=2m
     - phase_margin_deg 91.944, gain_margin_db 12.887, ugf_hz 1.5261e+06
     - none
   * - loop
     - ff_hot_low_supply
     - iload=0
     - phase_margin_deg 37.768, gain_margin_db 22.144, ugf_hz 5.9054e+05
     - none
   * - load_step
     - ff_hot_low_supply
     - as in the deck
     - undershoot_mv 91.35, no_load_undershoot_mv 138.29
     - none
   * - psrr
     - ff_hot_low_supply
     - as in the deck
     - psrr_10k_db 57.27, psrr_100k_db 34.291
     - none
   * - psrr
     - ff_hot_low_supply
     - temp=100
     - psrr_10k_db 57.27, psrr_100k_db 34.291
     - none
   * - quiescent
     - ff_hot_low_supply
     - as in the deck
     - iq_ua 66.739, ripple_mv 0
     - none
   * - noise
     - ff_hot_low_supply
     - iload=50u
     - noise_uvrms 78.056
     - none
   * - startup
     - ff_hot_low_supply
     - as in the deck
     - supply_settle_us 3.9258, enable_settle_us 3.4284, late_enable_settle_us 3.4284, supply_peak_v 1.2615, dip_peak_v 1.4622
     - none
   * - off_state
     - ff_hot_low_supply
     - as in the deck
     - off_vout_mv 0.058631, off_iq_ua 0.33041
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=50u
     - error_mv 0.079, pair_vds_mv 626.56
     - none
   * - regulation
     - ff_cold_high_supply
     - iload=2m
     - error_mv -0.01, pair_vds_mv 599.22
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=50u
     - error_mv 0.079, pair_vds_mv 626.56
     - none
   * - regulation
     - ff_cold_high_supply
     - en_level=1.62 iload=2m
     - error_mv -0.01, pair_vds_mv 599.22
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=-40
     - dropout_mv 245.07
     - none
   * - dropout
     - ff_cold_high_supply
     - temp=100
     - dropout_mv 135.16
     - none
   * - loop
     - ff_cold_high_supply
     - iload=50u
     - phase_margin_deg 57.147, gain_margin_db 22.691, ugf_hz 9.475e+05
     - none
   * - loop
     - ff_cold_high_supply
     - iload=100u
     - phase_margin_deg 65.356, gain_margin_db 21.896, ugf_hz 1.052e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=300u
     - phase_margin_deg 78.713, gain_margin_db 18.906, ugf_hz 1.2429e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=1m
     - phase_margin_deg 89.046, gain_margin_db 13.896, ugf_hz 1.6e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=2m
     - phase_margin_deg 94.087, gain_margin_db 10.587, ugf_hz 2.0043e+06
     - none
   * - loop
     - ff_cold_high_supply
     - iload=0
     - phase_margin_deg 42.164, gain_margin_db 21.896, ugf_hz 7.3605e+05
     - none
   * - load_step
     - ff_cold_high_supply
     - as in the deck
     - undershoot_mv 55.172, no_load_undershoot_mv 86.691
     - none
   * - psrr
     - ff_cold_high_supply
     - as in the deck
     - psrr_10k_db 65.312, psrr_100k_db 35.927
     - none
   * - psrr
     - ff_cold_high_supply
     - temp=100
     - psrr_10k_db 64.686, psrr_100k_db 34.96
     - none
   * - quiescent
     - ff_cold_high_supply
     - as in the deck
     - iq_ua 63.36, ripple_mv 0
     - none
   * - noise
     - ff_cold_high_supply
     - iload=50u
     - noise_uvrms 53.543
     - none
   * - startup
     - ff_cold_high_supply
     - as in the deck
     - supply_settle_us 1.9118, enable_settle_us 4.1446, late_enable_settle_us 4.1446, supply_peak_v 1.3618, dip_peak_v 1.5471
     - none
   * - off_state
     - ff_cold_high_supply
     - as in the deck
     - off_vout_mv 0.00014782, off_iq_ua 0.0026779
     - none

Commands:

- ``signoff sim bench/crossings.toml regulation --corner ss_hot_rc_high --samples 0 -j 4 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_hot_rc_high --samples 0 -j 4``
- ``signoff sim bench/crossings.toml loop --corner ss_hot_rc_high --samples 0 -j 4``
- ``signoff sim bench/crossings.toml load_step --corner ss_hot_rc_high --samples 0 -j 4``
- ``signoff sim bench/crossings.toml psrr --corner ss_hot_rc_high --samples 0 -j 4``
- ``signoff sim bench/crossings.toml quiescent --corner ss_hot_rc_high --samples 0 -j 4``
- ``signoff sim bench/crossings.toml noise --corner ss_hot_rc_high --samples 0 -j 4 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_hot_rc_high --samples 0 -j 4``
- ``signoff sim bench/crossings.toml off_state --corner ss_hot_rc_high --samples 0 -j 4``
- ``signoff sim bench/crossings.toml regulation --corner ss_cold_rc_low --samples 0 -j 4 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ss_cold_rc_low --samples 0 -j 4``
- ``signoff sim bench/crossings.toml loop --corner ss_cold_rc_low --samples 0 -j 4``
- ``signoff sim bench/crossings.toml load_step --corner ss_cold_rc_low --samples 0 -j 4``
- ``signoff sim bench/crossings.toml psrr --corner ss_cold_rc_low --samples 0 -j 4``
- ``signoff sim bench/crossings.toml quiescent --corner ss_cold_rc_low --samples 0 -j 4``
- ``signoff sim bench/crossings.toml noise --corner ss_cold_rc_low --samples 0 -j 4 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ss_cold_rc_low --samples 0 -j 4``
- ``signoff sim bench/crossings.toml off_state --corner ss_cold_rc_low --samples 0 -j 4``
- ``signoff sim bench/crossings.toml regulation --corner ff_hot_low_supply --samples 0 -j 4 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_hot_low_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml loop --corner ff_hot_low_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml load_step --corner ff_hot_low_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml psrr --corner ff_hot_low_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml quiescent --corner ff_hot_low_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml noise --corner ff_hot_low_supply --samples 0 -j 4 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_hot_low_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml off_state --corner ff_hot_low_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml regulation --corner ff_cold_high_supply --samples 0 -j 4 --at iload=50u,2m``
- ``signoff sim bench/crossings.toml dropout --corner ff_cold_high_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml loop --corner ff_cold_high_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml load_step --corner ff_cold_high_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml psrr --corner ff_cold_high_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml quiescent --corner ff_cold_high_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml noise --corner ff_cold_high_supply --samples 0 -j 4 --at iload=50u``
- ``signoff sim bench/crossings.toml startup --corner ff_cold_high_supply --samples 0 -j 4``
- ``signoff sim bench/crossings.toml off_state --corner ff_cold_high_supply --samples 0 -j 4``
