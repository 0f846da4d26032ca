# filam_tia_core layout: half of Cc and Cf1 unconnected

- Symptom: the first extraction of the drawn core failed LVS: "cap_mim_m3_1: 6 in the layout, 4
  in the schematic (parallel ones as one); 35 nets in the layout, 31 in the schematic", with
  unmatched top-plate and bottom-plate nets.
- Cause: for an nx = 2, ny = 2 array the kit's cap_mim_m3_1 generator joins the units of each
  column (top plates by a metal4 strap, bottom plates by a via3 strip) but not the two columns;
  the script took only the right column up to the channel.
- Fix: each column's top-plate strap and bottom-plate strip rise to their tracks on their own.
- Run: `signoff extract signoff/filam_tia.toml filam_tia_core`, 2026-12-22.
