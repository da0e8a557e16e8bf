// One calibration trial per offset on the model that is compiled with it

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
    logic [2:0] d;
    logic       mid;

    integer offsets;
    real    first, last, offset;

    kawmod_model model (
        .clk(clk), .rst1(rst1), .rst2(rst2), .calm(calm), .dwa_en(1'b1), .trim(trim),
        .u(u), .d(d), .cmp_mid(mid)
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
            model.vos1_mid = offset;

            for (int cycle = 0; cycle <= DECIDE_CYCLE; cycle++) begin
                rst1 = (cycle == 0);
                rst2 = (cycle <= INT2_HOLD_CYCLES);
                if (cycle < DECIDE_CYCLE)
                    @(posedge clk);
            end

            // The decision of the last cycle is read at its closing edge, before x2 moves on.
            @(posedge clk);
            if (mid !== (model.x2 > model.th_mid))
                $fatal(1, "model_cal_trial_tb: cmp_mid does not match x2 of the decide cycle");
            $display("trial %.6e %.6e %.6e %0d", offset, model.shift, model.x2, mid);
        end
        $finish;
    end

endmodule
