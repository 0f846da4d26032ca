Filam design review record
==========================

The plan was reviewed before any circuit (findings R1 to R10), and a second reading of the plan
against the specification added cases C1 to C4; nothing was simulated in either review. The
first circuit's review (B1 to B5, with 30-sample runs, runs at the crossings and a channel with
randomly timed range changes), the review of the range-timing change that fixed B4 (T1, T2)
and the review of the comparator's offset storage that fixed B1 (T3 to T7, with runs of the
comparator's benches and scratch decks at the three corners and two crossings) follow in the
same table, then the review of the signed-off channel with its drawn cores (E1 to E9: every
netlist, both layout scripts and their extractions, the model and its decks, the logic, with
``.ci/run``, model-bench mutants, logic mutants and a wire-resistance extraction run), the
plan's review after sign-off for the gain trim (P1 to P5, the plan's rows, each with what the
circuit now does) and the review of the chosen gain trim before it was drawn (G1, G2), with G3
to G5 found on the trimmed channel's runs. Each row says what the circuit does about the case
and which bench, row or test covers it. A "row" is a row of ``signoff/filam.toml``, its locked limits or
``benches/mismatch.toml``. Figures of R1 to C4 are from the schematic; figures of B1 to T7
say whether they come from the schematic or from the channel with the extracted input mirror
and transimpedance cores, and name their record in ``doc/runs/`` or a block datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 30 21

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A PMOS common-source output fed from the NMOS-load node of a PMOS-input stage loses its
       standby current at ff, 70 C, 1.98 V and pins OUT high; standard-threshold pairs at
       0.5 V common mode have no tail headroom at ss, 0 C, 1.62 V.
     - breaks slope and gain at the corners
     - Folded cascode: lvt pair into NMOS folding sinks, low-voltage PMOS cascode mirror, its
       VDD-referred output X drives the PMOS output ratioed to the mirror; every pair at
       0.5 V is lvt.
     - bench ``tia_op`` (row ``tia_headroom``, every saturated device at both ends of the swing,
       every corner; ``doc/runs/tia_op.md``); ``loop_tia``, ``channel`` at every corner
   * - R2
     - A series range switch carrying 4 x IPH adds up to 7 % to R3 at ss, 0 C, moving the
       crossing slopes by ~5 %.
     - breaks the slope row
     - Kelvin force and sense switches on every range: the force switch carries the current
       to SUM, the sense switch (no current) feeds the op-amp's inverting input.
     - ``slope`` crossing pairs (BD, CE, EG, FH) at every corner; row ``kelvin_sense_r3`` of
       ``signoff/filam_tia.toml`` (``tia_kelvin``: R3's force-switch drop read beyond it, 4.58
       to 8.87 mV on the extracted core) and its planted fault ``layout_kelvin_sense_to_sum``
       (every sense switch's drain on SUM), caught at every corner (``doc/datasheet/tia.md``)
   * - R3
     - Feedback capacitors sized for 20 to 100 kHz on every range cost up to 0.27 mm2 of MIM
       and load OUT when deselected.
     - area and OUT load
     - Cf1 = 2 pF across R1 only (tau 3 us), Cf2 = 1 pF and Cf3 = 0.5 pF for phase.
     - ``loop_tia`` on each range at both ends (rows ``pm_tia_r1`` .. ``r3``)
   * - R4
     - With SAMPLE = READY & CLK_S, READY can rise mid-track and the first held value starts
       from an uncharged C_H.
     - breaks the start-up row
     - SAMPLE tracks from the first CLK_CAL edge through calibration and release; after READY
       it stays high until the first CLK_S fall, then follows CLK_S.
     - ``channel`` (READY 1 us after a hold edge, first held value against the settled one,
       10 nA, 1 uA, 10 uA, every corner, row ``startup``); RTL test
   * - R5
     - A range change from the asynchronous pins lands at any CLK_S phase and leaves up to
       7 % of error in the next hold.
     - breaks the slope row
     - RANGE passes two flops on CLK_S falls; a code is taken at a hold edge and reaches RSEL
       at the CLK_S rise after it (B4), so a new range settles for the 100 us of tracking
       before the next hold.
     - ``slope`` (pins move 1 us before a CLK_S fall); ``rangehold``; RTL test
   * - R6
     - Release steers MN_out's drain back to SUM and kicks G by 6 to 11 mV, 16 to 29 % of the
       mirror current at 10 nA.
     - degrades slope margin at 10 nA
     - Four release cycles (160 us, ~4.5 loop time constants); the steering switch to VDD is
       an NMOS, so D4 swings to VDD - V_T rather than VDD.
     - ``channel`` at 10 nA at every corner: the first held value agrees with the settled one
       within 0.02 % at tt and 0.11 % at ff_hot (row ``startup`` asks 1 %)
   * - R7
     - Both RANGE pins changing pass through 00 or 11: 11 selects R3, 00 opens every feedback
       switch.
     - wrong samples, no row sees it
     - A code is taken only when two successive synchronised samples agree; 00 keeps the
       range; R1 is forced during calibration.
     - RTL test (skewed pin edges through 00 and 11); ``slope`` moves the two pins 20 us apart
   * - R8
     - Keep-or-clear search truncates, the pedestal was under-counted and the DAC's MSB DNL
       was missing: ~4.0 mV at 3 sigma against 3.6 mV on R3.
     - breaks offset_r3 with small DAC units
     - One extra DAC unit into FB while CAL = 1 (half an LSB), so the search rounds; DAC units
       of 60 um2 (two W 1.5, L 20 devices in series); C_H = 4 pF.
     - ``offset`` (10 mismatch samples at tt, rows ``offset_r1``, ``offset_r3``);
       ``trimdac_mc`` (row ``trim_dnl``, 30 samples, ``doc/runs/dac_dnl.md``)
   * - R9
     - 0.35 um resistor units give 1.1 % sigma on R2/R3; no planned run put mismatch on the
       slope.
     - degrades slope margin
     - 1.41 um units of 15 kOhm (L = 63.8 um), one array with dummies.
     - ``rarray_mc`` (row ``r_ratio_sigma``, 30 samples, ``doc/runs/rarray_mc.md``)
   * - R10
     - The .noise integral leaves out sampling: kT/C_H and the aliased tracking band make a
       held sample ~3 times noisier than the stretch row's figure.
     - stretch row printed low
     - The row stays the .noise integral from 10 Hz to 2.5 kHz; the bench prints a labelled
       estimate of a held sample beside it (tracking band plus kT/C_H).
     - ``noise`` (``in_rms_pa`` and ``sampled_pa``)
   * - C1
     - The shared ADC's 0.3 pF arrives at HOLD carrying another channel's voltage; connected
       during the hold it moves a 10 nA sample by 70 %, and no row sees it.
     - wrong samples in the product
     - Interface rule (``doc/interfaces.md``): the ADC connects while SAMPLE is still high, at
       least 10 us before the hold edge, and stays through its conversion, so the
       transimpedance stage recharges it.
     - ``channel``, ``slope``, ``offset`` and ``droop`` model the ADC as a kit transmission
       gate and 0.3 pF precharged to the far end of the swing
   * - C2
     - In the dark the mirror starves (g_m5 < g_ma) and Cc's forward path makes the input
       loop burst, passing charge that reads as several nA.
     - breaks offset_r1 in the dark, unseen by the benches
     - Keep-alive: 5 nA into IN and a matched 20 nA into MN_out's drain ahead of the steering
       pair, so g_m5 stays above g_ma and the keep-alive cancels at SUM.
     - ``dark`` (IN starts 50 mV low, 3 ms, row ``dark_stable``); ``offset`` at IPH = 0
   * - C3
     - Near a range change the user cannot tell which range a held sample was taken on.
     - wrong samples in the product
     - Output HRANGE[1:0]: registered at each hold edge with the range in use before it.
     - RTL test (HRANGE at the edge where a change lands); ``slope`` and ``offset`` check
       HRANGE of every crossing point
   * - C4
     - The first sample after READY can be taken on the reset range R1 while RANGE asks for
       R3.
     - breaks the start-up row at 10 uA
     - During CAL, RANGE is synchronised on CLK_CAL and the range register is loaded before CAL
       falls.
     - RTL test (RANGE = 11 from power-up, 16 CLK_S phases); ``channel`` at 10 uA on R3
   * - B1
     - The comparator's input-referred offset was 1.24 mV sigma (30 samples, tt), which put
       ``offset_r3`` at 59 to 66 nA at 3 sigma against 60 nA. The first diagnosis (the
       weak-inversion loads) was wrong: ``m =`` on a kit device shares one mismatch draw, so
       enlarging the pair that way changed nothing; the lvt pair itself (10.9 mV um) has
       1.26 mV sigma (``doc/failures/comp_offset_mismatch.md``).
     - breaks offset_r3 at 3 sigma
     - Offset storage: MIM coupling capacitors between the preamplifier and the StrongARM,
       auto-zeroed for a self-timed start-up after PRE_EN and after every decision; larger
       StrongARM inputs. 0.131 mV sigma, latch included (schematic, 30 samples).
     - row ``comp_offset_sigma`` (``comp_mc``, 30 samples, sigma at most 0.4 mV);
       ``offset_r3_30`` (``make mismatch``): 10.6 nA largest, abs(mean) + 3 sigma 16.2 nA,
       extracted cores (``doc/runs/offset_mc.md``)
   * - B2
     - With CAL steering the mirror output to VDD, the keep-alive's and the mirror's current
       mismatch reach SUM only after release: 0.19 nA sigma input-referred in the dark;
       ``offset_r1`` 0.8 to 0.94 nA at 3 sigma.
     - no margin on offset_r1
     - Larger matched units: keep-alive PMOS two 8/16 units in series, mirror units 16/8;
       dark residual 0.086 nA sigma (schematic), 0.098 nA (extracted); ``dark_stable`` kept.
     - row ``aicm_resid_sigma`` (``signoff/filam_aicm.toml``, at most 0.13 nA);
       ``offset_r1_30`` (``make mismatch``): abs(mean) + 3 sigma 0.265 nA, largest 0.193 nA,
       extracted cores (``doc/runs/offset_mc.md``); row ``dark_stable``
   * - B3
     - The channel bench printed the start-up figure from fixed times and never looked at
       READY: with RST_N released at 250 us the first calibrated hold came at 1059 us and the
       bench still printed 859.
     - start-up row passes or fails for the wrong reason
     - ``channel`` measures READY's rising edge and the holds after it; t_first_us is the first
       hold within 1 % of the settled one, from the start of the supply ramp. The reset release
       is the fixture's parameter; the 1 ms assumes RST_N released within 180 us of the ramp
       (``doc/interfaces.md``).
     - row ``startup`` (every corner, 10 nA, 1 uA, 10 uA); late-reset case recorded in
       ``doc/runs/startup.md`` (1059 us, a miss, as it must be)
   * - B4
     - RSEL and SAMPLE changed on the same CLK_S fall, so OUT moved while the hold switch was
       still turning off: the value held at the edge that took a new range was 0.66 to 2.58 %
       off its own range's value (``rangehold`` at tt, first-cut logic).
     - wrong samples in the product
     - A code is still taken at a hold edge, but reaches RSEL at the next CLK_S rise, half a
       period after the hold; the new range settles for the 100 us of tracking.
     - row ``range_edge_hold`` (``rangehold``: R2 to R3, R3 to R2 at 1 uA, R2 to R1, R1 to R2
       at 100 nA, every corner; 0.0052 % worst, ``doc/runs/rangehold.md``); RTL test (RSEL moves
       only on a CLK_S rise, never on a hold edge; 18 checks fail on the first-cut logic)
   * - B5
     - The slope row was judged without mismatch, though the offsets the offset rows allow
       move the pairs at the bottom of each range: 1 nA at 10 nA moves AB by 5.6 to 6.4 %.
     - slope could fail on channels that pass every row
     - The offset margins of B1 and B2; the slope judged over 10 mismatch samples.
     - ``slope_mc`` (``make mismatch``, 10 samples at tt): 0.06 to 0.84 %, mean 0.45 %,
       extracted cores (``doc/runs/offset_mc.md``)
   * - T1
     - Review of the B4 change: nothing in the RTL test guarded the one-period gap between the
       pre-READY range register's last load and READY, which keeps RSEL still before the first
       calibrated hold; loading one period later (a mutant) passed every check, and then moved
       RSEL 1 ns before that hold.
     - a B4-like fault on the first sample could pass the test
     - Every power-up checks that RSEL was still for a CLK_CAL period before the first
       calibrated hold; two cases move the pins just before the register's last load with the
       hold 1 ns after READY.
     - RTL test (the mutant now fails 5 checks)
   * - T2
     - Review of the B4 change: a failed check printed "RSEL changed ... on a CLK_S rising
       edge", the opposite of the fault.
     - misleading test output
     - Messages say what was checked and when RSEL moved.
     - RTL test
   * - T3
     - Review of the B1 change: after a +-10 mV decision the preamplifier leaves saturation
       with a ~2.2 us time constant, so the offset stored depends on STROBE's high time
       (about 1 mV input-referred after 5 us, 7 to 20 uV after 15 us); nothing stated it, and
       the capacitor's comment claimed 0.6 us.
     - a clock with a short high half would add hysteresis to the search
     - ``doc/interfaces.md``: STROBE high at least 15 us (the logic gives 20 us); comment
       corrected; ``comp`` prints ``az_resid_uv`` (0.66 to 2.42 uV, schematic).
     - row ``comp_az_resid`` (at most 40 uV, every corner)
   * - T4
     - Review of the B1 change: the start-up auto-zero's length was stated from a scratch
       deck, only at the three corners (27.1 us and 60.7 us at two crossings), and no row
       would see the timer creep toward the first strobe.
     - misleading record
     - ``comp`` prints ``t_az_us`` (32.0 to 51.1 us, schematic); the interface states the
       requirement and the datasheet the figures.
     - row ``comp_az_start`` (at most 120 us, every corner); ``make crossings``
   * - T5
     - Review of the B1 change: the datasheet gave ``comp_mc`` 13 transients and 2 uV
       resolution; the bench bisects 9 times from +-2 mV (7.8 uV).
     - misleading record
     - Datasheet corrected; runs re-cited through ``signoff/filam.toml``.
     - ``doc/datasheet/comp.md``
   * - T6
     - Review of the B1 change: the charge into V_REF was stated as one edge a period, a few
       tens of fC; there are two (+15 to +36 fC after each decision, -19 to -25 fC when the
       auto-zero ends) and a -70 to -180 fC step when PRE_EN rises, all within CAL.
     - misleading record (no held value sees it)
     - Datasheet states the review's figures; probing V_REF and OUT in the channel is left
       open (datasheet, "Not yet done").
     - ``doc/datasheet/comp.md``
   * - T7
     - Review of the B1 change: no B1 row here, the 30-sample offset record missing, runs
       cited through a scratch configuration.
     - misleading record
     - B1, B2 and B5 rows; ``doc/runs/offset_mc.md``; runs re-cited.
     - this table
   * - E1
     - Review of the signed-off channel: power-up in the dark at ss_cold, 2 mismatch samples:
       IN reaches VREF only near 495 us and overshoots; the first calibrated hold (859 us)
       reads +8.05 nA on R1. The offset bench read the fifth hold, so the row passed.
     - the first calibrated sample is wrong at a corner
     - The input mirror's PMOS bias gates, pulled up by the supply ramp, came down only at
       ~90 us, and then the ~7 nA keep-alive alone charged IN. A start-up in ``filam_bias``:
       while the logic's new output STUP is 1 (reset to the fourth CLK_CAL edge) IB_A is
       ~4.6 x larger, so the gates come down within ~10 us and the keep-alive charges IN
       within the start-up. The offset bench reads R1 at the first calibrated hold
       (``doc/failures/aicm_dark_start.md``, ``doc/datasheet/bias.md``).
     - row ``dark_start_r1`` (5 mismatch samples at ss_cold and ff_hot, with 2 and 5 pF:
       at most 0.381 nA, extracted); ``offset_r1`` at the first calibrated hold (0.145 nA);
       RTL test (STUP's edges)
   * - E2
     - Review of the signed-off channel: input loop at 10 nA with a 5 pF photodiode, 41.4 deg
       at ff_hot on the extracted core; no photodiode capacitance stated.
     - no margin for a real photodiode
     - The datasheet accepts 1 to 5 pF; the OTA tail is four bias units in series (0.32 of a
       unit by ratio, 4.5 nA at tt), which lowers GBW to ~3.1 kHz; the start-up of E1 is
       sized with 5 pF at ss_cold.
     - rows ``pm_input_10n_5pf`` and ``pm_input_10u_5pf`` (53.2 and 88.5 deg worst, ff_hot,
       extracted); ``pm_input_10n`` at 2 pF 63.5 deg; ``dark_start_r1`` with 5 pF
   * - E3
     - Review of the signed-off channel: R3's force and sense switches tap a shared K3 track
       beyond R3's head; single-cut vias and 28 um of metal3 stay in the gain; with wire
       resistance extracted R2/R3 reads 9.978.
     - gain and range ratio error hidden by capacitance-only extraction
     - Each range's sense has its own track from the resistor's head, OUT is taken on the
       heads, three-cut stacks on every head (``doc/failures/tia_kelvin_shared_track.md``).
     - scratch wire-resistance run of ``tia_gain`` (``doc/runs/tia_kelvin_rx.md``: R2/R3
       -0.30 % before, -0.018 % after, against the capacitance-only figure); rows
       ``r23_ratio``, ``kelvin_sense_r3`` and their layout fault
   * - E4
     - Review of the signed-off channel: in the input mirror's layout RUN runs beside G
       (17.3 fF) and SUM (18.0 fF); the small release kick was an accidental cancellation.
     - release kick depends on track order
     - Tracks cut to their pins' span; RUN, CAL and CALT in their own channel with a VDD track
       between them and G, SUM; a VSS track between D4 and IN, G. RUN-G now 0.07 fF, RUN-SUM
       0.33 fF (at MSr itself). The kick keeps the schematic's sign, 1.4 to 1.5 x its size
       (``doc/failures/aicm_layout_run_beside_g.md``).
     - rows ``release_kick`` (G's excursion at most 10 mV: 2.8 to 6.4 mV, extracted) and
       ``release_first_hold`` (the first hold at 10 nA at most 0.3 %: 0.008 to 0.084 %);
       coupling table in ``doc/datasheet/aicm.md``
   * - E5
     - Review of the signed-off channel: the VCP diode MPvp gives V_SD(MM) 0.58 to 0.75 V, not
       the ~0.3 V its comment claims, so MKD keeps 80 mV at ff_hot, the smallest headroom.
     - thinnest margin rests on a wrong reason
     - MPvp as lvt: V_SD(MM) 0.27 to 0.34 V (``doc/failures/tia_vcp_diode.md``). The smallest
       headroom is now the folding sinks' and MCA's, 97.4 mV at ss_cold (79.8 before); the
       aim of 120 mV is not reached: X at 0.385 V at ss_cold leaves ~106 mV each to MCA and
       the sink, and more needs a wider output device or larger sinks.
     - row ``tia_headroom`` (at least 50 mV: 97.4 mV worst, extracted)
   * - E6
     - Review of the signed-off channel: the model's parameter decks biased blocks from ideal
       sources or their own mirrors and bypassed the wrappers; three circuit changes left the
       parameters byte-identical.
     - the model cannot follow the circuit
     - Every parameter deck instantiates the product's blocks with ``filam_bias`` and the
       wrappers (``benches/model/front.inc``, checked against the top netlist by a test).
     - planted fault ``bias_dac_one_unit`` (IB_DAC one unit instead of five), caught by
       ``model_cal_r3`` (191.7 nA against 60 at tt); ``doc/datasheet/model.md``
   * - E7
     - Review of the signed-off channel: ``model_agreement`` is judged at one point against 1 %
       while the model's error is 0.03 %, and the trim codes are not compared.
     - a weak comparison
     - Rows at 10 nA on R1, 1 uA on R2 and 10 uA on R3 within 0.2 %, on the transistors'
       trim code, and the model's own code within one of the transistors'.
     - rows ``model_agree_r1`` .. ``r3`` (at most 0.006 %), ``model_trim_r2``,
       ``model_trim_r1_r3`` (at most one code, a tie at ff_hot). ``model_agree_r1`` first read
       0.243 % at ff_hot: the S/H deck's pedestal, a ~1.5 fC charge, sat below ngspice's default
       charge tolerance; it now runs gear with 1e-17 C (``doc/failures/model_sh_pedestal.md``)
   * - E8
     - Review of the signed-off channel: the calibration records ran at IPH = 0, took sigmas
       from channel samples, left the DAC's bias and the comparator's first decision undrawn;
       nothing checked the committed parameters.
     - the record does not test what it claims
     - Each sigma from a cited block mismatch run of the product's blocks
       (``doc/runs/model_sigmas.md``); the comparator's first decision drawn; the mirror-ratio
       term exercised at 1 uA on R2; the DAC's bias and trim slope stated as not drawn.
     - rows ``model_cal_r1``, ``model_cal_r3``; row ``model_params_tt`` (the committed
       ``model/params_tt.txt`` against the model bench at tt)
   * - E9
     - Lesser items of the same review: the feedback MIMs' bottom plates on K; the mirror's
       tap rings of li with one contact; the CAL inverters in the OTA's n-well; wrong figures
       in comments (IB_A 70.6 nA, not 100; g_m1 33.5 uS and GBW ~1.3 MHz; MSr 183 Ohm at
       ss_cold); the OTA tail set by a narrow device's threshold shift; the README without a
       block diagram; the RTL's first line a label; no antenna rules run; the comparator's
       second decision used for all six strobes.
     - records and lesser layout faults
     - K on the MIMs' top plates; tap rings with a contact every 0.48 um; the CAL inverters in
       their own n-well; comments and datasheets corrected from operating points; the tail
       by ratio (E2); a block diagram in the README; the RTL's first line a sentence; ``make
       antenna`` (Magic's antenna rules on both drawn cores: 0, from 16 on the old mirror
       layout) in ``make test``; the model draws the first decision apart.
     - ``make antenna``; ``tia_op``; ``doc/datasheet/aicm.md``, ``tia.md``, ``bias.md``
   * - P1
     - Plan after sign-off (gain trim): the op-amp sensing a tap of R1 sees R1's ~2.2 pF of
       distributed capacitance; trial at tt 21.8/15.6/15.6 deg at the top code.
     - breaks ``pm_tia`` rows
     - The output-tap concept: the op-amp senses K_k as before and the S/H and comparator read
       the tap. The sense tap was tried too (``doc/runs/gtrim_study.md``): 20.5 to 32.5 deg at
       code 0, 67 to 91 deg with 2 pF from the sense node to K1.
     - ``pm_tia_r1`` to ``r3`` at the nominal code; ``pm_tia_r1_code_ends`` to
       ``r3_code_ends`` at codes 0 and 64
   * - P2
     - Plan after sign-off: a recalibration on request misses 800 us with the power-up's settle.
     - misses the recalibration budget
     - Not built yet: the recalibration on request (CAL_REQ) is a later piece of work; the
       plan's fix is a settle of 3 CLK_CAL periods on a recalibration.
     - none yet: no recalibration exists to run
   * - P3
     - Plan after sign-off: a half-unit step is 0.505 % of R1 over (1 - f), up to 0.74 %; a
       plain SAR truncates; the span was not +-20 %.
     - trimmed-gain budget missed
     - 64 half units, each 1/198 of R1: a step of 1/(134 + t), 0.746 % at code 0 and 0.505 %
       at code 64; -20 to +20 % with exact half units would step 0.758 %, so the span is -19 to
       +19.7 % of the unit's resistance, which covers every corner and crossing (-16 to
       +18 %). The production search ends by comparing the found code with the next one up.
     - ``ladder_step_max``, ``ladder_step_min`` (``signoff/filam_tia.toml``); ``gtrim_r1``,
       ``gtrim_r2``, ``gtrim_r3``; ``model_gtrim_r2``; ``tests/scripts/test_gtrim_search.py``
   * - P4
     - Plan after sign-off: with the op-amp sensing a tap, SUM sits f/(1 - f) (V_OUT - V_REF)
       below V_REF and the mirror's ratio moves with the output.
     - breaks the slope margin
     - The output tap keeps SUM at V_REF. The sense tap's trial measured the mirror's ratio at
       11 uA: -1.7 % (SUM at 0.25 V, ss_cold) to -7.8 % (0.19 V, ff_hot), and -15.6 mV of
       headroom at ff_hot_phigh. The output tap's cost, OUT at 1.41 V at the top of R3 at
       ss_cold, is met by an output device of 24 fingers in place of 8 (``tia_headroom``
       29.4 mV with 8, 96.7 mV with 24).
     - ``tia_headroom``; ``aicm_mc`` (SUM unchanged); ``doc/runs/gtrim_study.md``
   * - P5
     - Plan after sign-off: a 5 pF photodiode takes the input loop to 42 to 43 deg at the
       worst crossing without a start-up current.
     - no margin for a real photodiode
     - Met by the start-up current of E1 (STUP): ``pm_input_10n_5pf`` 53.2 deg at ff_hot.
     - ``pm_input_10n_5pf``, ``pm_input_10u_5pf``, ``dark_start_r1``
   * - G1
     - Review of the chosen gain trim (output tap): the shared ADC connected 10 us before the
       hold, precharged to 1.16 V, kicks TAP by 35 to 39 mV, which settles through
       f (1 - f) R1 (~0.45 MOhm) into ~4.6 pF, tau ~2.2 us: at the bottom of R2 the held value
       was +0.58 mV (+1.04 %) off at ss_cold, code 0, +0.51 mV at ff_hot_phigh (schematic).
     - a slope pair moves by up to 0.9 %; the held value carries a charge-sharing error
     - The ADC's connection rule becomes at least 20 us before the hold edge (at most
       0.0125 mV there), the benches' own ``tadc``; ``doc/interfaces.md``. A 2 pF capacitor
       from TAP to OUT, tried on the schematic, also took the slope at ff_hot from 0.46 to
       0.07 %; not drawn.
     - the channel's benches at ``tadc = 20u``; ``doc/interfaces.md``
   * - G2
     - Review of the chosen gain trim: at ss, 1.62 V, 70 C with high passives (a corner inside
       the specification's ranges that none of the seven ran), OUT reaches 1.444 V at 11 uA on
       R3 and the output device keeps 44.9 mV of headroom with 24 fingers (schematic).
     - misses the project's 50 mV headroom bar at a legal corner
     - The output device at 32 fingers: 58.5 mV there; loop_tia 85.1 deg or more at ss_cold,
       ff_hot and that corner (code 0). The corner ``ss_hot_lowv_phigh`` joins
       ``benches/crossings.toml``.
     - ``make crossings`` (``doc/runs/crossings.md``); ``tia_headroom``
   * - G3
     - Found on the gain-trimmed channel's first runs: with the comparator on TAP, the ADC's
       charge at its connection was still ringing through R1 and Cf1 at a strobe (the 440 us
       strobe, 1 us after a connection); the search ended two codes off (34 against 32 without
       the ADC load, tt, 10 nA), TAP sat 1.2 mV low on every range: ``offset_r3`` 30.6 nA,
       ``slope`` 2.71 % at ff_hot (schematic).
     - a wrong calibration from a load the product has
     - The logic selects tap 64 (OUT) while CAL = 1: no current flows in R1 then, so OUT is
       every tap's value, and OUT's driver takes the ADC's charge. Code 31, slope 0.46 % at
       ff_hot (schematic); ``doc/failures/gtrim_cal_adc_kick.md``.
     - ``tests/rtl/tb_filam_ctrl.sv`` (tap 64 while CAL = 1); ``slope``, ``offset_r3``
   * - G4
     - Found on the extracted channel (``model_agree``, ss_cold, 10 nA): with the tap at OUT the
       S/H still tracked during calibration, so the ADC's charge still reached OUT, 0.32 mV low
       1 us after a connection; a strobe there decided a bit the other way (code 34 against 32
       at 10 uA and in the model).
     - a wrong calibration from a load the product has, at a legal CLK_S phase
     - The logic holds the S/H while CAL = 1 (SAMPLE rises at k = 11), so the ADC's connections
       during calibration land on HOLD alone: code 32 at both points;
       ``doc/failures/gtrim_cal_adc_kick_hold.md``.
     - ``tests/rtl/tb_filam_ctrl.sv`` (SAMPLE rises at k = 11); ``model_trim_r1_r3``
   * - G5
     - Found on the same runs: on R1 the ADC's charge, 20 us before the hold, is still -0.37 mV
       (ss_cold) to +0.18 mV (tt) on TAP at the hold edge; the model had no ADC, and
       ``model_agree_r1`` read up to 0.63 %.
     - the model misses a load the product has
     - The model carries R1's residual, measured by ``benches/model/sh.sp`` with and without the
       ADC's charge (``adc_lo_r1_mv``, ``adc_hi_r1_mv``). A TAP-to-OUT capacitor and a smaller
       Cf1 were tried and not kept; ``doc/failures/gtrim_tap_adc_settle_r1.md``.
     - ``model_agree_r1``, ``model_params_tt``

The review of the chosen gain trim (G1, G2) read the specification, the plan, the study
(``doc/runs/gtrim_study.md``) and the schematic, and ran scratch decks on the schematic at the
three corners, the crossings and one corner of its own; it checked with no fault found: range
changes with a code applied (first new hold within 0.007 % of the next), the range ratios at TAP
at both code ends at eight corners (R1/R2 10.000 to 10.007, R2/R3 10.004 to 10.007), the S/H
pedestal at both code ends (-0.77 against -0.78 mV at ff_hot), the offset reaching TAP alike on
every range (0.04 mV at most between ranges), the tree's leakage at ff_hot (2.0 uV at TAP at
most), the line buffers' current (0.19 nA) and the channel's power (+0.074 uW at tt, 1 uA), and
the step arithmetic (code 64 to code 0, 1.4774 to 1.4779 at every corner). It did not check the
area, the drift over temperature, or a calibration at the code ends.

Observation from the review of the B4 change, older than it and not a fault of the bench
timing: in Icarus, RST_N low from time 0 and released before the first CLK_CAL fall (40 us)
leaves every flop unknown for good, because the edge-sensitive clears see no edge (silicon's
clears act on the level). The benches release RST_N at 50 us. The logic's reset test is the
pending row ``logic_reset``, which this case must pass.
