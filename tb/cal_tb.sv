// Calibration logic around the model: one calibration from reset to cal_done

`timescale 1ns / 1ps

module cal_tb;

    localparam real PERIOD = 781.25;
    localparam int  CYCLE_LIMIT = 600;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_mid;
    logic [5:0] trim;
    logic       cal_mode, rst1, rst2, cal_done;
    logic [2:0] d;

    real    vos1_mid, vos2, th_mid;
    integer cycles, rst1_cycles, rst2_cycles, calm_low_early, unknown, handle;
    string  out_path;

    kawmod_cal cal (
        .clk(clk), .rst_n(rst_n), .cmp_mid(cmp_mid), .trim(trim),
        .cal_mode(cal_mode), .rst1(rst1), .rst2(rst2), .cal_done(cal_done)
    );

    kawmod_model model (
        .clk(clk), .rst1(rst1), .rst2(rst2), .calm(cal_mode), .dwa_en(1'b1), .trim(trim),
        .u(0.0), .d(d), .cmp_mid(cmp_mid)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer unknown_bits();
        logic [9:0] outputs = {trim, cal_mode, rst1, rst2, cal_done};
        integer count = 0;
        for (int k = 0; k < 10; k++)
            if ($isunknown(outputs[k]))
                count++;
        return count;
    endfunction

    initial begin
        if (!$value$plusargs("vos1_mid=%f", vos1_mid))
            $fatal(1, "cal_tb: no +vos1_mid=V");
        if (!$value$plusargs("vos2=%f", vos2))
            $fatal(1, "cal_tb: no +vos2=V");
        if (!$value$plusargs("th_mid=%f", th_mid))
            $fatal(1, "cal_tb: no +th_mid=V");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "cal_tb: no +out=PATH");

        // the case's offsets over the measured parameters
        #1;
        model.vos1_mid = vos1_mid;
        model.vos2 = vos2;
        model.th_mid = th_mid;

        // reset held for three cycles, outputs read at each falling edge
        unknown = 0;
        repeat (3) begin
            @(negedge clk);
            unknown += unknown_bits();
        end
        rst_n = 1'b1;

        // one line per cycle after the release until cal_done
        cycles = 0;
        rst1_cycles = rst1;
        rst2_cycles = rst2;
        calm_low_early = 0;
        while (!cal_done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            unknown += unknown_bits();
            rst1_cycles += rst1;
            rst2_cycles += rst2;
            if (!cal_mode && !cal_done)
                calm_low_early++;
        end

        // two more cycles with the code held
        repeat (2) begin
            @(negedge clk);
            unknown += unknown_bits();
        end

        handle = $fopen(out_path, "w");
        if (handle == 0)
            $fatal(1, "cal_tb: cannot write %s", out_path);
        $fdisplay(handle, "done %0d", cal_done);
        $fdisplay(handle, "cycles %0d", cycles);
        $fdisplay(handle, "code %0d", trim);
        $fdisplay(handle, "cal_mode %0d", cal_mode);
        $fdisplay(handle, "rst1_cycles %0d", rst1_cycles);
        $fdisplay(handle, "rst2_cycles %0d", rst2_cycles);
        $fdisplay(handle, "calm_low_early %0d", calm_low_early);
        $fdisplay(handle, "unknown %0d", unknown);
        $fclose(handle);
        $finish;
    end

endmodule
