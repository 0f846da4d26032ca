# model bench: slope pairs across a change of range compared raw volts

- Symptom: the first full sweep of the model at tt gave sweep_slope_pct = 200.5 %. The worst pair
  was 31.6 nA on R1 against 100 nA on R2.
- Cause: `worst_half_decade` took log(V2/V1) of the held values. Across a change of range the
  two values sit on ranges ten times apart in resistance. The slope bench divides each held
  value by its range's nominal resistance first, and the first cut of the model's script did
  not.
- Fix: `scripts/model_figures.py` divides each value by its range's nominal resistance (1.5
  MOhm, 150 kOhm, 15 kOhm) before the pair's slope. A test with R2 reading 10 % low everywhere
  checks that only the pairs across a change of range move, by log10(0.9)/0.5. The same sweep
  then gave 0.51 %, and the transistors' slope bench finds the same pair worst.
- Run: `python3 scripts/model_bench.py --params build/mdev/pp/params.txt --out build/mdev/pp
  --draws 50`, 2026-12-23, model on tt parameters.
