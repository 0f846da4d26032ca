// filam_run: the channel model (model/filam_channel.sv) run by the logic (rtl/filam_ctrl.sv).
//
//   +params=FILE     block parameters (scripts/model_bench.py writes them)
//   +tcal_ns= +ts_ns= +ts0_ns= +trst_ns=   the fixture's timing (benches/lib/channel_fixture.inc)
//   +gtrim=N         the gain trim's code (the fixture's gtrim)
//   +mode=agree      +iph=A +range=K (default 1e-6 on 2): that current from power-up on that
//                    range; prints the third held value after READY and the code; with
//                    +trim_force=N the channel runs on code N from READY on (the logic's own
//                    code is still printed)
//   +mode=sweep      10 nA to 10 uA, 20 points a decade, on every range that covers a point
//   +mode=cal        +draws=N +seed=S +sigmas=FILE: N power-ups, each with mismatch drawn from
//                    the sigmas; records the code at each step, the residual on R1 and R3 in
//                    the dark, and the gain at 1 uA on R2 against a power-up with no mismatch
//   +mode=gtrim      +draws=N +seed=S +sigmas=FILE: N parts, each with its feedback units'
//                    resistance drawn (sigma_res_pct), static: the gain at 100 nA on R1, 1 uA on
//                    R2 and 10 uA on R3 at every tap, for the production search
//                    (scripts/gtrim_search.py) that scripts/model_bench.py runs on them
//   +records=FILE    where sweep, cal and gtrim write one line per point, draw or tap
// Lines that scripts/model_bench.py reads start with "model:"; an error ends the run with $fatal.
`timescale 1ns/1ps

module filam_run;

    real t_cal, t_s, t_s0, t_rst;
    logic clk_cal = 1'b0, clk_s = 1'b1, rst_n = 1'b0;
    logic [1:0] range_pins = 2'b01;
    real iph = 0.0, vref = 0.5;

    wire        cal, strobe, pre_en, sample, ready, comp;
    wire [3:1]  rsel;
    wire [5:0]  trim;
    logic [5:0] trim_forced = 6'd0;
    logic       force_on = 1'b0;
    wire [5:0]  trim_ch = (force_on && ready === 1'b1) ? trim_forced : trim;
    wire [1:0]  hrange;
    wire        stup;
    logic [6:0] gtrim = 7'd0;
    wire [8:0]  ga;
    wire [7:0]  gb;
    real        out, tap, hold;

    filam_ctrl u_ctrl (
        .CLK_CAL(clk_cal), .CLK_S(clk_s), .RST_N(rst_n), .RANGE(range_pins), .COMP(comp),
        .CAL(cal), .RSEL(rsel), .TRIM(trim), .STROBE(strobe), .PRE_EN(pre_en),
        .SAMPLE(sample), .READY(ready), .HRANGE(hrange), .STUP(stup), .GTRIM(gtrim),
        .GA(ga), .GB(gb)
    );

    filam_channel u_ch (
        .IPH(iph), .VREF(vref), .CAL(cal), .RSEL(rsel), .TRIM(trim_ch), .STROBE(strobe),
        .PRE_EN(pre_en), .SAMPLE(sample), .GA(ga), .GB(gb), .COMP(comp), .OUT(out),
        .TAP(tap), .HOLD(hold)
    );

    // ---- Clocks as the fixture gives them: CLK_CAL rises at t_cal/2, CLK_S falls at t_s0 ----
    bit clocks_on = 1'b0;
    initial begin
        wait (clocks_on);
        #(t_cal / 2.0);
        forever begin clk_cal = 1'b1; #(t_cal / 2.0); clk_cal = 1'b0; #(t_cal / 2.0); end
    end
    initial begin
        wait (clocks_on);
        #(t_s0);
        forever begin clk_s = 1'b0; #(t_s / 2.0); clk_s = 1'b1; #(t_s / 2.0); end
    end

    function automatic real plus_real(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "filam_run: no +%s", name);
        return v;
    endfunction

    `include "filam_mismatch.svh"

    // ---- One power-up: RST_N low for low_ns, released, READY awaited ---------------------
    task automatic power_up(input real low_ns);
        rst_n = 1'b0;
        #(low_ns);
        rst_n = 1'b1;
        fork : wait_ready
            wait (ready === 1'b1);
            begin #(10.0 * t_s); $fatal(1, "filam_run: READY did not rise within 10 CLK_S periods"); end
        join_any
        disable wait_ready;
    endtask

    // the value on HOLD 10 us after the next hold edge (when the channel benches read it)
    task automatic next_held(output real v);
        @(negedge sample);
        #10_000;
        v = hold;
    endtask

    // the held value after RANGE = code has been taken and a hold was made on that range
    task automatic use_range(input logic [1:0] code);
        range_pins = code;
        fork : wait_range
            wait (hrange === code);
            begin #(10.0 * t_s); $fatal(1, "filam_run: range %b not taken", code); end
        join_any
        disable wait_range;
    endtask

    // transimpedance of a range at TAP, referred to the input: ratio x R_k x (A/(1 + A) - f_t)
    function automatic real gain_of(input int k, input real i);
        real a;
        a = u_ch.a_k[k] / (1.0 + u_ch.a_k[k]);
        return u_ch.ratio(i) * (1.0 + u_ch.mm_ratio) * u_ch.r_k[k] * u_ch.rs
               * (a - u_ch.tapf[u_ch.tap_index(ga, gb)]);
    endfunction

    string mode, rec_file;
    integer fd, n_gtrim;

    initial begin
        t_cal = plus_real("tcal_ns");
        t_s   = plus_real("ts_ns");
        t_s0  = plus_real("ts0_ns");
        t_rst = plus_real("trst_ns");
        if (!$value$plusargs("gtrim=%d", n_gtrim)) $fatal(1, "filam_run: no +gtrim");
        if (n_gtrim < 0 || n_gtrim > 127) $fatal(1, "filam_run: GTRIM %0d is not 0..127", n_gtrim);
        gtrim = n_gtrim[6:0];
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "filam_run: no +mode");
        fd = 0;
        if ($value$plusargs("records=%s", rec_file)) begin
            fd = $fopen(rec_file, "w");
            if (fd == 0) $fatal(1, "filam_run: cannot write %s", rec_file);
        end
        #1;                                       // the model has read its parameters
        clocks_on = 1'b1;
        if (mode == "agree")      run_agree();
        else if (mode == "sweep") run_sweep();
        else if (mode == "cal")   run_cal();
        else if (mode == "gtrim") run_gtrim();
        else $fatal(1, "filam_run: unknown mode %s", mode);
        if (fd != 0) $fclose(fd);
        $finish;
    end

    // ---- agree: a current from power-up on its range, the third hold after READY ----------
    task automatic run_agree;
        real v;
        int k, n;
        if (!$value$plusargs("iph=%f", iph)) iph = 1e-6;
        if (!$value$plusargs("range=%d", k)) k = 2;
        if (k < 1 || k > 3) $fatal(1, "filam_run: range %0d is not 1, 2 or 3", k);
        if ($value$plusargs("trim_force=%d", n)) begin
            if (n < 0 || n > 63) $fatal(1, "filam_run: code %0d is not 0..63", n);
            trim_forced = n[5:0];
            force_on = 1'b1;
        end
        range_pins = k[1:0];
        power_up(t_rst - $realtime);              // RST_N released at the fixture's time
        repeat (3) next_held(v);
        if (hrange !== k[1:0]) $fatal(1, "filam_run: held range %b, not %0d", hrange, k);
        $display("model: agree hold_mv = %.6f trim = %0d hrange = %b running_code = %0d",
                 (v - vref) * 1e3, trim, hrange, trim_ch);
    endtask

    // ---- sweep: each range, every point that it covers --------------------------------------
    // R1 covers 10 to 110 nA, R2 100 nA to 1.1 uA, R3 1 to 11 uA; 20 points a decade from 10 nA
    task automatic run_sweep;
        real v, i, lo [1:3], hi [1:3];
        logic [1:0] code [1:3];
        lo[1] = 10e-9;  hi[1] = 110e-9;  code[1] = 2'b01;
        lo[2] = 100e-9; hi[2] = 1.1e-6;  code[2] = 2'b10;
        lo[3] = 1e-6;   hi[3] = 11e-6;   code[3] = 2'b11;
        range_pins = 2'b01;
        power_up(t_rst - $realtime);
        for (int k = 1; k <= 3; k++) begin
            use_range(code[k]);
            for (int n = 0; n <= 60; n++) begin
                i = 10e-9 * 10.0 ** (n / 20.0);
                if (i < lo[k] * 0.999 || i > hi[k] * 1.001) continue;
                @(negedge sample);                // a new current right after a hold edge
                iph = i;
                next_held(v);
                if (hrange !== code[k]) $fatal(1, "filam_run: held range %b, not %b", hrange, code[k]);
                $fdisplay(fd, "%0d %0d %.6e %.9f", k, n, i, v - vref);
            end
        end
        $display("model: sweep done trim = %0d", trim);
    endtask

    // ---- cal: power-ups with drawn mismatch, residual on R1 and R3, gain under light -------
    // One power-up: calibration in the dark on R1, a hold on R1, then R3, then 1 uA on R2; the
    // code at each strobe in step, their count in nstep.
    logic [5:0] step [0:5];
    int nstep;
    task automatic cal_power_up(output real v1, output real v3, output real v2);
        iph = 0.0;
        range_pins = 2'b01;
        nstep = 0;
        fork
            power_up(2.0 * t_cal);
            forever @(posedge strobe) begin if (nstep < 6) step[nstep] = trim; nstep++; end
        join_any
        disable fork;
        next_held(v1);
        use_range(2'b11);
        next_held(v3);
        use_range(2'b10);
        @(negedge sample);                        // the light arrives right after a hold edge
        iph = 1e-6;
        next_held(v2);
    endtask

    task automatic run_cal;
        int draws, code_ideal;
        string sig;
        real v1, v3, v2, v2_ref, r1, r3, g2;
        if (!$value$plusargs("draws=%d", draws)) $fatal(1, "filam_run: no +draws");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "filam_run: no +seed");
        if (!$value$plusargs("sigmas=%s", sig)) $fatal(1, "filam_run: no +sigmas");
        read_sigmas(sig);
        // the reference: the same power-up with no mismatch drawn
        cal_power_up(v1, v3, v2_ref);
        if (v2_ref - vref <= 0.0) $fatal(1, "filam_run: no signal at 1 uA on R2");
        $fdisplay(fd, "# draw vos_mv vcmp_mv i0_na ratio_pct code_step1..6 code ideal res_r1_na res_r3_na gain_r2_pct");
        for (int d = 0; d < draws; d++) begin
            draw_mismatch(gauss(s_vos));
            code_ideal = u_ch.ideal_code();
            cal_power_up(v1, v3, v2);
            if (nstep != 6) $fatal(1, "filam_run: %0d strobes in a calibration, not 6", nstep);
            r1 = (v1 - vref) / gain_of(1, 10e-9);
            r3 = (v3 - vref) / gain_of(3, 1e-6);
            g2 = ((v2 - vref) / (v2_ref - vref) - 1.0) * 100.0;
            $fdisplay(fd, "%0d %.4f %.4f %.4f %.4f %0d %0d %0d %0d %0d %0d %0d %0d %.5f %.4f %.5f", d,
                      u_ch.mm_vos * 1e3, u_ch.mm_vcmp * 1e3, u_ch.mm_i0 / u_ch.ratio_pt[0] * 1e9,
                      u_ch.mm_ratio * 100.0, step[0], step[1], step[2], step[3], step[4], step[5],
                      trim, code_ideal, r1 * 1e9, r3 * 1e9, g2);
        end
        $display("model: cal done draws = %0d", draws);
    endtask

    // ---- gtrim: parts with their feedback units' resistance drawn, every tap's gain ----------
    // Static: the model's settled output at each tap, no logic; the lines as the decoder gives
    // them for tap t. Each line: draw, tap, gain at 100 nA on R1, 1 uA on R2, 10 uA on R3 (kOhm,
    // the change of TAP from the dark over the current).
    task automatic run_gtrim;
        int draws;
        string sig;
        real i_pt [1:3], g [1:3];
        logic [3:1] rsel_k [1:3];
        logic [8:0] la;
        logic [7:0] lb;
        i_pt[1] = 100e-9; i_pt[2] = 1e-6; i_pt[3] = 10e-6;
        rsel_k[1] = 3'b001; rsel_k[2] = 3'b010; rsel_k[3] = 3'b100;
        if (!$value$plusargs("draws=%d", draws)) $fatal(1, "filam_run: no +draws");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "filam_run: no +seed");
        if (!$value$plusargs("sigmas=%s", sig)) $fatal(1, "filam_run: no +sigmas");
        if (fd == 0) $fatal(1, "filam_run: mode gtrim needs +records");
        read_sigmas(sig);
        $fdisplay(fd, "# draw rs tap gain_r1_kohm gain_r2_kohm gain_r3_kohm");
        for (int d = 0; d < draws; d++) begin
            u_ch.rs = 1.0 + gauss(s_res);
            for (int t = 0; t <= 64; t++) begin
                la = 9'd1 << (t / 8);
                lb = 8'd1 << (t % 8);
                for (int k = 1; k <= 3; k++)
                    g[k] = (u_ch.tap_of(i_pt[k], vref, 1'b0, rsel_k[k], 6'd32, la, lb)
                            - u_ch.tap_of(0.0, vref, 1'b0, rsel_k[k], 6'd32, la, lb)) / i_pt[k] / 1e3;
                $fdisplay(fd, "%0d %.6f %0d %.5f %.5f %.5f", d, u_ch.rs, t, g[1], g[2], g[3]);
            end
        end
        u_ch.rs = 1.0;
        $display("model: gtrim done draws = %0d", draws);
    endtask

endmodule
