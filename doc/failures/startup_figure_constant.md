# channel bench: the start-up figure was a constant

- Symptom: `benches/channel.sp` printed t_first_us = 859 whenever the held value at 869 us
  equalled the settled one, and never looked at READY. With RST_N released at 250 us, READY rose
  at 860 us and the first calibrated hold was at 1059 us, yet the bench would still print 859.
- Cause: the hold times were typed in from the bench's nominal timeline instead of measured.
- Fix: the bench measures READY's rising edge, the SAMPLE falls after it, and the held value
  10 us after each; t_first_us is the first of those holds within 1 % of the settled (third)
  one, counted from the start of the supply ramp, and -1 if READY never rises. The reset
  release is the fixture's parameter trst.
- Run: `signoff sim signoff/filam.toml channel --corner tt --at iph=1u --at trst=250u`,
  2026-12-22, schematic: READY at 860.0 us, t_first_us = 1059.0 (the row's 1000 us missed, as
  it must be with that reset); with the fixture's 50 us, 859.0 us.
