// filam_channel: real-number model of the Filam channel (doc/datasheet/model.md).
//
// Every block parameter is read from a file that the block simulations print
// (scripts/model_bench.py writes it as "name = value" lines); none is typed in here. The
// logic (rtl/filam_ctrl.sv) drives CAL, RSEL, TRIM, STROBE, PRE_EN, SAMPLE and GTRIM's lines
// GA, GB and reads COMP, as in the transistor channel. Settling is not modelled: OUT is the settled output of the
// inputs now, so the model holds the logic's timing but no transient.
//
// The mismatch terms (mm_*) are zero unless a bench sets them: a calibration record draws them.
`timescale 1ns/1ps

module filam_channel (
    input  real        IPH,      // photocurrent into IN, A
    input  real        VREF,     // V
    input  logic       CAL,
    input  logic [3:1] RSEL,
    input  logic [5:0] TRIM,
    input  logic       STROBE,
    input  logic       PRE_EN,
    input  logic       SAMPLE,
    input  logic [8:0] GA,       // GTRIM's tap t = 8 a + b, one-hot a
    input  logic [7:0] GB,       // one-hot b
    output logic       COMP,
    output real        OUT,      // transimpedance output, V
    output real        TAP,      // the tap of R1 that GTRIM selects, read by the S/H and COMP, V
    output real        HOLD      // held value for the ADC, V
);

    // ---- Parameters, from the block simulations ------------------------------------------
    // input mirror (model_aicm)
    real ratio_pt [0:6];         // I(SUM)/IPH at IPH = 10 nA x 10^(n/2)
    real i0;                     // current sunk from SUM in the dark, A
    // transimpedance stage (model_tia), ranges 1..3
    real r_k   [1:3];            // OUT to the sense point, Ohm
    real a_k   [1:3];            // op-amp gain
    real vos_k [1:3];            // op-amp input offset with the DAC at code 32, CAL = 0, V
    real kt_k  [1:3];            // offset per A of I(FA) - I(FB), V/A
    real v_hi, v_lo;             // output swing, V
    real tapf [0:64];            // (OUT - TAP)/(OUT - V_SNS) at each tap, 1 uA on R2
    // trim DAC (model_dac): I(FA) - I(FB) for each code, CAL = 0 and CAL = 1, A
    real dac [0:1][0:63];
    // comparator (comp_mc at this corner, no mismatch): input offset of the first decision
    // after PRE_EN rises (the MSB trial) and of every later one, V
    real vos_cmp_first, vos_cmp;
    // sample-and-hold (model_sh): pedestal at the ends of the swing, drift over 100 us, V, at
    // the two levels of OUT that model_sh held, V
    real ped_lo, ped_hi, drift_lo, drift_hi;
    real v_lo_sh, v_hi_sh;
    // the shared ADC's charge still on HOLD at a hold edge on R1, at the same two levels, V
    // (model_sh; R2's and R3's taps settle it, design review G1)
    real adc_lo_r1, adc_hi_r1;

    // ---- Mismatch terms a bench may draw ----------------------------------------------------
    real mm_vos = 0.0;           // op-amp input offset, V
    real mm_vcmp = 0.0;          // comparator offset, every decision after the first, V
    real mm_vcmp_first = 0.0;    // comparator offset, first decision after PRE_EN rises, V
    real mm_i0 = 0.0;            // dark residual at SUM, A
    real mm_ratio = 0.0;         // relative mirror ratio error
    real mm_bit [0:5] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // error of each DAC bit's units, A
    real rs = 1.0;               // the feedback units' resistance against this corner's (process)

    // ---- Reading the parameter file ---------------------------------------------------------
    integer n_read = 0;

    function automatic int idx_of(input string name, input string prefix);
        // "ratio_3" with prefix "ratio_" gives 3; -1 if the prefix does not match
        string tail;
        if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
        tail = name.substr(prefix.len(), name.len() - 1);
        return tail.atoi();
    endfunction

    // one "name = value" line of the file; prefixed names carry an index (ratio_3, dac1_na_17)
    task automatic set_param(input string name, input real v);
        int used;
        used = 1;
        if      (name == "i0_na")       i0 = v * 1e-9;
        else if (name == "vhi_v")       v_hi = v;
        else if (name == "vlo_v")       v_lo = v;
        else if (name == "vos_cmp_mv")  vos_cmp = v * 1e-3;
        else if (name == "vos_cmp_first_mv") vos_cmp_first = v * 1e-3;
        else if (name == "sh_lo_v")     v_lo_sh = v;
        else if (name == "sh_hi_v")     v_hi_sh = v;
        else if (name == "ped_lo_mv")   ped_lo = v * 1e-3;
        else if (name == "ped_hi_mv")   ped_hi = v * 1e-3;
        else if (name == "drift_lo_mv") drift_lo = v * 1e-3;
        else if (name == "drift_hi_mv") drift_hi = v * 1e-3;
        else if (name == "adc_lo_r1_mv") adc_lo_r1 = v * 1e-3;
        else if (name == "adc_hi_r1_mv") adc_hi_r1 = v * 1e-3;
        else if (idx_of(name, "ratio_") >= 0)    ratio_pt[idx_of(name, "ratio_")] = v;
        else if (idx_of(name, "r_ohm_") >= 0)    r_k[idx_of(name, "r_ohm_")] = v;
        else if (idx_of(name, "a_") >= 0)        a_k[idx_of(name, "a_")] = v;
        else if (idx_of(name, "vos_uv_") >= 0)   vos_k[idx_of(name, "vos_uv_")] = v * 1e-6;
        else if (idx_of(name, "kt_uv_na_") >= 0) kt_k[idx_of(name, "kt_uv_na_")] = v * 1e-6 / 1e-9;
        else if (idx_of(name, "dac0_na_") >= 0)  dac[0][idx_of(name, "dac0_na_")] = v * 1e-9;
        else if (idx_of(name, "dac1_na_") >= 0)  dac[1][idx_of(name, "dac1_na_")] = v * 1e-9;
        else if (idx_of(name, "tapf_") >= 0)     tapf[idx_of(name, "tapf_")] = v;
        else used = 0;                               // a figure the model does not use
        n_read = n_read + used;
    endtask

    // 7 ratios, i0, 3 x 4 stage figures, 2 swing limits, 128 DAC codes, 2 comparator
    // offsets, 4 S/H figures and their 2 levels, R1's 2 ADC residuals, 65 taps
    localparam int N_PARAMS = 7 + 1 + 12 + 2 + 128 + 2 + 4 + 2 + 2 + 65;

    task automatic load(input string file);
        int fd, n;
        string line, name, eq;
        real v;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "filam_channel: cannot open the parameter file '%s'", file);
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n <= 1 || line[0] == 8'h23) continue;
            n = $sscanf(line, "%s %s %f", name, eq, v);
            if (n != 3 || eq != "=") $fatal(1, "filam_channel: unparsed line in %s: %s", file, line);
            set_param(name, v);
        end
        $fclose(fd);
        if (n_read != N_PARAMS)
            $fatal(1, "filam_channel: %0d of %0d parameters in %s", n_read, N_PARAMS, file);
    endtask

    initial begin
        string file;
        if (!$value$plusargs("params=%s", file)) $fatal(1, "filam_channel: no +params=FILE");
        load(file);
    end

    // ---- Equations -------------------------------------------------------------------------
    // Input mirror: I(SUM) = ratio(IPH) IPH + I_0, none with CAL = 1 (steered to VDD);
    // the ratio is interpolated in log(IPH) between the simulated half-decade points.
    function automatic real ratio(input real i);
        real x;
        int n;
        if (i <= 10e-9) return ratio_pt[0];
        if (i >= 10e-6) return ratio_pt[6];
        x = 2.0 * $log10(i / 10e-9);          // 0 .. 6
        n = $rtoi(x);
        return ratio_pt[n] + (x - n) * (ratio_pt[n + 1] - ratio_pt[n]);
    endfunction

    function automatic real i_sum(input real iph, input logic cal);
        return cal ? 0.0 : ratio(iph) * (1.0 + mm_ratio) * iph + i0 + mm_i0;
    endfunction

    // Trim DAC: I(FA) - I(FB) for the code, each bit's units off by their mismatch.
    function automatic real i_trim(input logic [5:0] code, input logic cal);
        real d;
        d = dac[cal][code];
        for (int b = 0; b < 6; b++) d += code[b] ? mm_bit[b] : -mm_bit[b];
        return d;
    endfunction

    // Range: the one RSEL line that is high; 0 when none or more than one is.
    function automatic int range_k(input logic [3:1] rsel);
        case (rsel)
            3'b001:  return 1;
            3'b010:  return 2;
            3'b100:  return 3;
            default: return 0;
        endcase
    endfunction

    // Transimpedance stage: V_SNS = OUT - I R_k, V_SNS = VREF + V_os - (OUT - VREF)/A, so
    // OUT - VREF = (V_os + I R_k) A/(1 + A), within the output's swing. The trim moves V_os
    // by kt per A of I(FA) - I(FB) away from code 32 with CAL = 0.
    function automatic real vos_of(input int k, input logic [5:0] code, input logic cal);
        return vos_k[k] + mm_vos + kt_k[k] * (i_trim(code, cal) - dac[0][32]);
    endfunction

    function automatic real out_of(input real iph, input real vref, input logic cal,
                                   input logic [3:1] rsel, input logic [5:0] code);
        int k;
        real v;
        k = range_k(rsel);
        if (k == 0) return v_lo;                       // no feedback path: the output rails
        v = vref + (vos_of(k, code, cal) + i_sum(iph, cal) * r_k[k] * rs) * a_k[k] / (1.0 + a_k[k]);
        if (v > v_hi) v = v_hi;
        if (v < v_lo) v = v_lo;
        return v;
    endfunction

    // Gain trim: the tap index from the one-hot lines, -1 unless each has exactly one line high.
    function automatic int tap_index(input logic [8:0] ga, input logic [7:0] gb);
        int a, b;
        a = -1;
        b = -1;
        for (int n = 0; n <= 8; n++) if (ga[n] === 1'b1) a = (a == -1) ? n : -2;
        for (int n = 0; n <= 7; n++) if (gb[n] === 1'b1) b = (b == -1) ? n : -2;
        if (a < 0 || b < 0 || 8 * a + b > 64) return -1;
        return 8 * a + b;
    endfunction

    // TAP = OUT - f_t (OUT - V_SNS) = OUT - f_t I R_k: R1 carries its share of the current and
    // the tap lies f_t of the way down; with no tap selected the tree is open and TAP is left
    // at the bottom of the swing, a value no row accepts.
    function automatic real tap_of(input real iph, input real vref, input logic cal,
                                   input logic [3:1] rsel, input logic [5:0] code,
                                   input logic [8:0] ga, input logic [7:0] gb);
        int k, t;
        k = range_k(rsel);
        t = tap_index(ga, gb);
        if (t < 0) return v_lo;
        if (k == 0) return out_of(iph, vref, cal, rsel, code);
        return out_of(iph, vref, cal, rsel, code) - tapf[t] * i_sum(iph, cal) * r_k[k] * rs;
    endfunction

    // Sample-and-hold: pedestal and drift interpolated between the two simulated levels.
    function automatic real by_level(input real v, input real at_lo, input real at_hi);
        return at_lo + (v - v_lo_sh) * (at_hi - at_lo) / (v_hi_sh - v_lo_sh);
    endfunction

    always @* OUT = out_of(IPH, VREF, CAL, RSEL, TRIM);
    always @* TAP = tap_of(IPH, VREF, CAL, RSEL, TRIM, GA, GB);

    // The held value: tracks TAP while SAMPLE = 1; at SAMPLE's fall it keeps TAP plus the
    // pedestal, plus on R1 what the shared ADC's charge has left on HOLD, then drifts at its
    // 100-us rate (updated every microsecond while held).
    real v_held, t_held;
    function automatic real adc_left(input real v, input logic [3:1] rsel, input logic cal);
        return (range_k(rsel) == 1 && !cal) ? by_level(v, adc_lo_r1, adc_hi_r1) : 0.0;
    endfunction
    always @* if (SAMPLE) HOLD = TAP;
    always @(negedge SAMPLE) begin
        v_held = TAP + by_level(TAP, ped_lo, ped_hi) + adc_left(TAP, RSEL, CAL);
        t_held = $realtime;
        HOLD = v_held;
    end
    always #1000 if (!SAMPLE && t_held > 0.0)
        HOLD = v_held + by_level(v_held, drift_lo, drift_hi) * ($realtime - t_held - 10e3) / 100e3;

    // Comparator: decides at STROBE's rise while PRE_EN = 1, and holds the decision. The first
    // decision after PRE_EN rises follows the start-up auto-zero and has its own offset; every
    // later one follows the auto-zero of the decision before it.
    initial COMP = 1'b0;
    bit first_decision = 1'b0;
    always @(posedge PRE_EN) first_decision = 1'b1;
    function automatic real vcmp_of(input bit first);
        return first ? vos_cmp_first + mm_vcmp_first : vos_cmp + mm_vcmp;
    endfunction
    always @(posedge STROBE)
        if (PRE_EN) begin
            COMP = (TAP - VREF - vcmp_of(first_decision)) > 0.0;
            first_decision = 1'b0;
        end

    // ---- The calibration's ideal -------------------------------------------------------------
    // The code that brings the comparator's input nearest zero in running (CAL = 0) on R1,
    // the mirror's current left out (calibration cannot see it): what the search with its
    // half unit aims at. The later decisions' offset is the one that sets it: the first
    // decides only the MSB trial.
    function automatic int ideal_code();
        real best, e;
        int c;
        best = 1e9;
        ideal_code = 0;
        for (c = 0; c < 64; c++) begin
            e = vos_of(1, c[5:0], 1'b0) * a_k[1] / (1.0 + a_k[1]) - vos_cmp - mm_vcmp;
            if (e < 0.0) e = -e;
            if (e < best) begin best = e; ideal_code = c; end
        end
    endfunction

endmodule
