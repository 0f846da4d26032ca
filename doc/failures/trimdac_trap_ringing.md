# Trim DAC carry transient: slow numerical tail with trapezoidal integration

- Symptom: a transient of the 31 -> 32 carry (now `benches/trimdac_glitch.sp`, then without
  its `.option method=gear`) at tt read I(FB) = 231 nA 40 us after the edge instead of 310,
  with a matching extra supply current and tens of nA in the 1 kOhm code inputs, decaying
  over tens of us, while every node voltage stood still to six digits.
- Cause: numerical, not circuit: the default trapezoidal rule leaves a slowly decaying
  error current after the fast edges on the long (L = 20 um) devices. A current that large
  through 1 kOhm with no voltage change has no physical source.
- Fix: `.option method=gear` in the DAC's transient benches. With it the step is 19.96 nA
  and settles to 0.1 LSB in 27 ns. Transients of the whole channel that switch this DAC
  should use gear integration, or check that the DAC's output current settles.
