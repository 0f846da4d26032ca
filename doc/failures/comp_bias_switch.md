# filam_comp: bias diode starved by its own enable switch

- Symptom: IB_CMP sat at 2 mV in `comp` at tt; the preamplifier ran on a fraction of 1 uA.
- Cause: the first cut had a standard pfet_01v8 diode (V_SG 1.1 to 1.23 V at 1 uA, |V_T| near
  1 V) and a standard pfet enable switch between the diode and IB_CMP with its n-well on VDD;
  with PB near 0.6 V the switch had neither the V_SG nor the threshold to pass 1 uA.
- Fix: bias diode, tail and sink reference on pfet_01v8_lvt units (V_SG 0.52 to 0.78 V), and an
  nfet_01v8 enable switch (gate at EN, V_GS = V_SG of the diode).
- Run: `signoff sim signoff/filam.toml comp --corner tt`; `i_on_ua` went from 0.15 to 2.4.
