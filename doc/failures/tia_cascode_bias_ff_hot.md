# Op-amp input pair in triode at ff_hot (folding nodes too high)

- Symptom: in the first operating point of the transimpedance stage at ff, 70 C, 1.98 V the
  folding node FB sat at 0.99 V and the pair's common source at 1.00 V: the SNS-side pair
  device had 10 mV across it (triode). At tt the margin was only 0.38 V.
- Cause: the NMOS cascode gate VCN came from a stack of two diodes (a copy of the folding sink
  under a copy of the cascode), which put the folding nodes one whole V_GS (0.55 to 1.0 V) above
  VSS, while the lvt pair's source falls to ~1.0 V at the fast corner.
- Fix: VCN from a single diode of W/L = 1/8 at 1 uA (about 50 times the cascodes' current
  density): the folding nodes now sit at 0.21 to 0.22 V at all three corners, 85 mV above the
  sinks' V_DSsat, and the pair keeps 0.9 V.
- Run: ngspice .op of bias + input mirror + transimpedance stage at tt, ss (0 C, 1.62 V) and
  ff (70 C, 1.98 V) on 2026-12-22, schematic; now covered by `signoff sim signoff/filam.toml
  tia_op --corner ff_hot` (row tia_headroom).
