# tia_op: no operating point of the op-amp's devices with the core extracted

- Symptom: with `filam_tia_core` extracted, `tia_op` stopped with 104 ngspice errors "no such
  device or model name m.xch.xtia.xcore.xmt.msky130_fd_pr__pfet_01v8" and gave no
  `min_headroom_mv`.
- Cause: the extracted netlist keeps the schematic's net names but numbers its devices (X0,
  X1, ...); the sign-off's own help says so ("Devices are renumbered, so @m...[gm] needs
  --schematic"). A bench that reads a device's vds and vdsat by name reads nothing.
- Fix: the bench reads each op-amp device through a replica: one finger of the same model and
  size, held by voltage-controlled sources at the original's four terminal voltages (net names
  survive extraction), so V_DS and V_DSsat are the original's. On the first cut's schematic the
  replicas gave 84.857 mV at ss_cold with the same node voltages as the devices' own record
  (85 mV, `doc/runs/tia_op.md`); the drawn core now gives 97.435 mV on its schematic and on its
  extraction alike. The input mirror's devices (`xaicm.xcore.*`)
  are still read by name and need the same once that core is extracted.
- Run: `signoff sim build/tia/try.toml tia_op --corner tt -j 1`, 2026-12-22.
