// Conversion run of the real-number model: sine plus DC in, one level a line out

`timescale 1ns / 1ps

module kawmod_model_tb;

    localparam real PERIOD = 781.25;
    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       rst1, rst2, calm;
    logic [5:0] trim = 6'd32;
    real        u;
    logic [2:0] d;
    logic       cmp_mid;

    integer cycles, bin, dwa, handle;
    real    amp, dc;
    string  out_path;

    kawmod_model model (
        .clk(clk), .rst1(rst1), .rst2(rst2), .calm(calm), .dwa_en(dwa != 0), .trim(trim),
        .u(u), .d(d), .cmp_mid(cmp_mid)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer level(logic [2:0] code);
        if ($isunknown(code))
            $fatal(1, "kawmod_model_tb: comparator code %b", code);
        return 2 * $countones(code) - 3;
    endfunction

    function automatic real input_at(integer n);
        return dc + amp * $sin(2.0 * PI * bin * n / cycles);
    endfunction

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "kawmod_model_tb: no +cycles=N");
        if (!$value$plusargs("amp=%f", amp))
            $fatal(1, "kawmod_model_tb: no +amp=V");
        if (!$value$plusargs("bin=%d", bin) || bin < 0 || 2 * bin >= cycles)
            $fatal(1, "kawmod_model_tb: no +bin=K below half of +cycles");
        if (!$value$plusargs("dc=%f", dc))
            $fatal(1, "kawmod_model_tb: no +dc=V");
        if (!$value$plusargs("dwa=%d", dwa))
            $fatal(1, "kawmod_model_tb: no +dwa=0|1");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "kawmod_model_tb: no +out=PATH");

        handle = $fopen(out_path, "w");
        if (handle == 0)
            $fatal(1, "kawmod_model_tb: cannot write %s", out_path);

        // cycle 0 resets both integrators
        @(posedge clk);
        calm = 1'b0;
        rst1 = 1'b1;
        rst2 = 1'b1;
        u = input_at(0);

        // v[n] is read at edge n + 1
        for (integer n = 0; n < cycles; n++) begin
            @(posedge clk);
            $fdisplay(handle, "%0d", level(d));
            rst1 = 1'b0;
            rst2 = 1'b0;
            u = input_at(n + 1);
        end

        $fclose(handle);
        $finish;
    end

endmodule
