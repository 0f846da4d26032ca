# filam_tia_core layout: the trim row's joins off its strips

- Symptom: the first extraction with the gain trim failed LVS: "155 nets in the layout, 156 in
  the schematic; port VSS also has 1 nfet_01v8 source/drain, 1 pfet_01v8 source/drain, 2
  res_high_po end", with P0 .. P63 unmatched.
- Cause: the script placed the trim row from a guessed offset of its guard ring to the cell's
  edge and then took the row's centre as the array's, so every metal1 join, tap line and the
  dummies' VSS bars were drawn off the strips they were meant for; P63's join reached the
  dummies' heads.
- Fix: the row is moved by its read-back centre onto the array's centre (the tap columns are
  derived from that centre), and the script prints a warning if the two differ by more than
  3 nm.
- Run: `signoff extract signoff/filam_tia.toml filam_tia_core`, 2026-12-23 14:30 UTC.
