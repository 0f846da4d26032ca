# tia_op: no operating point with the input mirror's core extracted

- Symptom: with both cores extracted, `tia_op` stopped at every corner with "singular matrix:
  check node xch.xaicm.xcore.k1" and "Transient op failed, timestep too small"; no headroom was
  printed.
- Cause: the bench reads each device through a replica held at the original's node voltages.
  The keep-alive stacks' middle nodes K1..K4 carried no label in the layout, so the extracted
  netlist named them net_...; the replica's sensing source then created a node K1 of its own,
  connected to nothing.
- Fix: `layout/filam_aicm_core.tcl` labels each stack's middle node on its metal3 jog with its
  schematic name (K0..K4, labels only, not ports). LVS still matches.
- Run: `signoff sim signoff/filam.toml tia_op --corner tt,ss_cold,ff_hot`, 2026-12-22, extracted
  cores: failed before the labels, 79.8 to 106.9 mV headroom after (row tia_headroom, at least 50).
