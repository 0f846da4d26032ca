// Self-checking Icarus bench of rtl/filam_ctrl.sv.
//
//   iverilog -g2012 -Wall -o build/rtl/tb_filam_ctrl.vvp rtl/filam_ctrl.sv tests/rtl/tb_filam_ctrl.sv
//   vvp -n build/rtl/tb_filam_ctrl.vvp +cases=tests/cases/filam_ctrl_sar.txt
//
// Parts: unknown outputs at reset and after release; the start-up sequence counted in CLK_CAL
// edges; the trim search on a comparator model with a known offset (tests/cases/filam_ctrl_sar.txt);
// RANGE = 11 from power-up at 16 CLK_S phases; RANGE during calibration and release; range
// changes after READY with skewed pins, taken at a hold edge and applied at the CLK_S rise
// after it (never on a hold edge); 00 keeping the range; HRANGE at the taking edge; a
// reset in mid-search and in mid-operation; the gain-trim decode at all 128 codes of GTRIM, in
// reset before any clock edge and again in operation (GA, GB one-hot, the tap min(GTRIM, 64);
// tap 64 while CAL = 1),
// and GA and GB one-hot at every change through the run. Each failed check prints a line
// starting "MISS".
// The last line is "N passed, M failed"; the exit status is non-zero if M > 0.
`timescale 1ns/1ps

module tb_filam_ctrl;

    localparam real T_CAL  = 40_000.0;   // ns, 25 kHz
    localparam real T_S    = 200_000.0;  // ns, 5 kHz
    localparam real LSB_MV = 0.5;        // one trim code at the op-amp input
    localparam real T_FIRST_HOLD_MAX = 820_000.0;  // RST_N to first hold: 60 + 14 x 40 + 200 us

    logic       clk_cal = 1'b0;
    logic       clk_s   = 1'b1;
    logic       rst_n   = 1'b0;          // power-on reset from time 0, no edge on RST_N
    logic       comp    = 1'b0;
    logic [1:0] range_pins = 2'b01;
    logic [6:0] gtrim = 7'd40;           // the trim register's code, static between the sweeps

    wire        cal, strobe, pre_en, sample, ready;
    wire [3:1]  rsel;
    wire [5:0]  trim;
    wire [1:0]  hrange;
    wire        stup;
    wire [8:0]  ga;
    wire [7:0]  gb;

    filam_ctrl dut (
        .CLK_CAL(clk_cal), .CLK_S(clk_s), .RST_N(rst_n), .RANGE(range_pins), .COMP(comp),
        .CAL(cal), .RSEL(rsel), .TRIM(trim), .STROBE(strobe), .PRE_EN(pre_en),
        .SAMPLE(sample), .READY(ready), .HRANGE(hrange), .STUP(stup),
        .GTRIM(gtrim), .GA(ga), .GB(gb)
    );

    // ---- Bookkeeping ---------------------------------------------------------------------
    integer n_pass = 0, n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass = n_pass + 1;
        else begin
            n_fail = n_fail + 1;
            $display("MISS %s (t = %0.3f us)", what, $realtime / 1000.0);
        end
    endtask

    task automatic finish_run;
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail > 0 ? 1 : 0);
    endtask

    function automatic bit same_t(input real a, input real b);
        return (a - b < 0.5) && (b - a < 0.5);
    endfunction

    function automatic logic [3:1] onehot(input logic [1:0] code);
        return {code == 2'b11, code == 2'b10, code == 2'b01};
    endfunction

    // ---- Clocks ----------------------------------------------------------------------------
    always #(T_CAL / 2) clk_cal = ~clk_cal;   // rising edges at 20, 60, 100 ... us

    real s_lead = 50_000.0;                   // restart to the first CLK_S falling edge
    always begin : gen_s
        clk_s = 1'b1;
        #(s_lead);
        forever begin
            clk_s = 1'b0; #(T_S / 2);
            clk_s = 1'b1; #(T_S / 2);
        end
    end

    task automatic restart_s(input real lead);
        s_lead = lead;
        disable gen_s;
    endtask

    // ---- Comparator model ---------------------------------------------------------------
    // OUT - VREF is proportional to x_code - effective code, with the effective code TRIM - 0.5
    // while CAL = 1 (the half unit). The latch decides on STROBE rising; 2 ns after STROBE falls
    // COMP shows the wrong answer, so a read at any other moment gives a wrong code.
    real    x_code = 31.5;
    bit     comp_true = 1'b0;
    integer strobe_bad = 0;

    always @(posedge strobe) begin
        comp_true = (x_code - ($itor(trim) - (cal ? 0.5 : 0.0))) > 0.0;
        comp = comp_true;
        if (cal !== 1'b1 || pre_en !== 1'b1) strobe_bad = strobe_bad + 1;
    end
    always @(negedge strobe) comp <= #2 ~comp_true;

    // ---- Event log of one power-up -------------------------------------------------------
    bit     logging = 1'b0;
    bit     neg_seen = 1'b0;
    real    t_rel = 0.0;
    integer nk = 0;
    real    tk [1:24];                        // CLK_CAL rising edges after the synchronised release
    integer n_cal_up, n_cal_dn, n_pre_up, n_pre_dn, n_rdy_up, n_smp_up, n_smp_dn;
    integer n_stup_up, n_stup_dn;
    integer n_str_up, n_str_dn, n_trim, n_sneg, n_spos, n_rsel;
    real    t_cal_up, t_cal_dn, t_pre_up, t_pre_dn, t_rdy_up, t_smp_up1, t_smp_dn1;
    real    t_stup_dn;
    real    t_str_up [0:15];
    real    t_str_dn [0:15];
    real    t_trim   [0:15];
    real    t_sneg   [0:63];
    real    t_spos   [0:63];
    real    t_rsel   [0:15];
    logic [3:1] v_rsel [0:15];

    task automatic clear_log;
        neg_seen = 1'b0; nk = 0;
        n_cal_up = 0; n_cal_dn = 0; n_pre_up = 0; n_pre_dn = 0; n_rdy_up = 0;
        n_smp_up = 0; n_smp_dn = 0; n_str_up = 0; n_str_dn = 0; n_trim = 0;
        n_sneg = 0; n_spos = 0; n_rsel = 0; strobe_bad = 0;
        n_stup_up = 0; n_stup_dn = 0; t_stup_dn = -1;
        t_cal_up = -1; t_cal_dn = -1; t_pre_up = -1; t_pre_dn = -1; t_rdy_up = -1;
        t_smp_up1 = -1; t_smp_dn1 = -1;
    endtask

    always @(negedge clk_cal) if (logging && rst_n === 1'b1) neg_seen = 1'b1;
    always @(posedge clk_cal) if (logging && neg_seen && nk < 24) begin
        nk = nk + 1; tk[nk] = $realtime;
    end
    always @(negedge clk_s) if (logging && n_sneg < 64) begin
        t_sneg[n_sneg] = $realtime; n_sneg = n_sneg + 1;
    end
    always @(posedge clk_s) if (logging && n_spos < 64) begin
        t_spos[n_spos] = $realtime; n_spos = n_spos + 1;
    end
    always @(posedge cal)    if (logging) begin n_cal_up++; t_cal_up = $realtime; end
    always @(negedge cal)    if (logging) begin n_cal_dn++; t_cal_dn = $realtime; end
    always @(posedge pre_en) if (logging) begin n_pre_up++; t_pre_up = $realtime; end
    always @(negedge pre_en) if (logging) begin n_pre_dn++; t_pre_dn = $realtime; end
    always @(posedge ready)  if (logging) begin n_rdy_up++; t_rdy_up = $realtime; end
    always @(posedge stup)   if (logging) n_stup_up++;
    always @(negedge stup)   if (logging) begin n_stup_dn++; t_stup_dn = $realtime; end
    always @(posedge sample) if (logging) begin
        if (n_smp_up == 0) t_smp_up1 = $realtime;
        n_smp_up++;
    end
    always @(negedge sample) if (logging) begin
        if (n_smp_dn == 0) t_smp_dn1 = $realtime;
        n_smp_dn++;
    end
    always @(posedge strobe) if (logging && n_str_up < 16) begin
        t_str_up[n_str_up] = $realtime; n_str_up++;
    end
    always @(negedge strobe) if (logging && n_str_dn < 16) begin
        t_str_dn[n_str_dn] = $realtime; n_str_dn++;
    end
    always @(trim) if (logging && n_trim < 16) begin
        t_trim[n_trim] = $realtime; n_trim++;
    end
    always @(rsel) if (logging && n_rsel < 16) begin
        t_rsel[n_rsel] = $realtime; v_rsel[n_rsel] = rsel; n_rsel++;
    end

    // ---- Continuous monitors -------------------------------------------------------------
    bit     xmon = 1'b0;                      // on from the first reset assertion
    integer x_events = 0, onehot_bad = 0;
    wire [16:0] outs = {cal, rsel, trim, strobe, pre_en, sample, ready, hrange, stup};

    always @(outs) if (xmon) begin
        if (^outs === 1'bx) begin
            x_events++;
            $display("     unknown output %b at %0.3f us", outs, $realtime / 1000.0);
        end
        if (!(rsel === 3'b001 || rsel === 3'b010 || rsel === 3'b100)) onehot_bad++;
    end

    // GA and GB one-hot whenever either moves (the sweeps included), known or not
    integer gab_bad = 0;
    always @(ga or gb) if (xmon) begin
        if (!($countones(ga) == 1 && ^ga !== 1'bx && $countones(gb) == 1 && ^gb !== 1'bx))
            gab_bad++;
    end

    // While CAL = 1 the tree selects tap 64 (OUT), whatever GTRIM holds; after CAL falls, GTRIM's
    // tap again. Checked whenever CAL, GA or GB moves, a moment after (the decode is gates).
    integer gcal_bad = 0, gcal_seen = 0, grel_bad = 0;
    always @(cal or ga or gb) if (xmon) #0.01 begin
        if (cal === 1'b1) begin
            gcal_seen++;
            if (!(ga === 9'b1_0000_0000 && gb === 8'b0000_0001)) gcal_bad++;
        end else if (cal === 1'b0 && rst_n === 1'b1) begin
            if (!(ga === (9'd1 << ((gtrim > 64 ? 64 : gtrim) / 8))
                  && gb === (8'd1 << ((gtrim > 64 ? 64 : gtrim) % 8)))) grel_bad++;
        end
    end

    bit     follow_en = 1'b0;                 // SAMPLE must equal CLK_S
    integer follow_bad = 0;
    always @(clk_s)  if (follow_en) #0.01 if (sample !== clk_s) follow_bad++;
    always @(sample) if (follow_en) #0.01 if (sample !== clk_s) follow_bad++;

    // ---- Checks shared by the cases ------------------------------------------------------
    task automatic check_reset_state(input string tag);
        check(^outs !== 1'bx, {tag, ": every output is 0 or 1"});
        check(cal === 1'b0 && pre_en === 1'b0 && strobe === 1'b0 && sample === 1'b0
              && ready === 1'b0 && rsel === 3'b001 && trim === 6'b100000 && hrange === 2'b00
              && stup === 1'b1,
              {tag, ": reset values"});
    endtask

    // Gain trim: every code of GTRIM, one check a code. The tap is min(code, 64); GA has its
    // bit tap / 8 set and no other, GB its bit tap % 8 and no other. GTRIM is left at 127.
    task automatic gain_trim_sweep(input string tag);
        integer c, tap;
        logic [8:0] ga_exp;
        logic [7:0] gb_exp;
        for (c = 0; c < 128; c++) begin
            gtrim = c[6:0];
            #1;
            tap = c > 64 ? 64 : c;
            ga_exp = '0;
            gb_exp = '0;
            ga_exp[tap / 8] = 1'b1;
            gb_exp[tap % 8] = 1'b1;
            check(ga === ga_exp && gb === gb_exp,
                  $sformatf("%s: GTRIM = %0d, GA = %b, GB = %b (expected tap %0d: GA = %b, GB = %b)",
                            tag, c, ga, gb, tap, ga_exp, gb_exp));
        end
    endtask

    // Power-up from reset to two CLK_S periods past the first calibrated hold.
    //   pins     RANGE from reset on
    //   vos_mv   comparator offset; code its expected final TRIM
    //   s_lead   CLK_S: first falling edge this long after the CLK_CAL rising edge that starts
    //            the case; rel: RST_N rises this long after it
    //   expect   the range expected at READY (coded as RANGE)
    task automatic power_up(input logic [1:0] pins, input real vos_mv, input integer code,
                            input real s_lead_ns, input real rel_ns,
                            input logic [1:0] expect_rng, input string tag);
        real    x, xc, t_hold_exp;
        integer i, j, ok, found;
        string  s;

        @(posedge clk_cal);
        rst_n = 1'b0;
        restart_s(s_lead_ns);
        #1 check_reset_state({tag, " reset asserted"});
        range_pins = pins;
        x = 31.5 + vos_mv / LSB_MV;
        x_code = x;
        follow_en = 1'b0;
        clear_log;
        logging = 1'b1;
        #(rel_ns - 1.0);
        rst_n = 1'b1;
        t_rel = $realtime;
        #1 check(^outs !== 1'bx, {tag, ": outputs known after release"});

        wait (ready === 1'b1);
        #1;
        check(rsel === onehot(expect_rng) && hrange === 2'b00 && sample === 1'b1,
              $sformatf("%s: at READY RSEL = %b (expected %b), HRANGE = %b, SAMPLE = %b",
                        tag, rsel, onehot(expect_rng), hrange, sample));
        @(negedge clk_s);
        #1;
        check(hrange === expect_rng && rsel === onehot(expect_rng),
              $sformatf("%s: after the first hold HRANGE = %b, RSEL = %b (expected %b)",
                        tag, hrange, rsel, expect_rng));
        @(posedge clk_s);
        #1;
        check(rsel === onehot(expect_rng),
              $sformatf("%s: RSEL = %b at the hand-over after the first hold (expected %b)",
                        tag, rsel, onehot(expect_rng)));
        follow_en = 1'b1; follow_bad = 0;
        repeat (2) @(negedge clk_s);
        #(T_S / 4);
        follow_en = 1'b0;
        logging = 1'b0;

        // Sequence, counted in CLK_CAL rising edges after the synchronised release.
        check(nk >= 15, $sformatf("%s: %0d CLK_CAL edges logged", tag, nk));
        check(tk[1] > t_rel && tk[1] - t_rel <= 60_000.5,
              $sformatf("%s: first CAL edge %0.1f us after RST_N", tag, (tk[1] - t_rel) / 1000.0));
        check(n_cal_up == 1 && same_t(t_cal_up, tk[1]), {tag, ": CAL rises at k = 1"});
        check(n_pre_up == 1 && same_t(t_pre_up, tk[1]), {tag, ": PRE_EN rises at k = 1"});
        check(n_smp_up >= 1 && same_t(t_smp_up1, tk[11]), {tag, ": SAMPLE rises at k = 11, as CAL falls"});
        check(n_cal_dn == 1 && same_t(t_cal_dn, tk[11]), {tag, ": CAL falls at k = 11"});
        check(n_pre_dn == 1 && same_t(t_pre_dn, tk[11]), {tag, ": PRE_EN falls at k = 11"});
        check(n_rdy_up == 1 && same_t(t_rdy_up, tk[15]), {tag, ": READY rises at k = 15"});
        check(n_stup_up == 0 && n_stup_dn == 1 && same_t(t_stup_dn, tk[4]),
              $sformatf("%s: STUP on from reset, falls once at k = 4 (%0d rises, %0d falls)",
                        tag, n_stup_up, n_stup_dn));
        ok = (n_str_up == 6 && n_str_dn == 6);
        for (i = 0; ok && i < 6; i++)
            if (!same_t(t_str_up[i], tk[5 + i] + T_CAL / 2) || !same_t(t_str_dn[i], tk[6 + i]))
                ok = 0;
        check(ok, $sformatf("%s: 6 strobes from the falling edge after k = 5..10 to k = 6..11 (%0d up, %0d down)",
                            tag, n_str_up, n_str_dn));
        check(strobe_bad == 0, {tag, ": every strobe while CAL = PRE_EN = 1"});
        ok = 1;
        for (j = 0; j < n_trim; j++) begin
            found = 0;
            for (i = 6; i <= 11; i++) if (same_t(t_trim[j], tk[i])) found = 1;
            if (!found) ok = 0;
        end
        check(ok, {tag, ": TRIM changes only at k = 6..11"});

        // SAMPLE: 0 while CAL = 1, 1 from k = 11 until the first CLK_S falling edge after READY.
        found = 0;
        t_hold_exp = -1.0;
        for (i = 0; i < n_sneg; i++)
            if (!found && t_sneg[i] > t_rdy_up + 0.5) begin found = 1; t_hold_exp = t_sneg[i]; end
        check(found && same_t(t_smp_dn1, t_hold_exp),
              $sformatf("%s: first SAMPLE fall %0.3f us, first CLK_S fall after READY %0.3f us",
                        tag, t_smp_dn1 / 1000.0, t_hold_exp / 1000.0));
        check(!same_t(t_smp_dn1, t_rdy_up), {tag, ": SAMPLE does not fall at the READY edge"});
        check(t_smp_dn1 - t_rel <= T_FIRST_HOLD_MAX,
              $sformatf("%s: first calibrated hold %0.1f us after RST_N", tag, (t_smp_dn1 - t_rel) / 1000.0));
        check(follow_bad == 0, $sformatf("%s: SAMPLE = CLK_S after the first hold (%0d misses)", tag, follow_bad));
        // The pre-READY range register stops loading one CLK_CAL period before READY, so RSEL
        // is still for at least that long before the first calibrated hold, whatever its phase.
        ok = 1;
        s = "";
        for (i = 0; i < n_rsel; i++)
            if (t_rsel[i] > t_smp_dn1 - T_CAL + 0.5 && t_rsel[i] < t_smp_dn1 + 0.5) begin
                ok = 0;
                s = $sformatf(" (moved at %0.3f us)", t_rsel[i] / 1000.0);
            end
        check(ok, {tag, ": RSEL still for a CLK_CAL period before the first calibrated hold", s});

        // Range: R1 while CAL = 1.
        ok = 1;
        for (i = 0; i < n_rsel; i++)
            if (t_rsel[i] < t_cal_dn - 0.5 && t_rsel[i] > t_rel) ok = 0;
        check(ok, {tag, ": RSEL stays R1 while CAL = 1"});

        // Trim search.
        xc = x < 0.0 ? 0.0 : (x > 63.0 ? 63.0 : x);
        check(trim == code, $sformatf("%s: TRIM = %0d, expected %0d (x = %0.2f)", tag, trim, code, x));
        check($itor(trim) - xc <= 1.0 && xc - $itor(trim) <= 1.0,
              $sformatf("%s: TRIM = %0d within one code of %0.2f", tag, trim, xc));
    endtask

    // A range change after READY. Pins go to mid, then skew later to fin; the change must be
    // taken at the third CLK_S falling edge after the pins settle (HRANGE at that hold is still
    // the old range) and reach RSEL in one step at the CLK_S rising edge after it, so RSEL never
    // moves on a hold edge; the hold after that is on the new range. keep = 1: fin is 00 and
    // nothing may change.
    task automatic range_change(input logic [1:0] mid, input real skew_ns, input logic [1:0] fin,
                                input real after_edge_ns, input logic [1:0] from_rng,
                                input logic [1:0] to_rng, input string tag);
        integer   e, land, changes, on_rise;
        logic [3:1] prev;
        logic [1:0] hr [1:5];
        real      t_e3;

        @(negedge clk_s);
        #(after_edge_ns);
        check(rsel === onehot(from_rng), {tag, ": starting range"});
        logging = 1'b1; clear_log;
        range_pins = mid;
        #(skew_ns);
        range_pins = fin;
        prev = rsel; land = 0;
        for (e = 1; e <= 5; e++) begin
            @(negedge clk_s);
            if (e == 3) t_e3 = $realtime;
            #1;
            hr[e] = hrange;
            if (rsel !== prev && land == 0) land = e;
            prev = rsel;
        end
        logging = 1'b0;
        changes = n_rsel;
        for (e = 0; e < n_rsel; e++) begin
            on_rise = 0;
            for (int i = 0; i < n_spos; i++) if (same_t(t_rsel[e], t_spos[i])) on_rise = 1;
            check(on_rise, $sformatf("%s: RSEL change at %0.3f us falls on a CLK_S rising edge",
                                     tag, t_rsel[e] / 1000.0));
            for (int i = 0; i < n_sneg; i++)
                check(!same_t(t_rsel[e], t_sneg[i]),
                      $sformatf("%s: RSEL does not move on a hold edge (moved at %0.3f us)",
                                tag, t_rsel[e] / 1000.0));
        end
        if (to_rng == from_rng) begin
            check(changes == 0 && rsel === onehot(from_rng),
                  $sformatf("%s: range kept (%0d changes, RSEL = %b)", tag, changes, rsel));
            check(hrange === from_rng, $sformatf("%s: HRANGE = %b", tag, hrange));
        end else begin
            check(changes == 1 && rsel === onehot(to_rng),
                  $sformatf("%s: one change to %b (%0d changes, RSEL = %b)", tag, onehot(to_rng), changes, rsel));
            check(land == 4 && t_rsel[0] > t_e3 && t_rsel[0] - t_e3 < T_S / 2 + 0.5,
                  $sformatf("%s: taken at CLK_S falling edge 3 after the pins settle, applied at the rise after it (seen before edge %0d)", tag, land));
            check(hr[3] === from_rng,
                  $sformatf("%s: HRANGE at the hold that takes the code = %b (expected the old range %b)", tag, hr[3], from_rng));
            check(hr[4] === to_rng,
                  $sformatf("%s: HRANGE at the next hold = %b (expected %b)", tag, hr[4], to_rng));
        end
    endtask

    // ---- The run ---------------------------------------------------------------------------
    string  cases_path;
    integer fd, nread, n_cases, code, i;
    real    vos;
    string  line;
    real    vos_list [0:63];
    integer code_list [0:63];

    initial begin : watchdog
        #(300_000_000.0);
        check(0, "watchdog: the run did not finish in 300 ms of simulated time");
        finish_run;
    end

    initial begin : main
        if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/filam_ctrl_sar.txt";
        n_cases = 0;
        fd = $fopen(cases_path, "r");
        check(fd != 0, {"open ", cases_path});
        if (fd != 0) begin
            while (!$feof(fd)) begin
                line = "";
                nread = $fgets(line, fd);
                if (nread > 0 && $sscanf(line, "%f %d", vos, code) == 2 && n_cases < 64) begin
                    vos_list[n_cases] = vos; code_list[n_cases] = code;
                    n_cases++;
                end
            end
            $fclose(fd);
        end
        check(n_cases >= 8, $sformatf("%0d trim-search cases read from %s", n_cases, cases_path));

        // 1. RST_N low from time 0: the flops have seen no edge yet (the first CLK_CAL edge
        //    is at 20 us), and every output must still be known and at its reset value. This
        //    is how d_cosim starts the module.
        #1000;
        xmon = 1'b1;
        #9000 check_reset_state("RST_N low from time 0, before any clock edge");
        //    The gain trim in reset, before any clock edge: it follows GTRIM alone.
        gain_trim_sweep("gain trim in reset");
        gtrim = 7'd40;

        // 2. Trim search and sequence, one power-up a case, CLK_S and RST_N phases varied.
        for (i = 0; i < n_cases; i++)
            power_up(2'b01, vos_list[i], code_list[i], 7_000.0 + 23_000.0 * i,
                     50_000.0 + 7_300.0 * (i % 6),
                     2'b01, $sformatf("search %+0.2f mV", vos_list[i]));

        // 3. RANGE = 11 from power-up: R3 at the first calibrated hold, CLK_S phase swept over
        //    its period in 16 steps of 12.5 us (steps 0 and 8 put CLK_S edges on CLK_CAL edges).
        for (i = 0; i < 16; i++)
            power_up(2'b11, 3.1, 38, 12_500.0 * i, 50_000.0 + 11_000.0 * (i % 4),
                     2'b11, $sformatf("R3 from power-up, CLK_S phase %0.1f us", 12.5 * i));

        //    READY on a CLK_S falling edge, and 1 ns either side of one: the hold never comes
        //    at the READY edge itself (RST_N 50 us after a CLK_CAL rise puts READY 640 us after it).
        power_up(2'b11, 3.1, 38, 40_000.0, 50_000.0, 2'b11, "READY on a CLK_S fall");
        check(same_t(t_rdy_up, t_sneg[3]) && same_t(t_smp_dn1, t_sneg[4]),
              "READY on a CLK_S fall: the case puts them together, and the hold is one period later");
        power_up(2'b11, 3.1, 38, 40_001.0, 50_000.0, 2'b11, "CLK_S fall 1 ns after READY");
        check(same_t(t_smp_dn1 - t_rdy_up, 1.0), "CLK_S fall 1 ns after READY: the hold is there");
        power_up(2'b11, 3.1, 38, 39_999.0, 50_000.0, 2'b11, "CLK_S fall 1 ns before READY");
        check(same_t(t_smp_dn1 - t_rdy_up, T_S - 1.0), "CLK_S fall 1 ns before READY: the hold is one period later");

        // 4. RANGE = 00 from power-up keeps R1; RANGE = 10 gives R2.
        power_up(2'b00, -7.3, 17, 33_000.0, 55_000.0, 2'b01, "RANGE 00 from power-up");
        power_up(2'b10, -7.3, 17, 91_000.0, 55_000.0, 2'b10, "RANGE 10 from power-up");

        // 5. RANGE changes while CAL = 1, pins 30 us apart through 11 and through 00:
        //    RSEL stays R1 until CAL falls, then shows the final code only.
        fork
            power_up(2'b01, 0.26, 32, 120_000.0, 62_000.0, 2'b10, "R1 to R2 via 11 during CAL");
            begin
                #(62_000.0 + 150_000.0);
                range_pins = 2'b11; #30_000.0; range_pins = 2'b10;
            end
        join
        check(n_rsel == 1 && v_rsel[0] === 3'b010 && same_t(t_rsel[0], t_cal_dn),
              "R1 to R2 via 11 during CAL: one RSEL change, to R2, at CAL falling");
        fork
            power_up(2'b10, 0.26, 32, 140_000.0, 62_000.0, 2'b01, "R2 to R1 via 00 during CAL");
            begin
                #(62_000.0 + 230_000.0);
                range_pins = 2'b00; #30_000.0; range_pins = 2'b01;
            end
        join
        check(n_rsel == 0, "R2 to R1 via 00 during CAL: RSEL never leaves R1");

        // 6. A change between CAL falling and READY is still taken on CLK_CAL.
        fork
            power_up(2'b01, 3.1, 38, 160_000.0, 45_000.0, 2'b10, "R1 to R2 during release");
            begin
                wait (logging === 1'b1 && cal === 1'b1);
                @(negedge cal);
                #5_000.0 range_pins = 2'b11; #20_000.0; range_pins = 2'b10;
            end
        join
        check(n_rsel == 1 && v_rsel[0] === 3'b010 && same_t(t_rsel[0], tk[14]),
              "R1 to R2 during release: lands at k = 14, before READY");

        //    Pins changing just before the pre-READY range register stops loading, with the
        //    first hold 1 ns after READY: between the 11th and 12th CLK_CAL rises the code is
        //    taken at the 14th (one period before READY); between the 12th and 13th it is left
        //    to the CLK_S side, and the first hold is still on R1.
        fork
            power_up(2'b01, 3.1, 38, 40_001.0, 50_000.0, 2'b10, "R1 to R2 between k = 11 and 12, hold 1 ns after READY");
            begin
                wait (logging === 1'b1 && nk == 11);
                #(T_CAL / 2) range_pins = 2'b10;
            end
        join
        check(n_rsel >= 1 && v_rsel[0] === 3'b010 && same_t(t_rsel[0], tk[14]),
              "R1 to R2 between k = 11 and 12: RSEL moves at k = 14, one period before READY");
        range_pins = 2'b01;
        fork
            power_up(2'b01, 3.1, 38, 40_001.0, 50_000.0, 2'b01, "R1 to R2 between k = 12 and 13, hold 1 ns after READY");
            begin
                wait (logging === 1'b1 && nk == 12);
                #(T_CAL / 2) range_pins = 2'b10;
            end
        join
        check(n_rsel >= 1 && v_rsel[0] === 3'b010 && t_rsel[0] > t_smp_dn1,
              "R1 to R2 between k = 12 and 13: RSEL moves only after the first calibrated hold");

        // 7. Changes after READY, pins 30 us apart (through 11 and 00), near and far from a
        //    hold edge, single-pin changes, and 00 keeping the range.
        power_up(2'b01, 3.1, 38, 64_000.0, 50_000.0, 2'b01, "operation");
        range_change(2'b11, 30_000.0, 2'b10,  40_000.0, 2'b01, 2'b10, "R1 to R2 via 11");
        range_change(2'b00, 30_000.0, 2'b01,  60_000.0, 2'b10, 2'b01, "R2 to R1 via 00");
        range_change(2'b00, 40_000.0, 2'b10, 170_000.0, 2'b01, 2'b10, "R1 to R2 via 00 across a hold edge");
        range_change(2'b11, 30_000.0, 2'b01, 185_000.0, 2'b10, 2'b01, "R2 to R1 via 11 across a hold edge");
        range_change(2'b11, 0.0,      2'b11,  90_000.0, 2'b01, 2'b11, "R1 to R3");
        range_change(2'b00, 0.0,      2'b00,  90_000.0, 2'b11, 2'b11, "00 keeps R3");
        range_change(2'b10, 0.0,      2'b10, 120_000.0, 2'b11, 2'b10, "R3 to R2");
        range_change(2'b00, 10_000.0, 2'b00,  10_000.0, 2'b10, 2'b10, "00 keeps R2");

        // 8. Reset asserted in mid-search and while holding: every output at its reset value.
        @(posedge clk_cal);
        rst_n = 1'b0;
        #(50_000.0);
        rst_n = 1'b1;
        wait (trim !== 6'b100000 && cal === 1'b1);
        #(T_CAL / 4);
        rst_n = 1'b0;
        #1 check_reset_state("reset during the search");
        power_up(2'b11, -12.4, 7, 20_000.0, 50_000.0, 2'b11, "power-up after a mid-search reset");
        @(negedge clk_s);
        #(T_S / 4);
        rst_n = 1'b0;
        #1 check_reset_state("reset while holding");
        #(T_S);
        rst_n = 1'b1;
        #1 check(^outs !== 1'bx, "outputs known after the last release");
        repeat (3) @(posedge clk_cal);
        #1 check(cal === 1'b1 && sample === 1'b0, "sequence restarts after the last release (S/H holding)");

        // 9. A 5 us reset pulse between CLK_CAL falling edges during operation: the clears act
        //    at once, and the sequence restarts from the next CLK_CAL fall.
        power_up(2'b10, 3.1, 38, 64_000.0, 50_000.0, 2'b10, "operation before a short reset");
        @(posedge clk_cal);
        #2_000;
        rst_n = 1'b0;
        #1 check_reset_state("5 us reset pulse");
        #4_999;
        rst_n = 1'b1;
        #1 check(ready === 1'b0 && cal === 1'b0 && rsel === 3'b001 && trim === 6'b100000,
                 "after a 5 us reset pulse the state stays cleared");
        @(negedge clk_cal);
        @(posedge clk_cal);
        #1 check(cal === 1'b1 && ready === 1'b0 && sample === 1'b0,
                 "after a 5 us reset pulse calibration restarts at the next CLK_CAL rise");

        // 10. The gain trim again in operation, a quarter CLK_S period after a hold edge of the
        //     calibration that the short reset restarted.
        wait (ready === 1'b1);
        @(negedge clk_s);
        #(T_S / 4);
        check(ready === 1'b1 && cal === 1'b0, "in operation before the gain-trim sweep");
        gain_trim_sweep("gain trim in operation");
        gtrim = 7'd40;

        check(x_events == 0, $sformatf("no unknown output after the first reset (%0d seen)", x_events));
        check(onehot_bad == 0, $sformatf("RSEL always one-hot (%0d violations)", onehot_bad));
        check(gab_bad == 0, $sformatf("GA and GB always one-hot (%0d violations)", gab_bad));
        check(gcal_seen > 0 && gcal_bad == 0,
              $sformatf("tap 64 while CAL = 1 (%0d of %0d changes otherwise)", gcal_bad, gcal_seen));
        check(grel_bad == 0, $sformatf("GTRIM's tap while CAL = 0 (%0d changes otherwise)", grel_bad));
        finish_run;
    end

endmodule
