# Sigmas of the model's calibration records (tests/cases/model_mismatch.txt)

Block mismatch runs of the product's blocks at tt, 30 samples each with signoff's fixed seeds,
run by `make model-sigmas` outside CI (its three `signoff sim` commands, each `-j 2`); the
statistics by `scripts/sample_stats.py` over the samples' run logs (sigma with n - 1).
Date: 2026-12-23, 07:08 to 07:17 UTC.

| Term | Bench (netlist) | Figure | Mean | Sigma | Range |
|---|---|---|---|---|---|
| op-amp offset, DAC at code 32 | `benches/model/tia.sp` on `benches/model/front.inc` (extracted cores, schematic bias, DAC, S/H, comparator) | `vos_uv_1` | -0.261 mV | 4.48 mV | -7.35 to +10.93 mV |
| the same on R3 | same | `vos_uv_3` | -0.264 mV | 4.48 mV | |
| trim slope (not drawn) | same | `kt_uv_na_1` | -29.68 uV/nA | 0.77 uV/nA | -31.34 to -28.61 |
| comparator, later decisions | `benches/comp_mc.sp`, biased by filam_bias (schematic) | `vos_mv` | -0.049 mV | 0.126 mV | -0.277 to +0.309 mV |
| comparator, first decision | same | `vos_first_mv` | -0.049 mV | 0.124 mV | -0.270 to +0.301 mV |
| first minus later, sample by sample | same | `vos_first_mv - vos_mv` | 0.0005 mV | 0.0041 mV | |
| dark residual, input-referred | `benches/aicm_mc.sp` (extracted core, filam_bias) | `resid_na` | 0.014 nA | 0.098 nA | -0.257 to +0.184 nA |
| mirror ratio error at 1 uA | same | `ratio_err_pct` | -0.069 % | 0.73 % | -2.04 to +1.12 % |

Commands (as `make model-sigmas` runs them):

    signoff sim benches/mismatch.toml model_tia --corner tt --samples 30 -j 2 --out build/model_sigmas/tia
    signoff sim signoff/filam.toml comp_mc --corner tt --samples 30 -j 2 --out build/model_sigmas/comp
    signoff sim signoff/filam_aicm.toml aicm_mc --corner tt --samples 30 -j 2 --out build/model_sigmas/aicm
    python3 scripts/sample_stats.py build/model_sigmas/tia/spec/model_tia tt vos_uv_1 vos_uv_3
    python3 scripts/sample_stats.py build/model_sigmas/comp/spec/comp_mc tt vos_mv vos_first_mv --diff vos_first_mv-vos_mv
    python3 scripts/sample_stats.py build/model_sigmas/aicm/spec/aicm_mc tt resid_na ratio_err_pct

The runs recorded here were the same commands with other `--out` folders (`build/tiamc30`,
`build/cmc30`, `build/aicmmc30`). CPU: 9.8, about 3 and 0.2 CPU minutes. The comparator's run is
also row comp_offset_sigma's (0.126 mV against 0.131 mV with the bench's own bias mirror);
the DAC unit's sigma is the 31 -> 32 step of `doc/runs/dac_dnl.md`. The first and later
decisions differ by at most comp_mc's bisection step (0.0078 mV) in every sample.
