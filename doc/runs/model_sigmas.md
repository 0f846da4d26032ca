# Sigmas of the model's calibration records (tests/cases/model_mismatch.txt)

Block mismatch runs of the product's blocks at tt, 30 samples each with signoff's fixed seeds,
run by `make model-sigmas` outside CI (its three `signoff sim` commands); the
statistics by `scripts/sample_stats.py` over the samples' run logs (sigma with n - 1).
Date: 2026-12-23, 08:20 to 08:22 UTC (`make model-sigmas`, on the design with the input
start-up, the redrawn input mirror and the transimpedance core's own Kelvin tracks).

| Term | Bench (netlist) | Figure | Mean | Sigma | Range |
|---|---|---|---|---|---|
| op-amp offset, DAC at code 32 | `benches/model/tia.sp` on `benches/model/front.inc` (extracted cores, schematic bias, DAC, S/H, comparator) | `vos_uv_1` | +0.053 mV | 3.72 mV | -5.29 to +11.19 mV |
| the same on R3 | same | `vos_uv_3` | +0.049 mV | 3.72 mV | |
| trim slope (not drawn) | same | `kt_uv_na_1` | -29.56 uV/nA | 0.62 uV/nA | |
| comparator, later decisions | `benches/comp_mc.sp`, biased by filam_bias (schematic) | `vos_mv` | +0.005 mV | 0.132 mV | -0.207 to +0.324 mV |
| comparator, first decision | same | `vos_first_mv` | +0.005 mV | 0.129 mV | -0.199 to +0.316 mV |
| first minus later, sample by sample | same | `vos_first_mv - vos_mv` | 0.0000 mV | 0.0058 mV | |
| dark residual, input-referred | `benches/aicm_mc.sp` (extracted core, filam_bias) | `resid_na` | 0.013 nA | 0.075 nA | -0.168 to +0.186 nA |
| mirror ratio error at 1 uA | same | `ratio_err_pct` | +0.008 % | 0.56 % | -0.94 to +1.00 % |

The run before these circuit changes (07:08 to 07:17 UTC, the input mirror's old layout and the
transimpedance core's old Kelvin tracks) read 4.48 mV, 0.126 mV, 0.0041 mV, 0.098 nA and
0.73 %: the extracted devices draw their mismatch in another order when the geometry changes,
and 30 samples bound a sigma only to about +-13 %.

Commands (as `make model-sigmas` runs them):

    signoff sim benches/mismatch.toml model_tia --corner tt --samples 30 -j $(nproc) --out build/model_sigmas/tia
    signoff sim signoff/filam.toml comp_mc --corner tt --samples 30 -j $(nproc) --out build/model_sigmas/comp
    signoff sim signoff/filam_aicm.toml aicm_mc --corner tt --samples 30 -j $(nproc) --out build/model_sigmas/aicm
    python3 scripts/sample_stats.py build/model_sigmas/tia/spec/model_tia tt vos_uv_1 vos_uv_3
    python3 scripts/sample_stats.py build/model_sigmas/comp/spec/comp_mc tt vos_mv vos_first_mv --diff vos_first_mv-vos_mv
    python3 scripts/sample_stats.py build/model_sigmas/aicm/spec/aicm_mc tt resid_na ratio_err_pct

The runs recorded here are these commands: 15 CPU minutes in all, 2.2 minutes on 8 cores. The
comparator's run is also row comp_offset_sigma's (0.132 mV; 0.131 mV with the bench's own bias
mirror before); the DAC unit's sigma is the 31 -> 32 step of `doc/runs/dac_dnl.md`. The first
and later decisions differ by at most two of comp_mc's bisection steps (0.0156 mV) in any
sample.
