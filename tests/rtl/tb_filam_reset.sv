// Unknown outputs of rtl/filam_ctrl.sv after reset, in Icarus.
//
//   iverilog -g2012 -o tb.vvp rtl/filam_ctrl.sv tests/rtl/tb_filam_reset.sv
//   vvp -n tb.vvp +tcal_ns=.. +ts_ns=.. +ts0_ns=.. +trst_ns=..  (benches/lib/channel_fixture.inc)
//
// RST_N low from time 0: checked before any clock edge, with RANGE and COMP unknown; then with
// both clocks running; then released into calibration and operation, and asserted in
// mid-operation and in mid-search, checked at once and while held, and after each release.
// GTRIM is a defined code from time 0 (a static trim), so the gain-trim lines GA and GB are
// checked with the other outputs: 34 output bits a check.
// Each check counts the output bits that are X or Z and prints a line starting "MISS" when any
// is; the last line is "unknown_outputs = N", the count over all checks; the exit status is
// non-zero if N > 0.
`timescale 1ns/1ps

module tb_filam_reset;

    real t_cal, t_s, t_s0, t_rst;
    logic       clk_cal = 1'b0, clk_s = 1'b1, rst_n = 1'b0;
    logic [1:0] range_pins = 2'bxx;           // unknown until one CLK_S period before release
    logic       comp = 1'bx;
    logic [6:0] gtrim = 7'd40;                // the trim register's code, static

    wire        cal, strobe, pre_en, sample, ready;
    wire [3:1]  rsel;
    wire [5:0]  trim;
    wire [1:0]  hrange;
    wire        stup;
    wire [8:0]  ga;
    wire [7:0]  gb;
    wire [33:0] outs = {cal, rsel, trim, strobe, pre_en, sample, ready, hrange, stup, ga, gb};

    filam_ctrl dut (
        .CLK_CAL(clk_cal), .CLK_S(clk_s), .RST_N(rst_n), .RANGE(range_pins), .COMP(comp),
        .CAL(cal), .RSEL(rsel), .TRIM(trim), .STROBE(strobe), .PRE_EN(pre_en),
        .SAMPLE(sample), .READY(ready), .HRANGE(hrange), .STUP(stup),
        .GTRIM(gtrim), .GA(ga), .GB(gb)
    );

    // comparator stand-in: keeps the trial bit below code 40
    always @(posedge strobe) if (comp !== 1'bx) comp = trim < 6'd40;

    function automatic real plus_real(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "tb_filam_reset: no +%s", name);
        return v;
    endfunction

    // clocks as the fixture gives them: CLK_CAL rises first at tcal/2, CLK_S falls first at ts0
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

    integer unknown = 0, n_checks = 0;

    task automatic check_known(input string tag);
        integer n;
        n = 0;
        for (int b = 0; b < 34; b++) if (outs[b] !== 1'b0 && outs[b] !== 1'b1) n++;
        n_checks++;
        unknown += n;
        if (n > 0) $display("MISS %s: %0d unknown output bits, outputs %b (t = %0.3f us)", tag, n, outs,
                            $realtime / 1000.0);
    endtask

    initial begin
        t_cal = plus_real("tcal_ns");
        t_s   = plus_real("ts_ns");
        t_s0  = plus_real("ts0_ns");
        t_rst = plus_real("trst_ns");
        clocks_on = 1'b1;

        // 1. RST_N low from time 0, no clock edge yet, RANGE and COMP unknown
        #0.001 check_known("time 0");
        #(t_cal / 2.0 - 1.001) check_known("before the first CLK_CAL edge");

        // 2. clocks running, RST_N still low
        #2 check_known("after the first CLK_CAL rise");
        #(t_s0 - t_cal / 2.0) check_known("after the first CLK_S fall");
        #(2.0 * t_s) check_known("two CLK_S periods later");

        // 3. released one CLK_S period after RANGE and COMP are known; calibration, operation
        range_pins = 2'b10;
        comp = 1'b0;
        #(t_s);
        rst_n = 1'b1;
        #1 check_known("after the release");
        @(posedge cal) #1 check_known("at CAL rising");
        repeat (6) @(posedge clk_cal);
        #1 check_known("in the search");
        @(posedge ready) #1 check_known("at READY");
        repeat (3) @(negedge clk_s);
        #1 check_known("in operation");

        // 4. asserted in mid-operation, a quarter CLK_S period after a hold edge
        #(t_s / 4.0);
        rst_n = 1'b0;
        #0.001 check_known("reset in operation, at once");
        #(t_s) check_known("reset in operation, held");
        rst_n = 1'b1;
        #1 check_known("after the second release");

        // 5. asserted in mid-search, STROBE high
        @(posedge cal);
        repeat (6) @(posedge clk_cal);
        #(0.75 * t_cal);
        rst_n = 1'b0;
        #0.001 check_known("reset in the search, at once");
        #(t_cal) check_known("reset in the search, held");
        rst_n = 1'b1;
        @(posedge ready) #1 check_known("READY after the third release");
        repeat (2) @(negedge clk_s);
        #1 check_known("operation after the third release");

        $display("%0d checks of 34 output bits", n_checks);
        $display("unknown_outputs = %0d", unknown);
        $finish_and_return(unknown > 0 ? 1 : 0);
    end

    initial begin
        #(1e8);
        $display("MISS the reset test did not finish in 100 ms of simulated time");
        $finish_and_return(1);
    end

endmodule
