# Scitap crossings

Written by `make crossings` (scitap/crossings.py) from the logs of its
runs, 2026-12-23, on the schematic of the blocks and whatever
layout signoff/scitap.toml names.  Each block's shortest bench, once at
each crossing of the specification's ranges; offset with 3 mismatch samples.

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
  - pos_err_units=-1.38, neg_err_units=1.3868, trimp_code=16, trimn_code=16
  - row fullscale_pos, met on the schematic: -1.38 units (at least -3, at most 3) at x_ss_cold
  - row fullscale_neg, met on the schematic: 1.3868 units (at least -3, at most 3) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml fullscale --corner x_ff_hot_low`, exit 0
  - pos_err_units=-1.8532, neg_err_units=0.1946, trimp_code=16, trimn_code=16
  - row fullscale_pos, met on the schematic: -1.8532 units (at least -3, at most 3) at x_ff_hot_low
  - row fullscale_neg, met on the schematic: 0.1946 units (at least -3, at most 3) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml fullscale --corner x_ss_rc_low`, exit 0
  - pos_err_units=-1.3806, neg_err_units=1.3868, trimp_code=16, trimn_code=16
  - row fullscale_pos, met on the schematic: -1.3806 units (at least -3, at most 3) at x_ss_rc_low
  - row fullscale_neg, met on the schematic: 1.3868 units (at least -3, at most 3) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml fullscale --corner x_ff_rc_high`, exit 0
  - pos_err_units=-0.0582, neg_err_units=-0.6474, trimp_code=16, trimn_code=16
  - row fullscale_pos, met on the schematic: -0.0582 units (at least -3, at most 3) at x_ff_rc_high
  - row fullscale_neg, met on the schematic: -0.6474 units (at least -3, at most 3) at x_ff_rc_high

## loop

- **x_ss_cold**: `signoff sim benches/crossings.toml loop --corner x_ss_cold`, exit 0
  - pm_deg=78.551, pm_clamped_deg=68.638, peak_gain_db=-3.0198, crossing_clamped_states=3, ugf_mhz=60.312
  - row stability, met on the schematic: 78.55057 deg (at least 60) at x_ss_cold
  - row stability_clamped, met on the schematic: 68.63767 deg (at least 60) at x_ss_cold
  - row loop_gain_under_unity, met on the schematic: -3.019845 dB (at most 0) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml loop --corner x_ff_hot_low`, exit 0
  - pm_deg=81.878, pm_clamped_deg=81.559, peak_gain_db=-9.2647, crossing_clamped_states=3, ugf_mhz=54.469
  - row stability, met on the schematic: 81.87794 deg (at least 60) at x_ff_hot_low
  - row stability_clamped, met on the schematic: 81.55937 deg (at least 60) at x_ff_hot_low
  - row loop_gain_under_unity, met on the schematic: -9.264729 dB (at most 0) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml loop --corner x_ss_rc_low`, exit 0
  - pm_deg=81.337, pm_clamped_deg=66.258, peak_gain_db=-0.75852, crossing_clamped_states=3, ugf_mhz=57.418
  - row stability, met on the schematic: 81.33702 deg (at least 60) at x_ss_rc_low
  - row stability_clamped, met on the schematic: 66.25817 deg (at least 60) at x_ss_rc_low
  - row loop_gain_under_unity, met on the schematic: -0.7585205 dB (at most 0) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml loop --corner x_ff_rc_high`, exit 0
  - pm_deg=74.657, pm_clamped_deg=87.659, peak_gain_db=-26.066, crossing_clamped_states=4, ugf_mhz=61.904
  - row stability, met on the schematic: 74.65698 deg (at least 60) at x_ff_rc_high
  - row stability_clamped, met on the schematic: 87.65899 deg (at least 60) at x_ff_rc_high
  - row loop_gain_under_unity, met on the schematic: -26.06645 dB (at most 0) at x_ff_rc_high

## offset

- **x_ss_cold**: `signoff sim benches/crossings.toml offset --corner x_ss_cold --samples 3`, exit 0
  - dv=-1.008e-07..1.62(sigma 0.821), offset_units=0.1875..1.4375(sigma 0.661)
  - row offset_sigma, met on the schematic: 0.6614378 units (at most 1) at x_ss_cold, sigma of 3 samples
- **x_ff_hot_low**: `signoff sim benches/crossings.toml offset --corner x_ff_hot_low --samples 3`, exit 0
  - dv=-4.7328e-06..1.62(sigma 0.806), offset_units=0.1875..1.1875(sigma 0.52)
  - row offset_sigma, met on the schematic: 0.5204165 units (at most 1) at x_ff_hot_low, sigma of 3 samples
- **x_ss_rc_low**: `signoff sim benches/crossings.toml offset --corner x_ss_rc_low --samples 3`, exit 0
  - dv=-6.4131e-07..1.62(sigma 0.821), offset_units=0.1875..1.4375(sigma 0.661)
  - row offset_sigma, met on the schematic: 0.6614378 units (at most 1) at x_ss_rc_low, sigma of 3 samples
- **x_ff_rc_high**: `signoff sim benches/crossings.toml offset --corner x_ff_rc_high --samples 3`, exit 0
  - dv=-7.0738e-08..1.98(sigma 0.917), offset_units=0.1875..1.0625(sigma 0.473)
  - row offset_sigma, met on the schematic: 0.4732424 units (at most 1) at x_ff_rc_high, sigma of 3 samples

## blk_bias

- **x_ss_cold**: `signoff sim benches/crossings.toml blk_bias --corner x_ss_cold`, exit 0
  - nr_fin=0.63517, vbp_fin=0.48375, vcp_fin=0.40571, vbn_fin=0.73914, vcn_fin=1.0017, t_nr=4.1754e-07, t_vbp=4.2301e-07, t_vcp=4.7447e-07, t_vbn=4.8066e-07, t_vcn=4.852e-07, iboost=-0.0003049, irun=-0.00024037, nr_settle_ns=217.54, vbp_settle_ns=223.01, vcp_settle_ns=274.47, vbn_settle_ns=280.66, vcn_settle_ns=285.2, settle_ns=285.2, idd_boost_ua=304.9, idd_run_ua=240.37
  - row bias_settle, met on the schematic: 285.1957 ns (at most 400) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml blk_bias --corner x_ff_hot_low`, exit 0
  - nr_fin=0.48182, vbp_fin=0.72861, vcp_fin=0.58946, vbn_fin=0.63457, vcn_fin=0.92204, t_nr=4.1532e-07, t_vbp=2.7473e-07, t_vcp=4.5497e-07, t_vbn=4.7911e-07, t_vcn=4.8429e-07, iboost=-0.00036058, irun=-0.00024388, nr_settle_ns=215.32, vbp_settle_ns=74.73, vcp_settle_ns=254.97, vbn_settle_ns=279.11, vcn_settle_ns=284.29, settle_ns=284.29, idd_boost_ua=360.58, idd_run_ua=243.88
  - row bias_settle, met on the schematic: 284.2918 ns (at most 400) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml blk_bias --corner x_ss_rc_low`, exit 0
  - nr_fin=0.63517, vbp_fin=0.48375, vcp_fin=0.40571, vbn_fin=0.73914, vcn_fin=1.0017, t_nr=4.145e-07, t_vbp=4.1222e-07, t_vcp=4.7215e-07, t_vbn=4.6748e-07, t_vcn=4.2881e-07, iboost=-0.00036025, irun=-0.00024037, nr_settle_ns=214.5, vbp_settle_ns=212.22, vcp_settle_ns=272.15, vbn_settle_ns=267.48, vcn_settle_ns=228.81, settle_ns=272.15, idd_boost_ua=360.25, idd_run_ua=240.37
  - row bias_settle, met on the schematic: 272.1497 ns (at most 400) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml blk_bias --corner x_ff_rc_high`, exit 0
  - nr_fin=0.47974, vbp_fin=1.0883, vcp_fin=0.94538, vbn_fin=0.63518, vcn_fin=0.92404, t_nr=4.1418e-07, t_vbp=4.0907e-07, t_vcp=4.1807e-07, t_vbn=4.6405e-07, t_vcn=4.2221e-07, iboost=-0.00040839, irun=-0.00024962, nr_settle_ns=214.18, vbp_settle_ns=209.07, vcp_settle_ns=218.07, vbn_settle_ns=264.05, vcn_settle_ns=222.21, settle_ns=264.05, idd_boost_ua=408.39, idd_run_ua=249.62
  - row bias_settle, met on the schematic: 264.0452 ns (at most 400) at x_ff_rc_high

## recovery

- **x_ss_cold**: `signoff sim benches/crossings.toml recovery --corner x_ss_cold`, exit 0
  - trimp_code=16, trimn_code=16, decide_ns=55.068, deep_ns=55.062
  - row recovery, met on the schematic: 55.068 ns (at most 60) at x_ss_cold
- **x_ss_rc_low**: `signoff sim benches/crossings.toml recovery --corner x_ss_rc_low`, exit 0
  - trimp_code=16, trimn_code=16, decide_ns=55.068, deep_ns=54.948
  - row recovery, met on the schematic: 55.0681 ns (at most 60) at x_ss_rc_low

## decide

- **x_ss_cold**: `signoff sim benches/crossings.toml decide --corner x_ss_cold`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met on the schematic: 0 decisions (at most 0) at x_ss_cold
  - row function, met on the schematic: 0 decisions (at most 0) at x_ss_cold
- **x_ff_hot_low**: `signoff sim benches/crossings.toml decide --corner x_ff_hot_low`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met on the schematic: 0 decisions (at most 0) at x_ff_hot_low
  - row function, met on the schematic: 0 decisions (at most 0) at x_ff_hot_low
- **x_ss_rc_low**: `signoff sim benches/crossings.toml decide --corner x_ss_rc_low`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met on the schematic: 0 decisions (at most 0) at x_ss_rc_low
  - row function, met on the schematic: 0 decisions (at most 0) at x_ss_rc_low
- **x_ff_rc_high**: `signoff sim benches/crossings.toml decide --corner x_ff_rc_high`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met on the schematic: 0 decisions (at most 0) at x_ff_rc_high
  - row function, met on the schematic: 0 decisions (at most 0) at x_ff_rc_high
- **x_vdda_hi**: `signoff sim benches/crossings.toml decide --corner x_vdda_hi`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met on the schematic: 0 decisions (at most 0) at x_vdda_hi
  - row function, met on the schematic: 0 decisions (at most 0) at x_vdda_hi
- **x_vdda_lo**: `signoff sim benches/crossings.toml decide --corner x_vdda_lo`, exit 0
  - trimp_code=16, trimn_code=16, wrong_3u=0, wrong_6u=0
  - row function_tt, met on the schematic: 0 decisions (at most 0) at x_vdda_lo
  - row function, met on the schematic: 0 decisions (at most 0) at x_vdda_lo

## pd

- **x_vdda_hi**: `signoff sim benches/crossings.toml pd --corner x_vdda_hi`, exit 0
  - iq1=-8.3694e-08, iq2=-8.3472e-08, iq1_na=83.694, iq2_na=83.472, iq_na=83.694
  - row pd_current, met on the schematic: 83.69355 nA (at most 500) at x_vdda_hi temp=85
- **x_vdda_lo**: `signoff sim benches/crossings.toml pd --corner x_vdda_lo`, exit 0
  - iq1=-2.5447e-08, iq2=-2.6387e-08, iq1_na=25.447, iq2_na=26.387, iq_na=26.387
  - row pd_current, met on the schematic: 26.38707 nA (at most 500) at x_vdda_lo temp=85

## power

- **x_vdda_hi**: `signoff sim benches/crossings.toml power --corner x_vdda_hi`, exit 0
  - iavg=-0.0002277, iavg_ua=227.7
  - row mean_current, met on the schematic: 227.6979 uA (at most 320) at x_vdda_hi
- **x_vdda_lo**: `signoff sim benches/crossings.toml power --corner x_vdda_lo`, exit 0
  - iavg=-0.00022076, iavg_ua=220.76
  - row mean_current, met on the schematic: 220.7641 uA (at most 320) at x_vdda_lo

## Failures and misses

- none
