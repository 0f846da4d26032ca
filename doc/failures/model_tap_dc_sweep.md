# model_tap as one DC sweep: wrong tap fractions where the tree changes group

- Symptom: `benches/model/tap.sp` rewritten as one DC sweep of a code source (GTRIM's lines as
  B-sources of it), each tap's point starting from the last one's, ran in 13 s against 38 s,
  but read tapf_40, tapf_48 and tapf_56 0.02 to 0.9 % off (tapf_48 0.0804259 against 0.0808205);
  the other taps agreed within 1e-5.
- Cause: those codes change the tree's group line GA, and a point that starts from the last
  one's solution leaves the tree's unselected nodes, held only by off switches, where the last
  point had them; Newton's tolerance (reltol 1e-3 of ~1 V) then stops short on TAP. A cold
  operating point at each code, as the deck had, reads 0.0808205 with reltol 1e-3 and 1e-6 alike.
- Fix: none taken; the deck keeps a cold operating point at each code. It gained KLU and
  noopiter instead (every one of its operating points needs gmin stepping): 40 to 35 s, the same
  figures.
- Run: `scripts/model_bench.py`'s `simulate("tap", ...)` on the tt header and netlist of
  `signoff sim signoff/filam.toml model_records --corner tt`, against the committed deck, and
  both decks with `.option reltol=1e-6`, 2026-12-24.
