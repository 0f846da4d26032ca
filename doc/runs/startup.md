# Start-up: supply ramp to the first calibrated sample

Bench `benches/channel.sp` (schematic, every block, the logic through d_cosim), at tt, 1 uA on
the 150 kOhm range, 2026-12-22. t_first_us is measured: READY's rising edge, then the first
SAMPLE fall after it whose held value is within 1 % of the settled (third) one, from the start
of the supply ramp.

| Reset release (trst) | READY | holds after READY | held values | t_first_us |
|---|---|---|---|---|
| 50 us (fixture default) | 660.0 us | 859, 1059, 1259 us | 1.0982 V each | 859.0 |
| 250 us | 860.0 us | 1059, 1259, 1459 us | 1.0982 V each | 1059.0 (misses 1000) |

Commands: `signoff sim signoff/filam.toml channel --corner tt --at iph=1u` and the same with
`--at trst=250u`. The second case shows the reset timing that the 1 ms assumes
(`doc/interfaces.md`, "Timing the channel assumes"); it is a recorded run, not a row.
