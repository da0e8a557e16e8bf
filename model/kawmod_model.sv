// Real-number model of kawmodulator, one rising clk edge a sample period.
// The comparators decide and the inputs of the cycle are sampled at the fall
// of clk (end of phi1), and both integrators take their new state at the next
// rise (end of phi2). Logic that samples d or cmp_mid at rising edge n + 1
// therefore sees the decision on x2[n], whatever its own assignment style.
// Each integrator saturates. Its differential output stops at +-vmax, the
// swing that its OTA has at the corner, and the state is held there.
// With dwa_en high the DAC units of both integrators are rotated as kawmod_dwa
// does it: unit k is selected when (k - p) mod 3 < n, and the pointer p moves
// on by n at the rise of clk, after the charge transfer has used it.

`timescale 1ns / 1ps

module kawmod_model (
    input  logic       clk,
    input  logic       rst1, rst2, calm,
    input  logic       dwa_en,
    input  logic [5:0] trim,
    input  real        u,
    output logic [2:0] d,
    output logic       cmp_mid
);

    localparam real PI = 3.14159265358979323846;
    localparam real OSR = 64.0;
    localparam logic [5:0] MID_CODE = 6'd32;

    // loop and blocks, in volts, seconds and V/V
    real vref, a1, g, c2x, c2d;
    real gain1, fu1, beta1, sr1, vmax1;
    real gain2, fu2, beta2, sr2, vmax2;
    real t_settle;
    real th_lo, th_mid, th_hi;
    real cu1_1, cu1_2, cu1_3;
    real cu2_1, cu2_2, cu2_3;
    real vos1_mid, w0, w1, w2, w3, w4, w5, shift, vos2;
    real noise_rms;

    // state
    real x1 = 0.0;
    real x2 = 0.0;
    int  pointer = 0;

    // inputs as sampled at the end of phi1
    real  u_sampled = 0.0;
    real  noise_sampled = 0.0;
    logic rst1_sampled = 1'b1;
    logic rst2_sampled = 1'b1;
    logic calm_sampled = 1'b0;
    logic [5:0] trim_sampled = MID_CODE;

    integer    seed;
    bit [63:0] noise_state;
    string     params_path;

    // parameter file
    string file_names[$];
    real   file_values[$];
    bit    file_used[$];

    // The words of one line are kept here, since Icarus crashes on a queue of
    // strings declared inside an automatic task.
    string words[$];

    function automatic real take(string name);
        foreach (file_names[k]) begin
            if (file_names[k] == name) begin
                file_used[k] = 1'b1;
                return file_values[k];
            end
        end
        $fatal(1, "kawmod_model: %s has no value in %s", name, params_path);
        return 0.0;
    endfunction

    // space, tab, line feed and carriage return by their codes, because
    // Icarus reads the string "\r" as the letter r
    function automatic bit blank(byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit number(string word);
        for (int k = 0; k < word.len(); k++) begin
            if (!((word[k] >= "0" && word[k] <= "9") || word[k] == "." || word[k] == "-" || word[k] == "+"
                  || word[k] == "e" || word[k] == "E"))
                return 1'b0;
        end
        return word.len() > 0;
    endfunction

    // Lines are split into words here rather than by one $sscanf, because
    // Icarus and Verilator count the conversions of a short line differently.
    task automatic read_file(string path);
        integer handle, hash, start;
        string  line;
        real    value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "kawmod_model: cannot open %s", path);

        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));

            hash = -1;
            for (int k = 0; k < line.len(); k++) begin
                if (hash < 0 && line[k] == "#")
                    hash = k;
            end
            if (hash >= 0)
                line = line.substr(0, hash - 1);

            words.delete();
            start = -1;
            for (int k = 0; k <= line.len(); k++) begin
                if (k < line.len() && !blank(line[k])) begin
                    if (start < 0)
                        start = k;
                end else if (start >= 0) begin
                    words.push_back(line.substr(start, k - 1));
                    start = -1;
                end
            end
            if (words.size() == 0)
                continue;

            if (words.size() != 2 || !number(words[1]) || $sscanf(words[1], "%f", value) != 1)
                $fatal(1, "kawmod_model: %s: cannot read '%s'", path, line);
            foreach (file_names[k]) begin
                if (file_names[k] == words[0])
                    $fatal(1, "kawmod_model: %s: %s is given twice", path, words[0]);
            end
            file_names.push_back(words[0]);
            file_values.push_back(value);
            file_used.push_back(1'b0);
        end
        $fclose(handle);
    endtask

    function automatic void check_positive(string name, real value);
        if (!(value > 0.0))
            $fatal(1, "kawmod_model: %s must be positive, got %g", name, value);
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "kawmod_model: no +params=PATH");
        read_file(params_path);

        vref      = take("vref");
        a1        = take("a1");
        g         = take("g");
        c2x       = take("c2x");
        c2d       = take("c2d");
        gain1     = take("gain1");
        fu1       = take("fu1");
        beta1     = take("beta1");
        sr1       = take("sr1");
        vmax1     = take("vmax1");
        gain2     = take("gain2");
        fu2       = take("fu2");
        beta2     = take("beta2");
        sr2       = take("sr2");
        vmax2     = take("vmax2");
        t_settle  = take("t_settle");
        th_lo     = take("th_lo");
        th_mid    = take("th_mid");
        th_hi     = take("th_hi");
        cu1_1     = take("cu1_1");
        cu1_2     = take("cu1_2");
        cu1_3     = take("cu1_3");
        cu2_1     = take("cu2_1");
        cu2_2     = take("cu2_2");
        cu2_3     = take("cu2_3");
        vos1_mid  = take("vos1_mid");
        w0        = take("w0");
        w1        = take("w1");
        w2        = take("w2");
        w3        = take("w3");
        w4        = take("w4");
        w5        = take("w5");
        shift     = take("shift");
        vos2      = take("vos2");
        noise_rms = take("noise_rms");

        foreach (file_names[k]) begin
            if (!file_used[k])
                $fatal(1, "kawmod_model: %s: unknown parameter %s", params_path, file_names[k]);
        end

        check_positive("vref", vref);
        check_positive("gain1", gain1);
        check_positive("fu1", fu1);
        check_positive("beta1", beta1);
        check_positive("sr1", sr1);
        check_positive("vmax1", vmax1);
        check_positive("gain2", gain2);
        check_positive("fu2", fu2);
        check_positive("beta2", beta2);
        check_positive("sr2", sr2);
        check_positive("vmax2", vmax2);
        check_positive("t_settle", t_settle);
        if (noise_rms < 0.0)
            $fatal(1, "kawmod_model: noise_rms must not be negative");

        // A noisy run must name its seed, to avoid a silent default.
        if (!$value$plusargs("seed=%d", seed)) begin
            if (noise_rms > 0.0)
                $fatal(1, "kawmod_model: noise_rms is %g but no +seed=N is given", noise_rms);
            seed = 1;
        end
        noise_state = mixed(64'(seed));
    end

    // settled share of a step
    function automatic real settled_fraction(real step, real fu, real beta, real sr, real window);
        real tau, linear_step, slew_time;

        tau = 1.0 / (2.0 * PI * fu * beta);
        linear_step = sr * tau;
        step = (step < 0.0) ? -step : step;

        if (step <= linear_step)
            return 1.0 - $exp(-window / tau);

        slew_time = (step - linear_step) / sr;
        if (slew_time >= window)
            return sr * window / step;

        return 1.0 - linear_step / step * $exp(-(window - slew_time) / tau);
    endfunction

    // output clipping
    function automatic real saturated(real x, real limit);
        if (x > limit)
            return limit;
        if (x < -limit)
            return -limit;
        return x;
    endfunction

    // units selected for a thermometer code, rotated from the pointer
    function automatic logic [2:0] selected(logic [2:0] code, int first);
        int count;
        logic [2:0] units;

        count = $countones(code);
        for (int k = 0; k < 3; k++)
            units[k] = ((k - first + 3) % 3) < count;
        return units;
    endfunction

    function automatic real dac_level(logic [2:0] code, real unit_1, real unit_2, real unit_3);
        return ((code[0] ? unit_1 : -unit_1)
              + (code[1] ? unit_2 : -unit_2)
              + (code[2] ? unit_3 : -unit_3)) / 3.0;
    endfunction

    function automatic real vos1(logic [5:0] code, logic cal);
        real weights[6];
        real offset;

        weights = '{w0, w1, w2, w3, w4, w5};
        offset = vos1_mid + (cal ? shift : 0.0);
        for (int i = 0; i < 6; i++)
            offset += (real'(code[i]) - real'(MID_CODE[i])) * weights[i];
        return offset;
    endfunction

    // The noise comes from our own generator (xorshift64* seeded through
    // splitmix64, then Box-Muller), so that Icarus and Verilator give the
    // same record sample for sample.
    function automatic bit [63:0] mixed(bit [63:0] value);
        value += 64'h9e3779b97f4a7c15;
        value = (value ^ (value >> 30)) * 64'hbf58476d1ce4e5b9;
        value = (value ^ (value >> 27)) * 64'h94d049bb133111eb;
        value ^= value >> 31;
        return (value == 64'd0) ? 64'd1 : value;
    endfunction

    // uniform in (0, 1], 53 bits
    function automatic real uniform();
        noise_state ^= noise_state >> 12;
        noise_state ^= noise_state << 25;
        noise_state ^= noise_state >> 27;
        return (real'((noise_state * 64'h2545f4914f6cdd1d) >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;

        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(2.0 * PI * uniform());
    endfunction

    // comparators and input sampling at the end of phi1
    always @(negedge clk) begin
        d[0]    <= (x2 > th_lo);
        d[1]    <= (x2 > th_mid);
        d[2]    <= (x2 > th_hi);
        cmp_mid <= (x2 > th_mid);

        u_sampled     <= u;
        noise_sampled <= noise_rms * $sqrt(OSR) * gaussian();
        rst1_sampled  <= rst1;
        rst2_sampled  <= rst2;
        calm_sampled  <= calm;
        trim_sampled  <= trim;
    end

    // charge transfer in phi2
    always @(posedge clk) begin : transfer
        real load1, load2, p1, p2, k1, k2, offset1, step1, step2, v1, v2, gain_in;
        logic [2:0] units;

        // Charge conservation at a virtual ground of finite gain: the summed
        // capacitance over Ci, divided by the gain, scales the new state, and
        // Ci's own share comes back with the old one.
        load1 = 1.0 + (1.0 + a1 + g) / gain1;
        load2 = 1.0 + (1.0 + c2x + c2d) / gain2;
        p1 = (1.0 + 1.0 / gain1) / load1;
        p2 = (1.0 + 1.0 / gain2) / load2;
        k1 = 1.0 / load1;
        k2 = 1.0 / load2;

        offset1 = vos1(trim_sampled, calm_sampled);
        units = (dwa_en && !$isunknown(d)) ? selected(d, pointer) : d;
        v1 = dac_level(units, cu1_1, cu1_2, cu1_3);
        v2 = dac_level(units, cu2_1, cu2_2, cu2_3);

        // the input is sampled on all three units of Cs1
        gain_in = a1 * (cu1_1 + cu1_2 + cu1_3) / 3.0;

        // Cs1 still samples its parked node under CALM, so its kT/C stays in.
        if (calm_sampled) begin
            step1 = a1 * (noise_sampled - offset1);
            step2 = c2x * x1 - (c2x + c2d) * vos2;
        end else begin
            step1 = gain_in * u_sampled + a1 * (noise_sampled - vref * v1 - offset1) - g * x2;
            step2 = c2x * x1 - c2d * vref * v2 - (c2x + c2d) * vos2;
        end

        x1 <= rst1_sampled ? 0.0
            : saturated(p1 * x1 + k1 * settled_fraction(step1, fu1, beta1, sr1, t_settle) * step1, vmax1);
        x2 <= rst2_sampled ? 0.0
            : saturated(p2 * x2 + k2 * settled_fraction(step2, fu2, beta2, sr2, t_settle) * step2, vmax2);

        // no move before the first decision
        if (dwa_en && !$isunknown(d))
            pointer <= (pointer + $countones(d)) % 3;
    end

endmodule
