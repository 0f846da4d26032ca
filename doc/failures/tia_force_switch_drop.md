# transimpedance core: the force switches' drop was above its stated bound

- Symptom: the netlist and `doc/datasheet/tia.md` said the force switches keep SUM within 5 mV
  of each resistor's end. The new Kelvin bench (`benches/tia_kelvin.sp`) measured R3's drop at
  44 uA as 5.40 mV at tt and 8.87 mV at ss_cold (4.58 mV at ff_hot), on the extracted core.
- Cause: the 5 mV was an estimate from the switch width, never simulated. SF3 (W = 10 um) reads
  123 Ohm at tt and 202 Ohm at ss_cold.
- Fix: no circuit change. The drop lies outside every gain, because the sense switch reads the
  resistor's end, so the gain rows are untouched. SUM sits that far below V_REF at the top of
  R3. The netlist comment and the datasheet now state the measured 0.5 to 8.9 mV. The new row
  kelvin_sense_r3 (at least 1 mV) guards the Kelvin connection itself.
- Run: `signoff sim signoff/filam_tia.toml tia_kelvin --corner tt` (and ss_cold, ff_hot),
  2026-12-23, extracted.
