// One calibration trial per offset, on a healthy model and on one whose C2d follows the quantizer under CALM

`timescale 1ns / 1ps

module model_cal_trial_tb;

    localparam real PERIOD = 781.25;

    // trial timing of kawmod_cal
    localparam int INT2_HOLD_CYCLES = 32;
    localparam int DECIDE_CYCLE = 65;

    logic       clk = 1'b0;
    logic       rst1, rst2;
    logic       calm = 1'b1;
    logic [5:0] trim = 6'd32;
    real        u = 0.0;
    logic [2:0] d_healthy, d_faulty;
    logic       mid_healthy, mid_faulty;

    integer offsets;
    real    first, last, offset;

    kawmod_model healthy (
        .clk(clk), .rst1(rst1), .rst2(rst2), .calm(calm), .trim(trim),
        .u(u), .d(d_healthy), .cmp_mid(mid_healthy)
    );

    kawmod_model #(.c2d_follows_in_cal(1'b1)) faulty (
        .clk(clk), .rst1(rst1), .rst2(rst2), .calm(calm), .trim(trim),
        .u(u), .d(d_faulty), .cmp_mid(mid_faulty)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("offsets=%d", offsets) || offsets < 2)
            $fatal(1, "model_cal_trial_tb: no +offsets=N");
        if (!$value$plusargs("first=%f", first) || !$value$plusargs("last=%f", last))
            $fatal(1, "model_cal_trial_tb: no +first=V +last=V");

        @(posedge clk);
        for (int k = 0; k < offsets; k++) begin
            offset = first + (last - first) * k / (offsets - 1);

            // Offsets change at the start of a reset cycle, so the racing transfer at this edge is discarded.
            healthy.vos1_mid = offset;
            faulty.vos1_mid = offset;

            for (int cycle = 0; cycle <= DECIDE_CYCLE; cycle++) begin
                rst1 = (cycle == 0);
                rst2 = (cycle <= INT2_HOLD_CYCLES);
                if (cycle < DECIDE_CYCLE)
                    @(posedge clk);
            end

            // The decision of the last cycle is read at its closing edge, before x2 moves on.
            @(posedge clk);
            if (mid_healthy !== (healthy.x2 > healthy.th_mid) || mid_faulty !== (faulty.x2 > faulty.th_mid))
                $fatal(1, "model_cal_trial_tb: cmp_mid does not match x2 of the decide cycle");
            $display("trial %.6e %.6e %.6e %0d %.6e %0d", offset, healthy.shift,
                     healthy.x2, mid_healthy, faulty.x2, mid_faulty);
        end
        $finish;
    end

endmodule
