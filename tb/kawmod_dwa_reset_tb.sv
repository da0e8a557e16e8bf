// kawmod_dwa from power-up: no unknown select through reset, through dwa_en low and after either

`timescale 1ns / 1ps

module kawmod_dwa_reset_tb;

    localparam real PERIOD = 781.25;
    localparam int  HELD_CYCLES = 3;
    localparam int  RUN_CYCLES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dwa_en = 1'b0;
    logic [2:0] d = 3'b000;
    logic [2:0] sel_reset, sel_enable;

    integer unknown = 0;
    integer checks = 0;

    // one copy leaves power-up through rst_n, the other through dwa_en
    kawmod_dwa by_reset (.clk(clk), .rst_n(rst_n), .dwa_en(1'b1), .d(d), .sel(sel_reset));
    kawmod_dwa by_enable (.clk(clk), .rst_n(1'b1), .dwa_en(dwa_en), .d(d), .sel(sel_enable));

    always #(PERIOD / 2) clk = ~clk;

    task automatic count_unknown();
        for (int k = 0; k < 3; k++) begin
            unknown += $isunknown(sel_reset[k]) + $isunknown(sel_enable[k]);
            checks += 2;
        end
    endtask

    function automatic logic [2:0] code(input integer index);
        case (index % 4)
            0: return 3'b000;
            1: return 3'b001;
            2: return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    // every code in turn, outputs read after the decision and after the rise of phi1, outputs read after the decision and after the rise
    task automatic run_cycle(input integer index);
        @(negedge clk);
        #3 d = code(index);
        #1 count_unknown();
        @(posedge clk);
        #1 count_unknown();
    endtask

    initial begin
        #1 count_unknown();

        for (int cycle = 0; cycle < HELD_CYCLES * 4; cycle++)
            run_cycle(cycle);

        @(negedge clk);
        #(PERIOD / 8);
        rst_n = 1'b1;
        dwa_en = 1'b1;

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++)
            run_cycle(cycle + cycle / 4);

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        if (unknown > 0)
            $fatal(1, "kawmod_dwa_reset_tb: %0d unknown outputs", unknown);
        $finish;
    end

endmodule
