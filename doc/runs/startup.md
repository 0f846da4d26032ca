# Start-up: supply ramp to the first calibrated sample

Bench `benches/channel.sp` (schematic, every block, the logic through d_cosim), at tt, 1 uA on
the 150 kOhm range, 2026-12-22. t_first_us is measured: READY's rising edge, then the first
SAMPLE fall after it whose held value is within 1 % of the settled (third) one, from the start
of the supply ramp. Every run here is at the fixture's READY phase (`ts0 = 59u` in
`benches/lib/channel_fixture.inc`): READY rises 1 us after a hold edge, so the first hold after
READY comes almost a whole CLK_S period later, the latest first hold the logic allows.

| Reset release (trst) | READY | holds after READY | held values | t_first_us |
|---|---|---|---|---|
| 50 us (fixture default) | 660.0 us | 859, 1059, 1259 us | 1.0982 V each | 859.0 |
| 250 us | 860.0 us | 1059, 1259, 1459 us | 1.0982 V each | 1059.0 (misses 1000) |

Commands: `signoff sim signoff/filam.toml channel --corner tt --at iph=1u` and the same with
`--at trst=250u`. The second case shows the reset timing that the 1 ms assumes
(`doc/interfaces.md`, "Timing the channel assumes"); it is a recorded run, not a row.

## With the accepted photodiode's top, 5 pF

Bench `benches/channel.sp` with `cpd = 5p`, the channel with the **extracted** input mirror and
transimpedance cores (the other blocks schematic), the input start-up (STUP) in place:
`signoff sim signoff/filam.toml channel --corner ss_cold,ff_hot --at iph=10n,10u --at cpd=5p`,
2026-12-23 08:48 UTC.

| Corner, current | t_first_us | first hold / settled (third) hold | first_err_pct | g_kick_mv |
|---|---|---|---|---|
| ss_cold, 10 nA (R1) | 859.0 | 0.56669 / 0.56670 V | 0.017 % | 2.3 |
| ss_cold, 10 uA (R3) | 859.0 | 1.1698 / 1.1701 V | 0.042 % | 22.1 |
| ff_hot, 10 nA (R1) | 859.0 | 0.55244 / 0.55234 V | 0.178 % | 5.5 |
| ff_hot, 10 uA (R3) | 859.0 | 1.0285 / 1.0285 V | 0.008 % | 25.3 |

At the fixture's READY phase, the latest first hold, the first calibrated sample comes at 859 us
and within 0.2 % of the settled one at both corners and both ends of the range. With CLK_S
falling just after READY the first hold comes about 200 us sooner (one CLK_S period), and under
full light at ss_cold it is still settling: IN is still coming back to VREF from above
(`doc/datasheet/aicm.md`, Start-up). At 10 uA G's release kick reads 22 to 25 mV, but there the
mirror runs near strong inversion, where a mV moves the current far less than at 10 nA, and the
loop is fast: the first hold keeps 0.04 % of it. The rows `release_kick` and
`release_first_hold` judge 10 nA, where the kick matters.
