// Seeded mismatch draws for the channel model, shared by the model's runner (model/filam_run.sv)
// and the logic bench (tests/rtl/tb_filam_channel.sv). Included inside a module that names its
// model instance u_ch and sets `seed` before the first draw.

integer seed = 1;
real    s_vos, s_vcmp, s_vcmp_d, s_i0, s_ratio, s_unit, s_res;   // sigmas, from read_sigmas

function automatic real uniform();
    return (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
endfunction

// Box-Muller on two uniform draws
function automatic real gauss(input real sigma);
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
endfunction

// One channel's mismatch: the op-amp offset as given, the rest drawn from the sigmas. The
// comparator's first decision is its later decisions' offset plus a drawn difference. A code
// moves one DAC unit from FB to FA, so bit b's 2^b units carry sqrt(2^b) unit sigmas. The DAC's
// bias (IB_DAC) is not drawn: its error scales every unit alike, which the search follows.
task automatic draw_mismatch(input real vos);
    real i_unit;
    i_unit = (u_ch.dac[0][63] - u_ch.dac[0][0]) / 63.0 / 2.0;
    u_ch.mm_vos   = vos;
    u_ch.mm_vcmp  = gauss(s_vcmp);
    u_ch.mm_vcmp_first = u_ch.mm_vcmp + gauss(s_vcmp_d);
    u_ch.mm_i0    = gauss(s_i0) * u_ch.ratio_pt[0];     // the sigma is given at the input
    u_ch.mm_ratio = gauss(s_ratio);
    for (int b = 0; b < 6; b++) u_ch.mm_bit[b] = gauss(s_unit * i_unit * $sqrt(2.0 ** b));
endtask

// sigmas of the mismatch terms, "name = value" lines (tests/cases/model_mismatch.txt)
task automatic read_sigmas(input string file);
    string line, name, eq;
    int f, n, got;
    real v;
    f = $fopen(file, "r");
    if (f == 0) $fatal(1, "read_sigmas: cannot open %s", file);
    got = 0;
    while (!$feof(f)) begin
        line = "";
        n = $fgets(line, f);
        if (n <= 1 || line[0] == 8'h23) continue;
        n = $sscanf(line, "%s %s %f", name, eq, v);
        if (n != 3 || eq != "=") $fatal(1, "read_sigmas: unparsed line in %s: %s", file, line);
        got++;
        if      (name == "sigma_vos_mv")    s_vos   = v * 1e-3;
        else if (name == "sigma_vcmp_mv")   s_vcmp  = v * 1e-3;
        else if (name == "sigma_vcmp_first_d_mv") s_vcmp_d = v * 1e-3;
        else if (name == "sigma_i0_na")     s_i0    = v * 1e-9;
        else if (name == "sigma_ratio_pct") s_ratio = v * 1e-2;
        else if (name == "sigma_unit_pct")  s_unit  = v * 1e-2;
        else if (name == "sigma_res_pct")   s_res   = v * 1e-2;
        else $fatal(1, "read_sigmas: unknown sigma %s in %s", name, file);
    end
    $fclose(f);
    if (got != 7) $fatal(1, "read_sigmas: %0d of 7 sigmas in %s", got, file);
endtask
