# Trim DAC supply current 13% high at ff, 70 C

- Symptom: `i_vdd_na = 1287` at ff_hot against 1142 at tt, while the units and the
  reference carried the same current (`signoff sim signoff/filam.toml trimdac --corner ff_hot`).
- Cause: the 14 input inverters used minimum length (L = 0.15 um); their off devices leak
  ~10 nA each at ff, 1.98 V, 70 C.
- Fix: inverters at L = 0.5 um (nfet 0.42 um, pfet 0.84 um wide). `i_vdd_na` at ff_hot is
  now 1141.7; the edges into the largest switch stay at a few ns, far inside the 40 us
  calibration clock period.
