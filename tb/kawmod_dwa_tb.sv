// Unit selection of kawmod_dwa against a counting reference, over a fixed-seed code stream

`timescale 1ns / 1ps

module kawmod_dwa_tb;

    localparam real PERIOD = 781.25;
    localparam int  CYCLES = 3600;

    // the comparators decide a few ns after phi1 falls
    localparam real DECIDE_DELAY = 3.0;

    // mode and reset changes, as cycles counted at the fall of phi1
    localparam int RELEASE_CYCLE = 3;
    localparam int ENABLE_LOW_CYCLE = 1200;
    localparam int ENABLE_HIGH_CYCLE = 1500;
    localparam int RESET_CYCLE = 2400;
    localparam int RESET_RELEASE_CYCLE = 2402;
    localparam int SECOND_LOW_CYCLE = 3000;
    localparam int SECOND_HIGH_CYCLE = 3100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dwa_en = 1'b1;
    logic [2:0] d = 3'b000;
    logic [2:0] sel;

    integer seed = 20261224;
    integer pointer = 0;
    integer cycle, failures, cases, unknown;
    integer visits[3][4];

    kawmod_dwa dut (.clk(clk), .rst_n(rst_n), .dwa_en(dwa_en), .d(d), .sel(sel));

    always #(PERIOD / 2) clk = ~clk;

    function automatic integer ones(input logic [2:0] code);
        integer count = 0;
        for (int k = 0; k < 3; k++)
            count += (code[k] == 1'b1);
        return count;
    endfunction

    // unit k is used when it lies fewer than n units after the pointer
    function automatic logic [2:0] expected_sel();
        logic [2:0] units;
        if (!dwa_en)
            return d;
        for (int k = 0; k < 3; k++)
            units[k] = ((k - pointer + 3) % 3) < ones(d);
        return units;
    endfunction

    task automatic check(input string moment);
        logic [2:0] expected = expected_sel();
        cases++;
        if ($isunknown(sel)) begin
            unknown++;
            failures++;
            $display("unknown sel %b at cycle %0d (%s), code %b", sel, cycle, moment, d);
        end else if (sel !== expected) begin
            failures++;
            $display("mismatch at cycle %0d (%s): code %b, pointer %0d, dwa_en %b, sel %b against %b",
                     cycle, moment, d, pointer, dwa_en, sel, expected);
        end
    endtask

    function automatic logic [2:0] next_code();
        case ({$random(seed)} % 4)
            0: return 3'b000;
            1: return 3'b001;
            2: return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    // reference pointer, moved at the rise of phi1
    always @(posedge clk) begin
        if (rst_n && dwa_en) begin
            visits[pointer][ones(d)]++;
            pointer = (pointer + ones(d)) % 3;
        end
        #1;
        check("after the rise of phi1");
    end

    initial begin
        failures = 0;
        cases = 0;
        unknown = 0;
        cycle = 0;
        foreach (visits[p, n])
            visits[p][n] = 0;

        for (cycle = 1; cycle <= CYCLES; cycle++) begin
            @(negedge clk);
            #(DECIDE_DELAY);
            d = next_code();
            #1;
            check("after the decision");

            // resets and mode changes land mid-cycle, away from both edges
            if (cycle == RELEASE_CYCLE || cycle == RESET_CYCLE || cycle == RESET_RELEASE_CYCLE
                    || cycle == ENABLE_LOW_CYCLE || cycle == ENABLE_HIGH_CYCLE
                    || cycle == SECOND_LOW_CYCLE || cycle == SECOND_HIGH_CYCLE) begin
                #(PERIOD / 8);
                case (cycle)
                    RELEASE_CYCLE, RESET_RELEASE_CYCLE: rst_n = 1'b1;
                    RESET_CYCLE: rst_n = 1'b0;
                    ENABLE_LOW_CYCLE, SECOND_LOW_CYCLE: dwa_en = 1'b0;
                    default: dwa_en = 1'b1;
                endcase
                if (!rst_n || !dwa_en)
                    pointer = 0;
                #1;
                check("after a reset or mode change");
            end
        end

        // every count from every pointer, with the rotation running
        for (int p = 0; p < 3; p++)
            for (int n = 0; n < 4; n++)
                if (visits[p][n] == 0) begin
                    failures++;
                    $display("never visited: %0d units from pointer %0d", n, p);
                end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (unknown > 0)
            $fatal(1, "kawmod_dwa_tb: %0d unknown outputs", unknown);
        $finish;
    end

endmodule
