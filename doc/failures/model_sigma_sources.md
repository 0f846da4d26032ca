# model calibration records: two sigmas not from a block run of the product's blocks

- Symptom: the calibration records drew the op-amp offset with 3.6 mV, the rms of 10 channel
  samples of offset_raw_r3, and the mirror ratio with 0.51 %, from the mirror's schematic
  (design review E8). The block runs give 4.48 mV (30 samples of model_tia: the stage with the
  channel's bias, DAC and mirror, extracted cores) and 0.73 % (30 samples of aicm_mc on the
  extracted core); the comparator's sigma with filam_bias's own IB_CMP is 0.126 mV, not 0.131.
- Cause: the sigma file cited what was at hand, a channel figure and a schematic run, and no
  check ties a sigma to its run. The ratio draw only rescaled the residual's divisor, since
  every record ran in the dark.
- Fix: each sigma in `tests/cases/model_mismatch.txt` comes from a named 30-sample block run
  (`make model-sigmas`, `scripts/sample_stats.py`, recorded in doc/runs/model_sigmas.md); the
  comparator's first decision is drawn as the later decisions' offset plus the difference of
  the two over the same samples; each record also holds 1 uA on R2, so the ratio term moves a
  printed figure (cal_gain_pct, cal_gain_sigma_pct). At tt the records move from 0.379 to
  0.390 nA (R1) and from 13.7 to 13.8 nA (R3).
- Run: `make model-sigmas` (its three `signoff sim ... --samples 30` runs at tt), 2026-12-23.
