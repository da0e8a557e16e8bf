// Draws of the model's noise generator, one a line

`timescale 1ns / 1ps

module model_noise_tb;

    logic [2:0] d;
    logic       cmp_mid;
    integer     draws;

    kawmod_model model (
        .clk(1'b0), .rst1(1'b1), .rst2(1'b1), .calm(1'b0), .dwa_en(1'b1), .trim(6'd32),
        .u(0.0), .d(d), .cmp_mid(cmp_mid)
    );

    initial begin
        if (!$value$plusargs("draws=%d", draws) || draws < 1)
            $fatal(1, "model_noise_tb: no +draws=N");

        // after the model has read its parameters and seed
        #1;
        repeat (draws)
            $display("draw %.17e", model.gaussian());
        $finish;
    end

endmodule
