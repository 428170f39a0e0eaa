# Scitap crossings

Written by `make crossings` (scitap/crossings.py) from the logs of its
runs, 2026-12-24, on commit 20303c6, with the layouts (extracted)
and schematics that signoff/scitap.toml names.  Each block's shortest bench, once at
each crossing of the ranges; offset with 3 mismatch samples.

| crossing | corner |
|---|---|
| x_ss_cold | ss, -40 C, 1.62 V, typical passives |
| x_ff_hot_low | ff, 85 C, 1.62 V, low res and cap |
| x_ss_rc_low | ss, -40 C, 1.62 V, low res and cap |
| x_ff_rc_high | ff, 85 C, 1.98 V, high res and cap |
| x_vdda_hi | tt, 27 C, vdda 1.98 V, vdd_logic 1.62 V |
| x_vdda_lo | tt, 27 C, vdda 1.62 V, vdd_logic 1.98 V |

## fullscale

- **x_ss_cold**: `signoff sim benches/crossings.toml fullscale --corner x_ss_cold`, exit 0
  - pos_err_units=-1.6328, neg_err_units=1.46, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -1.6328 units (at least -3, at most 3) at x_ss_cold
  - row fullscale_neg, met: 1.46 units (at least -3, at most 3) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml fullscale --corner x_ff_hot_low`, exit 0
  - pos_err_units=-2.4662, neg_err_units=0.3808, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -2.4662 units (at least -3, at most 3) at x_ff_hot_low
  - row fullscale_neg, met: 0.3808 units (at least -3, at most 3) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml fullscale --corner x_ss_rc_low`, exit 0
  - pos_err_units=-1.6336, neg_err_units=1.46, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -1.6336 units (at least -3, at most 3) at x_ss_rc_low
  - row fullscale_neg, met: 1.46 units (at least -3, at most 3) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml fullscale --corner x_ff_rc_high`, exit 0
  - pos_err_units=-0.1984, neg_err_units=-0.5476, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -0.1984 units (at least -3, at most 3) at x_ff_rc_high
  - row fullscale_neg, met: -0.5476 units (at least -3, at most 3) at x_ff_rc_high

## loop

- **x_ss_cold**: `signoff sim benches/crossings.toml loop --corner x_ss_cold`, exit 0
  - pm_deg=80.712, pm_clamped_deg=68.459, peak_gain_db=-1.8494, crossing_clamped_states=3, ugf_mhz=46.327
  - row stability, met: 80.71173 deg (at least 60) at x_ss_cold
  - row stability_clamped, met: 68.45877 deg (at least 60) at x_ss_cold
  - row loop_gain_under_unity, met: -1.849435 dB (at most 0) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml loop --corner x_ff_hot_low`, exit 0
  - pm_deg=83.676, pm_clamped_deg=81.119, peak_gain_db=-10.674, crossing_clamped_states=3, ugf_mhz=44.311
  - row stability, met: 83.6765 deg (at least 60) at x_ff_hot_low
  - row stability_clamped, met: 81.11932 deg (at least 60) at x_ff_hot_low
  - row loop_gain_under_unity, met: -10.67378 dB (at most 0) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml loop --corner x_ss_rc_low`, exit 0
  - pm_deg=83.755, pm_clamped_deg=66.291, peak_gain_db=-2.6106, crossing_clamped_states=3, ugf_mhz=43.846
  - row stability, met: 83.75493 deg (at least 60) at x_ss_rc_low
  - row stability_clamped, met: 66.29106 deg (at least 60) at x_ss_rc_low
  - row loop_gain_under_unity, met: -2.610555 dB (at most 0) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml loop --corner x_ff_rc_high`, exit 0
  - pm_deg=75.959, pm_clamped_deg=88.031, peak_gain_db=-27.452, crossing_clamped_states=4, ugf_mhz=50.556
  - row stability, met: 75.95949 deg (at least 60) at x_ff_rc_high
  - row stability_clamped, met: 88.03149 deg (at least 60) at x_ff_rc_high
  - row loop_gain_under_unity, met: -27.45215 dB (at most 0) at x_ff_rc_high

## offset

- **x_ss_cold**: `signoff sim benches/crossings.toml offset --corner x_ss_cold --samples 3`, exit 0
  - dv=-9.2899e-08..1.62(sigma 0.707), offset_units=0.0625..0.3125(sigma 0.125)
  - row offset_sigma, met: 0.125 units (at most 1) at x_ss_cold, sigma of 3 samples
- **x_ff_hot_low**: `signoff sim benches/crossings.toml offset --corner x_ff_hot_low --samples 3`, exit 0
  - dv=-1.3329e-08..1.62(sigma 0.707), offset_units=0.0625..0.1875(sigma 0.0722)
  - row offset_sigma, met: 0.07216878 units (at most 1) at x_ff_hot_low, sigma of 3 samples
- **x_ss_rc_low**: `signoff sim benches/crossings.toml offset --corner x_ss_rc_low --samples 3`, exit 0
  - dv=-9.2605e-08..1.62(sigma 0.707), offset_units=0.0625..0.3125(sigma 0.125)
  - row offset_sigma, met: 0.125 units (at most 1) at x_ss_rc_low, sigma of 3 samples
- **x_ff_rc_high**: `signoff sim benches/crossings.toml offset --corner x_ff_rc_high --samples 3`, exit 1, **no figures: the run failed**
  - dv=-3.7028e-07..1.98(sigma 0.917), offset_units=0.1875
  - row offset_sigma, not measured: all 3 samples at x_ff_rc_high gave the same, so nothing shows that mismatch acts: set no seed in the bench, and print an analog quantity beside a count

## blk_bias

- **x_ss_cold**: `signoff sim benches/crossings.toml blk_bias --corner x_ss_cold`, exit 0
  - nr_fin=0.63541, vbp_fin=0.4831, vcp_fin=0.41682, vbn_fin=0.73925, vcn_fin=0.98171, t_nr=4.2591e-07, t_vbp=4.7615e-07, t_vcp=5.0954e-07, t_vbn=5.0073e-07, t_vcn=5.026e-07, iboost=-0.00032169, irun=-0.00023878, nr_settle_ns=225.91, vbp_settle_ns=276.15, vcp_settle_ns=309.54, vbn_settle_ns=300.73, vcn_settle_ns=302.6, settle_ns=309.54, idd_boost_ua=321.69, idd_run_ua=238.78
  - row bias_settle, met: 309.539 ns (at most 400) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml blk_bias --corner x_ff_hot_low`, exit 0
  - nr_fin=0.48187, vbp_fin=0.7284, vcp_fin=0.60188, vbn_fin=0.6346, vcn_fin=0.89919, t_nr=4.0117e-07, t_vbp=4.2046e-07, t_vcp=4.4386e-07, t_vbn=4.5939e-07, t_vcn=4.5244e-07, iboost=-0.00041706, irun=-0.00024233, nr_settle_ns=201.17, vbp_settle_ns=220.46, vcp_settle_ns=243.86, vbn_settle_ns=259.39, vcn_settle_ns=252.44, settle_ns=259.39, idd_boost_ua=417.06, idd_run_ua=242.33
  - row bias_settle, met: 259.3878 ns (at most 400) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml blk_bias --corner x_ss_rc_low`, exit 0
  - nr_fin=0.63541, vbp_fin=0.4831, vcp_fin=0.41682, vbn_fin=0.73925, vcn_fin=0.98171, t_nr=4.2243e-07, t_vbp=4.6471e-07, t_vcp=5.0381e-07, t_vbn=4.9257e-07, t_vcn=4.4305e-07, iboost=-0.00035882, irun=-0.00023878, nr_settle_ns=222.43, vbp_settle_ns=264.71, vcp_settle_ns=303.81, vbn_settle_ns=292.57, vcn_settle_ns=243.05, settle_ns=303.81, idd_boost_ua=358.82, idd_run_ua=238.78
  - row bias_settle, met: 303.8062 ns (at most 400) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml blk_bias --corner x_ff_rc_high`, exit 0
  - nr_fin=0.47978, vbp_fin=1.0881, vcp_fin=0.95783, vbn_fin=0.63528, vcn_fin=0.90123, t_nr=3.1793e-07, t_vbp=4.2324e-07, t_vcp=4.553e-07, t_vbn=4.057e-07, t_vcn=4.9667e-07, iboost=-0.00048167, irun=-0.00024818, nr_settle_ns=117.93, vbp_settle_ns=223.24, vcp_settle_ns=255.3, vbn_settle_ns=205.7, vcn_settle_ns=296.67, settle_ns=296.67, idd_boost_ua=481.67, idd_run_ua=248.18
  - row bias_settle, met: 296.6729 ns (at most 400) at x_ff_rc_high

## recovery

- **x_ss_cold**: `signoff sim benches/crossings.toml recovery --corner x_ss_cold`, exit 0
  - trimp_code=16, trimn_code=16, decide_ns=56.608, deep_ns=56.61, xy_unit_mv=6.2409, settle_ns=36.624, deep_settle_ns=42.59
  - row recovery, met: 56.6083 ns (at most 60) at x_ss_cold
- **x_ss_rc_low**: `signoff sim benches/crossings.toml recovery --corner x_ss_rc_low`, exit 0
  - trimp_code=16, trimn_code=16, decide_ns=56.608, deep_ns=56.61, xy_unit_mv=6.2366, settle_ns=36.378, deep_settle_ns=42.452
  - row recovery, met: 56.6082 ns (at most 60) at x_ss_rc_low

## decide

- **x_ss_cold**: `signoff sim benches/crossings.toml decide --corner x_ss_cold`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met: 0 decisions (at most 0) at x_ss_cold
  - row function, met: 0 decisions (at most 0) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml decide --corner x_ff_hot_low`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met: 0 decisions (at most 0) at x_ff_hot_low
  - row function, met: 0 decisions (at most 0) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml decide --corner x_ss_rc_low`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met: 0 decisions (at most 0) at x_ss_rc_low
  - row function, met: 0 decisions (at most 0) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml decide --corner x_ff_rc_high`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met: 0 decisions (at most 0) at x_ff_rc_high
  - row function, met: 0 decisions (at most 0) at x_ff_rc_high
- **x_vdda_hi**: `signoff sim benches/crossings.toml decide --corner x_vdda_hi`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met: 0 decisions (at most 0) at x_vdda_hi
  - row function, met: 0 decisions (at most 0) at x_vdda_hi
- **x_vdda_lo**: `signoff sim benches/crossings.toml decide --corner x_vdda_lo`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met: 0 decisions (at most 0) at x_vdda_lo
  - row function, met: 0 decisions (at most 0) at x_vdda_lo

## pd

- **x_vdda_hi**: `signoff sim benches/crossings.toml pd --corner x_vdda_hi`, exit 0
  - iq1=-8.6856e-08, iq2=-8.5759e-08, iq1_na=86.856, iq2_na=85.759, iq_na=86.856
  - row pd_current, met: 86.85645 nA (at most 500) at x_vdda_hi temp=85
- **x_vdda_lo**: `signoff sim benches/crossings.toml pd --corner x_vdda_lo`, exit 0
  - iq1=-3.2427e-08, iq2=-3.2384e-08, iq1_na=32.427, iq2_na=32.384, iq_na=32.427
  - row pd_current, met: 32.42723 nA (at most 500) at x_vdda_lo temp=85

## power

- **x_vdda_hi**: `signoff sim benches/crossings.toml power --corner x_vdda_hi`, exit 0
  - iavg=-0.00022617, iavg_ua=226.17
  - row mean_current, met: 226.1678 uA (at most 320) at x_vdda_hi
- **x_vdda_lo**: `signoff sim benches/crossings.toml power --corner x_vdda_lo`, exit 0
  - iavg=-0.00021885, iavg_ua=218.85
  - row mean_current, met: 218.8539 uA (at most 320) at x_vdda_lo

## Failures and misses

- offset at x_ff_rc_high: failed
