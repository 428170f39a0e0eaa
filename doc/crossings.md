# Scitap crossings

Written by `make crossings` (scitap/crossings.py) from the logs of its
runs, 2026-12-24, on commit 1a1e721, with the layouts (extracted)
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
  - pos_err_units=-1.6326, neg_err_units=1.4598, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -1.6326 units (at least -3, at most 3) at x_ss_cold
  - row fullscale_neg, met: 1.4598 units (at least -3, at most 3) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml fullscale --corner x_ff_hot_low`, exit 0
  - pos_err_units=-2.4574, neg_err_units=0.187, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -2.4574 units (at least -3, at most 3) at x_ff_hot_low
  - row fullscale_neg, met: 0.187 units (at least -3, at most 3) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml fullscale --corner x_ss_rc_low`, exit 0
  - pos_err_units=-1.6336, neg_err_units=1.4598, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -1.6336 units (at least -3, at most 3) at x_ss_rc_low
  - row fullscale_neg, met: 1.4598 units (at least -3, at most 3) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml fullscale --corner x_ff_rc_high`, exit 0
  - pos_err_units=-0.1956, neg_err_units=-0.7426, trimp_code=16, trimn_code=16
  - row fullscale_pos, met: -0.1956 units (at least -3, at most 3) at x_ff_rc_high
  - row fullscale_neg, met: -0.7426 units (at least -3, at most 3) at x_ff_rc_high

## loop

- **x_ss_cold**: `signoff sim benches/crossings.toml loop --corner x_ss_cold`, exit 0
  - pm_deg=80.715, pm_clamped_deg=68.408, peak_gain_db=-1.8494, crossing_clamped_states=3, ugf_mhz=46.32
  - row stability, met: 80.71517 deg (at least 60) at x_ss_cold
  - row stability_clamped, met: 68.40825 deg (at least 60) at x_ss_cold
  - row loop_gain_under_unity, met: -1.849443 dB (at most 0) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml loop --corner x_ff_hot_low`, exit 0
  - pm_deg=83.655, pm_clamped_deg=81.099, peak_gain_db=-10.672, crossing_clamped_states=3, ugf_mhz=44.368
  - row stability, met: 83.65475 deg (at least 60) at x_ff_hot_low
  - row stability_clamped, met: 81.0988 deg (at least 60) at x_ff_hot_low
  - row loop_gain_under_unity, met: -10.67169 dB (at most 0) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml loop --corner x_ss_rc_low`, exit 0
  - pm_deg=83.656, pm_clamped_deg=66.292, peak_gain_db=-2.6106, crossing_clamped_states=3, ugf_mhz=43.857
  - row stability, met: 83.65566 deg (at least 60) at x_ss_rc_low
  - row stability_clamped, met: 66.29247 deg (at least 60) at x_ss_rc_low
  - row loop_gain_under_unity, met: -2.610562 dB (at most 0) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml loop --corner x_ff_rc_high`, exit 0
  - pm_deg=75.944, pm_clamped_deg=88.026, peak_gain_db=-27.425, crossing_clamped_states=4, ugf_mhz=50.611
  - row stability, met: 75.94384 deg (at least 60) at x_ff_rc_high
  - row stability_clamped, met: 88.02627 deg (at least 60) at x_ff_rc_high
  - row loop_gain_under_unity, met: -27.42543 dB (at most 0) at x_ff_rc_high

## offset

- **x_ss_cold**: `signoff sim benches/crossings.toml offset --corner x_ss_cold --samples 3`, exit 0
  - dv=-6.222e-08..1.62(sigma 0.806), offset_units=-0.6875..-0.5625(sigma 0.0722)
  - row offset_sigma, met: 0.07216878 units (at most 1) at x_ss_cold, sigma of 3 samples
- **x_ff_hot_low**: `signoff sim benches/crossings.toml offset --corner x_ff_hot_low --samples 3`, exit 0
  - dv=-5.2996e-07..1.62(sigma 0.75), offset_units=-0.5625..-0.3125(sigma 0.144)
  - row offset_sigma, met: 0.1443376 units (at most 1) at x_ff_hot_low, sigma of 3 samples
- **x_ss_rc_low**: `signoff sim benches/crossings.toml offset --corner x_ss_rc_low --samples 3`, exit 0
  - dv=-6.1061e-08..1.62(sigma 0.806), offset_units=-0.6875..-0.5625(sigma 0.0722)
  - row offset_sigma, met: 0.07216878 units (at most 1) at x_ss_rc_low, sigma of 3 samples
- **x_ff_rc_high**: `signoff sim benches/crossings.toml offset --corner x_ff_rc_high --samples 3`, exit 0
  - dv=-1.0419e-07..1.98(sigma 0.956), offset_units=-0.5625..-0.3125(sigma 0.125)
  - row offset_sigma, met: 0.125 units (at most 1) at x_ff_rc_high, sigma of 3 samples

## blk_bias

- **x_ss_cold**: `signoff sim benches/crossings.toml blk_bias --corner x_ss_cold`, exit 0
  - nr_fin=0.63541, vbp_fin=0.4831, vcp_fin=0.41682, vbn_fin=0.73925, vcn_fin=0.98171, t_nr=4.2759e-07, t_vbp=5.8663e-07, t_vcp=5.3573e-07, t_vbn=5.5001e-07, t_vcn=5.6914e-07, iboost=-0.00030423, irun=-0.00023878, nr_settle_ns=227.59, vbp_settle_ns=386.63, vcp_settle_ns=335.73, vbn_settle_ns=350.01, vcn_settle_ns=369.14, settle_ns=386.63, idd_boost_ua=304.23, idd_run_ua=238.78
  - row bias_settle, met: 386.6254 ns (at most 400) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml blk_bias --corner x_ff_hot_low`, exit 0
  - nr_fin=0.48188, vbp_fin=0.7284, vcp_fin=0.60165, vbn_fin=0.63475, vcn_fin=0.89961, t_nr=4.2301e-07, t_vbp=4.2376e-07, t_vcp=4.6964e-07, t_vbn=5.1471e-07, t_vcn=5.2198e-07, iboost=-0.00034273, irun=-0.0002426, nr_settle_ns=223.01, vbp_settle_ns=223.76, vcp_settle_ns=269.64, vbn_settle_ns=314.71, vcn_settle_ns=321.98, settle_ns=321.98, idd_boost_ua=342.73, idd_run_ua=242.6
  - row bias_settle, met: 321.9774 ns (at most 400) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml blk_bias --corner x_ss_rc_low`, exit 0
  - nr_fin=0.63541, vbp_fin=0.4831, vcp_fin=0.41682, vbn_fin=0.73925, vcn_fin=0.98171, t_nr=4.2514e-07, t_vbp=5.5089e-07, t_vcp=5.1528e-07, t_vbn=5.3242e-07, t_vcn=5.4533e-07, iboost=-0.00035859, irun=-0.00023878, nr_settle_ns=225.14, vbp_settle_ns=350.89, vcp_settle_ns=315.28, vbn_settle_ns=332.42, vcn_settle_ns=345.33, settle_ns=350.89, idd_boost_ua=358.59, idd_run_ua=238.78
  - row bias_settle, met: 350.8886 ns (at most 400) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml blk_bias --corner x_ff_rc_high`, exit 0
  - nr_fin=0.47978, vbp_fin=1.0881, vcp_fin=0.95759, vbn_fin=0.63543, vcn_fin=0.90166, t_nr=4.1656e-07, t_vbp=4.1475e-07, t_vcp=4.2912e-07, t_vbn=4.9429e-07, t_vcn=4.3215e-07, iboost=-0.00039214, irun=-0.00024847, nr_settle_ns=216.56, vbp_settle_ns=214.75, vcp_settle_ns=229.12, vbn_settle_ns=294.29, vcn_settle_ns=232.15, settle_ns=294.29, idd_boost_ua=392.14, idd_run_ua=248.47
  - row bias_settle, met: 294.2888 ns (at most 400) at x_ff_rc_high

## recovery

- **x_ss_cold**: `signoff sim benches/crossings.toml recovery --corner x_ss_cold`, exit 0
  - trimp_code=16, trimn_code=16, decide_ns=56.608, deep_ns=56.61, xy_unit_mv=6.2373, settle_ns=36.69, deep_settle_ns=42.636
  - row recovery, met: 56.6083 ns (at most 60) at x_ss_cold
- **x_ss_rc_low**: `signoff sim benches/crossings.toml recovery --corner x_ss_rc_low`, exit 0
  - trimp_code=16, trimn_code=16, decide_ns=56.608, deep_ns=56.61, xy_unit_mv=6.2335, settle_ns=36.446, deep_settle_ns=42.499
  - row recovery, met: 56.6083 ns (at most 60) at x_ss_rc_low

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
  - iq1=-8.7247e-08, iq2=-8.6173e-08, iq1_na=87.247, iq2_na=86.173, iq_na=87.247
  - row pd_current, met: 87.24704 nA (at most 500) at x_vdda_hi temp=85
- **x_vdda_lo**: `signoff sim benches/crossings.toml pd --corner x_vdda_lo`, exit 0
  - iq1=-3.2937e-08, iq2=-3.2916e-08, iq1_na=32.938, iq2_na=32.916, iq_na=32.938
  - row pd_current, met: 32.9375 nA (at most 500) at x_vdda_lo temp=85

## power

- **x_vdda_hi**: `signoff sim benches/crossings.toml power --corner x_vdda_hi`, exit 0
  - iavg=-0.00022617, iavg_ua=226.17
  - row mean_current, met: 226.1652 uA (at most 320) at x_vdda_hi
- **x_vdda_lo**: `signoff sim benches/crossings.toml power --corner x_vdda_lo`, exit 0
  - iavg=-0.00021887, iavg_ua=218.87
  - row mean_current, met: 218.8662 uA (at most 320) at x_vdda_lo

## Failures and misses

- none
