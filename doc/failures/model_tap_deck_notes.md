# model_tap: ngspice's own notes cut a printed figure in two

- Symptom: the model bench stopped at ss_cold in CI: "tap: figures missing: tapf_26"; the log
  read `tapf_26 = 0.1Note: Starting dynamic gmin stepping`.
- Cause: the deck echoed each tap's figure right after its operating point; at ss_cold the
  operating point of code 26 needed gmin stepping, and ngspice's note, written on another stream,
  landed inside the echoed line.
- Fix: the deck keeps the 65 figures in a list and prints them after the last operating point.
- Run: `.ci/run` on a clean clone of 22fb071, 2026-12-23 15:32 to 16:07 UTC; then
  `signoff sim` of the deck at ss_cold, 65 figures.
