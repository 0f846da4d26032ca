# Trim DAC unit of L = 30 um: no model

- Symptom: the first `signoff sim signoff/filam.toml trimdac --corner tt` stopped with
  "could not find a valid modelname" on the unit pfet_01v8 with l = 30.
- Cause: the models that signoff loads (the kit's continuous set) end pfet_01v8's longest bin
  at L = 20.2 um.
- Fix: each unit is two L = 20 um devices in series (composite L = 40 um, 1.5 um wide,
  60 um2 of gate); the reference stacks the same way.
