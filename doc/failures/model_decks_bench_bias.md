# model parameter decks: bench sources in place of the channel's own connections

- Symptom: with IB_CMP at 0.1 uA instead of 1 uA, or IB_DAC doubled, or the Kelvin sense lost,
  the transistor channel moved and `params.txt` stayed byte-identical (design review E6). Once
  the decks took the channel's connections, the DAC's full scale at tt read 616.3 nA against the
  632 nA of the committed file, 2.5 % less, and FA and FB sat at 0.236 V, not the deck's 0.3 V.
- Cause: `benches/model/dac.sp` sank an ideal 0.5 uA from IB_DAC (filam_bias gives 489 nA at
  tt), `benches/comp_mc.sp` biased the comparator from its own two-transistor mirror, and
  `benches/model/tia.sp` instantiated the core with its sense ports tied by the deck and fed
  SUM, FA and FB from ideal sources, so no change to filam_bias, the wrapper or the mirror
  reached a parameter.
- Fix: `benches/model/front.inc` instantiates the channel's blocks as `spice/filam_channel.spice`
  connects them (filam_bias, the wrappers, the DAC, S/H and comparator, the wire loads), with
  0 V ammeters in SUM, FA and FB; model_aicm, model_tia and model_sh run on it, model_dac and
  comp_mc take their bias from filam_bias, and the DAC's outputs sit at the folding-node
  voltages that model_tia prints. A whole-channel operating point per DAC code took 181 s for
  the 128 codes (every point needs gmin stepping), so model_dac stays the DAC alone: at codes
  0, 1, 31, 32 and 63 it gave the whole channel's currents within 0.011 nA.
  `tests/scripts/test_model_bench.py` holds front.inc to the top netlist; the fault
  `bias_dac_one_unit` moves the DAC table and fails model_cal_r3.
- Run: scratch decks through the model bench's composition at tt (header and cells of
  `signoff sim signoff/filam.toml model --corner tt`), 2026-12-23; then the model bench at the
  three corners.
