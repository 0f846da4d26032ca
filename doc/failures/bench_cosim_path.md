# Channel benches ran with no logic (co-simulation file not found)

- Symptom: the first slope run printed held values of 0.39 to 0.86 V that followed no
  photocurrent, HRANGE read 0 at every point, and the slopes were nonsense (dev_pct = 1000, the
  deck's own guard for a point held on the wrong range).
- Cause: the deck changed ngspice's folder to the project root in .control (`cd`), while the
  logic's include names the compiled Icarus file by a link that the sign-off tool places in the
  run's own folder; Icarus could not open it ("Unable to open input file") and every logic
  output stayed at its undefined level. d_cosim does not stop the run for that.
- Fix: the benches no longer change folder. Every channel-level bench checks what the logic
  did (HRANGE of each held value, the final trim code) and voids its figures when the logic did
  not run as planned.
- Run: `signoff sim signoff/filam.toml slope --corner tt` on 2026-12-22, schematic.
