// Self-checking Icarus bench of rtl/filam_ctrl.sv running the channel model (model/filam_channel.sv).
//
//   iverilog -g2012 -o tb.vvp rtl/filam_ctrl.sv model/filam_channel.sv tests/rtl/tb_filam_channel.sv
//   vvp -n tb.vvp +params=model/params_tt.txt +sigmas=tests/cases/model_mismatch.txt \
//       +tcal_ns=.. +ts_ns=.. +ts0_ns=.. +trst_ns=..   (benches/lib/channel_fixture.inc's timing;
//       scripts/logic_bench.sh passes it); +seed=S for other draws (default 1)
//
// 1. 224 power-ups, 14 at each of 16 CLK_S phases against the reset release, mismatch drawn
//    (op-amp offset uniform over the trim's span and a quarter of it beyond each end, the rest
//    from the sigmas): TRIM within one code of the model's ideal_code(); READY at the 15th
//    CLK_CAL rise after the synchronised release; the first hold at the first CLK_S fall after
//    READY; the held value the model's TAP on HRANGE's range, within the pedestal; and TRIM
//    exactly ideal_code() in at least 90 % of them.
// 2. RANGE changes at 18 phases against CLK_S, and changes whose pins pass through 00 or 11 for
//    less than a CLK_S period: at every hold HRANGE and the held value agree; the code is taken
//    at the third hold after the pins settle; no other code reaches RSEL or HRANGE; RSEL never
//    moves on a hold edge.
// 3. Reset at 18 points of the search: every output at its reset value at once, then a full
//    calibration (the checks of 1).
// Each failed check prints a line starting "MISS"; the last line is "N passed, M failed"; the
// exit status is non-zero if M > 0.
`timescale 1ns/1ps

module tb_filam_channel;

    real t_cal, t_s, t_s0, t_rst;             // the fixture's timing, ns
    logic       clk_cal = 1'b0, clk_s = 1'b1, rst_n = 1'b0;
    logic [1:0] range_pins = 2'b01;
    real        iph = 0.0, vref = 0.5;

    wire        cal, strobe, pre_en, sample, ready, comp;
    wire [3:1]  rsel;
    wire [5:0]  trim;
    wire [1:0]  hrange;
    wire        stup;
    logic [6:0] gtrim = 7'd0;                 // the fixture's gain trim, +gtrim
    wire  [8:0] ga;
    wire  [7:0] gb;
    real        out, tap, hold;

    filam_ctrl dut (
        .CLK_CAL(clk_cal), .CLK_S(clk_s), .RST_N(rst_n), .RANGE(range_pins), .COMP(comp),
        .CAL(cal), .RSEL(rsel), .TRIM(trim), .STROBE(strobe), .PRE_EN(pre_en),
        .SAMPLE(sample), .READY(ready), .HRANGE(hrange), .STUP(stup),
        .GTRIM(gtrim), .GA(ga), .GB(gb)
    );

    filam_channel u_ch (
        .IPH(iph), .VREF(vref), .CAL(cal), .RSEL(rsel), .TRIM(trim), .STROBE(strobe),
        .PRE_EN(pre_en), .SAMPLE(sample), .GA(ga), .GB(gb), .COMP(comp), .OUT(out),
        .TAP(tap), .HOLD(hold)
    );

    // ---- Bookkeeping ---------------------------------------------------------------------
    integer n_pass = 0, n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("MISS %s (t = %0.3f us)", what, $realtime / 1000.0);
        end
    endtask

    task automatic finish_run;
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail > 0 ? 1 : 0);
    endtask

    function automatic real mag(input real x);
        return x < 0.0 ? -x : x;
    endfunction
    // the larger magnitude of a figure's two ends
    function automatic real mag_max(input real a, input real b);
        return mag(a) > mag(b) ? mag(a) : mag(b);
    endfunction

    function automatic bit same_t(input real a, input real b);
        return mag(a - b) < 0.5;
    endfunction

    function automatic logic [3:1] onehot(input logic [1:0] code);
        return {code == 2'b11, code == 2'b10, code == 2'b01};
    endfunction

    function automatic real plus_real(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "tb_filam_channel: no +%s", name);
        return v;
    endfunction

    // ---- Clocks: CLK_CAL rises first at tcal/2; CLK_S restarts at each power-up -------------
    bit  clocks_on = 1'b0;
    real s_lead = 0.0;                        // restart to the first CLK_S fall

    initial begin
        wait (clocks_on);
        #(t_cal / 2.0);
        forever begin clk_cal = 1'b1; #(t_cal / 2.0); clk_cal = 1'b0; #(t_cal / 2.0); end
    end

    always begin : gen_s
        clk_s = 1'b1;
        wait (clocks_on);
        #(s_lead);
        forever begin clk_s = 1'b0; #(t_s / 2.0); clk_s = 1'b1; #(t_s / 2.0); end
    end

    // ---- Monitors --------------------------------------------------------------------------
    real t_rdy = -1.0, t_smp_dn = -1.0;       // READY's rise and SAMPLE's first fall after release
    always @(posedge ready) if (t_rdy < 0.0) t_rdy = $realtime;
    always @(negedge sample) if (rst_n === 1'b1 && t_smp_dn < 0.0) t_smp_dn = $realtime;

    // RSEL on a hold edge (SAMPLE falling), counted while hold_mon = 1 (operation)
    bit     hold_mon = 1'b0;
    integer rsel_on_hold = 0;
    real    t_rsel_chg = -1.0, t_hold_edge = -1.0;
    always @(rsel) begin
        t_rsel_chg = $realtime;
        if (hold_mon && same_t(t_rsel_chg, t_hold_edge)) rsel_on_hold++;
    end
    always @(negedge sample) begin
        t_hold_edge = $realtime;
        if (hold_mon && same_t(t_hold_edge, t_rsel_chg)) rsel_on_hold++;
    end

    // codes shown on RSEL and HRANGE, and RSEL's changes, while seen_on = 1
    bit     seen_on = 1'b0;
    logic [7:0] seen_rsel;
    logic [3:0] seen_hr;
    integer n_rsel_chg;
    always @(rsel)   if (seen_on) begin seen_rsel[rsel] = 1'b1; n_rsel_chg++; end
    always @(hrange) if (seen_on) seen_hr[hrange] = 1'b1;

    // ---- Mismatch draws (seeded; the sigmas of tests/cases/model_mismatch.txt) ---------------
    `include "filam_mismatch.svh"
    real    vos_lo, vos_hi, tol;

    // the op-amp offset that code c nulls on R1 (running, comparator and mirror left out)
    function automatic real vos_null(input int c);
        return -(u_ch.vos_k[1] + u_ch.kt_k[1] * (u_ch.dac[0][c] - u_ch.dac[0][32]));
    endfunction

    // ---- Checks shared by the parts -----------------------------------------------------------
    // The value on HOLD 10 us after a hold edge against the model's TAP on HRANGE's range.
    task automatic check_held(input string tag);
        real v, e;
        v = hold;
        e = u_ch.tap_of(iph, vref, 1'b0, onehot(hrange), trim, ga, gb);
        check(hrange !== 2'b00 && mag(v - e) <= tol,
              $sformatf("%s: held %0.4f mV, TAP on HRANGE %b %0.4f mV", tag,
                        (v - vref) * 1e3, hrange, (e - vref) * 1e3));
    endtask

    task automatic check_reset_values(input string tag);
        check(cal === 1'b0 && pre_en === 1'b0 && strobe === 1'b0 && sample === 1'b0
              && ready === 1'b0 && rsel === 3'b001 && trim === 6'b100000 && hrange === 2'b00,
              $sformatf("%s: at once CAL %b PRE_EN %b STROBE %b SAMPLE %b READY %b RSEL %b TRIM %b HRANGE %b",
                        tag, cal, pre_en, strobe, sample, ready, rsel, trim, hrange));
    endtask

    // ---- A power-up ---------------------------------------------------------------------------
    // From a CLK_CAL rise t0: RST_N low, CLK_S restarted to fall first at t0 + ts0 - tcal/2 +
    // phase, RST_N released at t0 + trst - tcal/2 (phase 0 is the fixture's timing, t0 its
    // first CLK_CAL rise). Expected: the release taken at the next CLK_CAL fall, READY 14.5
    // periods later (k = 15), the first hold at the first CLK_S fall after it.
    real    t_rdy_exp, t_hold_exp;
    integer n_cal = 0, n_exact = 0;           // power-ups, and those that end on ideal_code()

    task automatic start(input real phase_ns, input logic [1:0] pins, input real i_in);
        real t0, t_sync;
        @(posedge clk_cal);
        t0 = $realtime;
        hold_mon = 1'b0;
        rst_n = 1'b0;
        s_lead = t_s0 - t_cal / 2.0 + phase_ns;
        disable gen_s;
        range_pins = pins;
        iph = i_in;
        #(t_rst - t_cal / 2.0);
        rst_n = 1'b1;
        t_rdy = -1.0;
        t_smp_dn = -1.0;
        t_sync = t0 + t_cal / 2.0;
        while (t_sync <= $realtime) t_sync += t_cal;
        t_rdy_exp = t_sync + t_cal / 2.0 + 14.0 * t_cal;
        t_hold_exp = t0 + s_lead;
        while (t_hold_exp <= t_rdy_exp) t_hold_exp += t_s;
    endtask

    task automatic power_up(input real phase_ns, input logic [1:0] pins, input real i_in,
                            input string tag);
        int ideal, code;
        start(phase_ns, pins, i_in);
        #(t_rdy_exp - 1.0 - $realtime);
        hold_mon = 1'b1;
        #(t_hold_exp + 10_000.0 - $realtime);
        ideal = u_ch.ideal_code();
        code = trim;
        n_cal++;
        if (code == ideal) n_exact++;
        check(code - ideal <= 1 && ideal - code <= 1,
              $sformatf("%s: TRIM %0d, ideal_code() %0d (op-amp offset %0.3f mV)", tag, code, ideal,
                        u_ch.mm_vos * 1e3));
        check(same_t(t_rdy, t_rdy_exp), $sformatf("%s: READY at %0.3f us, expected %0.3f us", tag,
                                                 t_rdy / 1000.0, t_rdy_exp / 1000.0));
        check(same_t(t_smp_dn, t_hold_exp),
              $sformatf("%s: first hold at %0.3f us, first CLK_S fall after READY %0.3f us", tag,
                        t_smp_dn / 1000.0, t_hold_exp / 1000.0));
        check(hrange === (pins == 2'b00 ? 2'b01 : pins),
              $sformatf("%s: HRANGE %b after the first hold, RANGE %b", tag, hrange, pins));
        check_held({tag, ": first hold"});
    endtask

    // ---- A change of RANGE in operation -------------------------------------------------------
    // Pins to mid after_ns past a hold edge, then to fin glitch_ns later (glitch_ns = 0: mid is
    // the new code). Holds counted from the pins' settling: 1 to 3 on the range in use, 4 and 5
    // on the new one (fin = 00 or the range in use: no change); at each, HRANGE against the
    // value held. Only the two ranges appear on RSEL and HRANGE; RSEL moves once, never on a hold.
    task automatic range_change(input logic [1:0] mid, input real after_ns, input real glitch_ns,
                                input logic [1:0] fin, input string tag);
        logic [1:0] from, to, hr;
        int e, n_hold0, ok;
        from = hrange;
        to = (fin == 2'b00) ? from : fin;
        @(negedge sample);
        #(after_ns);
        n_hold0 = rsel_on_hold;
        seen_rsel = 8'b0; seen_hr = 4'b0; n_rsel_chg = 0;
        seen_on = 1'b1;
        range_pins = mid;
        if (glitch_ns > 0.0) begin #(glitch_ns); range_pins = fin; end
        ok = 1;
        for (e = 1; e <= 5; e++) begin
            @(negedge sample);
            #(10_000.0);
            hr = hrange;
            check_held($sformatf("%s: hold %0d", tag, e));
            if (hr !== (e <= 3 ? from : to)) begin
                ok = 0;
                $display("     %s: HRANGE %b at hold %0d", tag, hr, e);
            end
        end
        seen_on = 1'b0;
        check(ok, $sformatf("%s: HRANGE %b at holds 1 to 3 after the pins settle, %b from hold 4",
                            tag, from, to));
        check((seen_rsel & ~((8'b1 << onehot(from)) | (8'b1 << onehot(to)))) == 0
              && (seen_hr & ~((4'b1 << from) | (4'b1 << to))) == 0,
              $sformatf("%s: codes seen on RSEL %b and HRANGE %b (one bit a code), only %b and %b expected",
                        tag, seen_rsel, seen_hr, from, to));
        check(n_rsel_chg == (to != from), $sformatf("%s: RSEL moved %0d times", tag, n_rsel_chg));
        check(rsel_on_hold == n_hold0, $sformatf("%s: RSEL moved on a hold edge", tag));
    endtask

    // ---- The run -------------------------------------------------------------------------------
    initial begin : watchdog
        #(4e9);
        check(0, "watchdog: the run did not finish in 4 s of simulated time");
        finish_run;
    end

    logic [1:0] code_of [0:5] = '{2'b10, 2'b11, 2'b01, 2'b11, 2'b10, 2'b01};
    logic [1:0] g_from  [0:5] = '{2'b01, 2'b10, 2'b01, 2'b10, 2'b10, 2'b01};
    logic [1:0] g_mid   [0:5] = '{2'b00, 2'b11, 2'b11, 2'b11, 2'b00, 2'b00};
    logic [1:0] g_fin   [0:5] = '{2'b10, 2'b01, 2'b10, 2'b10, 2'b01, 2'b01};
    real        i_base  [1:3] = '{10e-9, 100e-9, 1e-6};

    initial begin : main
        string sig;
        int k, n;
        real phase, g, i_in, after, w;
        logic [1:0] pins;

        t_cal = plus_real("tcal_ns");
        t_s   = plus_real("ts_ns");
        t_s0  = plus_real("ts0_ns");
        t_rst = plus_real("trst_ns");
        begin
            int g;
            if (!$value$plusargs("gtrim=%d", g)) $fatal(1, "tb_filam_channel: no +gtrim");
            gtrim = g[6:0];
        end
        if (!$value$plusargs("sigmas=%s", sig)) $fatal(1, "tb_filam_channel: no +sigmas");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        clocks_on = 1'b1;
        #1;                                   // the model has read its parameters
        read_sigmas(sig);
        vos_lo = vos_null(0) < vos_null(63) ? vos_null(0) : vos_null(63);
        vos_hi = vos_null(0) < vos_null(63) ? vos_null(63) : vos_null(0);
        w = vos_hi - vos_lo;
        vos_lo -= w / 4.0;
        vos_hi += w / 4.0;
        // a held value is TAP plus the pedestal and, on R1, the ADC's residual: at most the
        // larger end of each
        tol = mag_max(u_ch.ped_lo, u_ch.ped_hi) + mag_max(u_ch.adc_lo_r1, u_ch.adc_hi_r1) + 5e-6;

        // 1. Calibration and READY timing: 14 rounds of the 16 CLK_S phases, ranges in turn,
        //    0.06 to 0.6 V above VREF on the range.
        for (n = 0; n < 224; n++) begin
            k = 1 + n % 3;
            pins = k == 1 ? 2'b01 : (k == 2 ? 2'b10 : 2'b11);
            i_in = i_base[k] * (1.0 + 9.0 * uniform());
            phase = (n % 16) * t_s / 16.0;
            draw_mismatch(vos_lo + (vos_hi - vos_lo) * uniform());
            power_up(phase, pins, i_in, $sformatf("power-up %0d, R%0d, CLK_S phase %0.1f us", n, k,
                                                  phase / 1000.0));
        end

        // 2. Range changes in operation at 100 nA: 16 phases from 1 ns after a hold edge, and
        //    1 ns before a CLK_S rise and before a hold edge; the six changes between ranges in turn.
        draw_mismatch(vos_lo + (vos_hi - vos_lo) * uniform());
        power_up(0.0, 2'b01, 100e-9, "operation");
        for (n = 0; n < 18; n++) begin
            after = n < 16 ? n * t_s / 16.0 + 1.0 : (n == 16 ? t_s / 2.0 - 1.0 : t_s - 1.0);
            range_change(code_of[n % 6], after, 0.0, code_of[n % 6],
                         $sformatf("change to %b at %0.3f us after a hold", code_of[n % 6], after / 1000.0));
        end
        //    RANGE = 00 keeps the range in use, from two phases.
        range_change(2'b00, t_s / 4.0, 0.0, 2'b00, "00 keeps R1");
        range_change(2'b11, t_s / 2.0, 0.0, 2'b11, "change to 11");
        range_change(2'b00, 3.0 * t_s / 4.0, 0.0, 2'b00, "00 keeps R3");
        //    Pins through 00 or 11 for 1 us to a period less 1 us, centred on a hold edge or ending
        //    1 ns after one (range_change's from is the range in use: the list follows on).
        range_change(2'b01, 1000.0, 0.0, 2'b01, "back to R1");
        for (n = 0; n < 48; n++) begin
            g = (n / 12) == 0 ? 1000.0 : ((n / 12) == 1 ? t_s / 4.0 : ((n / 12) == 2 ? t_s / 2.0 : t_s - 1000.0));
            after = (n % 12) < 6 ? t_s - g / 2.0 : t_s - g + 1.0;
            check(hrange === g_from[n % 6], $sformatf("glitch case %0d starts on %b", n, g_from[n % 6]));
            range_change(g_mid[n % 6], after, g, g_fin[n % 6],
                         $sformatf("%b via %b for %0.1f us to %b, from %0.3f us after a hold",
                                   g_from[n % 6], g_mid[n % 6], g / 1000.0, g_fin[n % 6], after / 1000.0));
        end

        // 3. Reset in the search: at CLK_CAL rises k = 5 to 10 (a trial bit set at each), a
        //    quarter period after (CLK_CAL high), 1 ns after the fall (STROBE rising) and three
        //    quarters (STROBE high); then a full calibration of the same draw.
        for (n = 0; n < 18; n++) begin
            draw_mismatch(vos_lo + (vos_hi - vos_lo) * uniform());
            after = (n % 3) == 0 ? t_cal / 4.0 : ((n % 3) == 1 ? t_cal / 2.0 + 1.0 : 0.75 * t_cal);
            start(n * t_s / 18.0, 2'b10, 300e-9);
            @(posedge cal);
            repeat (4 + n / 3) @(posedge clk_cal);
            #(after);
            rst_n = 1'b0;
            #0.001;
            check_reset_values($sformatf("reset at k = %0d + %0.3f us", 5 + n / 3, after / 1000.0));
            #(t_cal / 3.0);
            power_up(n * t_s / 18.0, 2'b10, 300e-9, $sformatf("power-up after reset %0d", n));
        end

        // The half unit makes the search end on the code nearest the balance, which ideal_code()
        // is: one code off only where the balance falls near a half code.
        check(n_exact >= 0.9 * n_cal, $sformatf("TRIM = ideal_code() in %0d of %0d power-ups (at least 90 %%)",
                                               n_exact, n_cal));
        finish_run;
    end

endmodule
