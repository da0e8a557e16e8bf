// Both integrators driven past their limits under CALM, turned back, then reset

`timescale 1ns / 1ps

module model_clip_tb;

    localparam real PERIOD = 781.25;

    logic       clk = 1'b0;
    logic       rst1 = 1'b1;
    logic       rst2 = 1'b1;
    logic       calm = 1'b1;
    logic [5:0] trim = 6'd32;
    real        u = 0.0;
    logic [2:0] d;
    logic       cmp_mid;

    integer push_cycles, return_cycles, cycle;
    real    offset;

    kawmod_model model (
        .clk(clk), .rst1(rst1), .rst2(rst2), .calm(calm), .dwa_en(1'b1), .trim(trim),
        .u(u), .d(d), .cmp_mid(cmp_mid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Inputs change and the state is read a quarter period after each rise,
    // away from the sampling at the fall and the transfer at the rise.
    task automatic run(integer count);
        repeat (count) begin
            @(posedge clk);
            #(PERIOD / 4);
            cycle++;
            $display("state %0d %.12e %.12e", cycle, model.x1, model.x2);
        end
    endtask

    initial begin
        if (!$value$plusargs("push=%d", push_cycles) || !$value$plusargs("return=%d", return_cycles))
            $fatal(1, "model_clip_tb: no +push=N +return=N");
        if (!$value$plusargs("offset=%f", offset))
            $fatal(1, "model_clip_tb: no +offset=V");

        cycle = 0;
        run(1);
        model.vos1_mid = -offset;
        rst1 = 1'b0;
        rst2 = 1'b0;
        run(push_cycles);

        model.vos1_mid = offset;
        $display("turn %0d", cycle);
        run(return_cycles);

        rst1 = 1'b1;
        rst2 = 1'b1;
        $display("reset %0d", cycle);
        run(1);
        $display("limits %.12e %.12e", model.vmax1, model.vmax2);
        $finish;
    end

endmodule
