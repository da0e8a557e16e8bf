// kawmod_cal: offset calibration of the first integrator.
// After reset it holds the modulator in calibration mode, waits 32 cycles for
// the bias and the integrators to settle, and then searches the six trim bits
// from the MSB. Each trial resets both integrators for one cycle, lets OTA1
// integrate its own offset for 64 cycles (int2 released for the last 32) and
// reads the middle comparator in one decide cycle; the bit is kept when x2
// says that the offset is still below zero. The code then stays on trim and
// calibration mode is released. Every output comes straight from a flip-flop,
// because the resets and the trim code drive analog switches.

module kawmod_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_mid,
    output logic [5:0] trim,
    output logic       cal_mode,
    output logic       rst1,
    output logic       rst2,
    output logic       cal_done
);

    localparam int SETTLE_CYCLES = 32;
    localparam int INT2_HOLD_CYCLES = 32;
    localparam int INTEGRATE_CYCLES = 64;

    // cycle of a trial: 0 reset, 1 to 64 integrate, 65 decide
    localparam int DECIDE_CYCLE = INTEGRATE_CYCLES + 1;

    typedef enum logic [1:0] {SETTLE, SEARCH, DONE} state_t;

    state_t     state, state_next;
    logic [6:0] cycle, cycle_next;
    logic [2:0] bit_index, bit_index_next;
    logic [5:0] code, code_next;
    logic       rst1_next, rst2_next;

    // The offset falls as x2 rises: in calibration mode each phi2 moves
    // -Cs1 times OTA1's offset onto Ci1, and int2 integrates x1 without
    // inversion. A high middle comparator therefore means that the trial
    // code is still too low, so its bit stays set.
    wire keep_bit = cmp_mid;

    assign trim = code;

    // next state
    always_comb begin
        state_next     = state;
        cycle_next     = cycle + 1'b1;
        bit_index_next = bit_index;
        code_next      = code;

        case (state)
            SETTLE: begin
                if (cycle == SETTLE_CYCLES - 1) begin
                    state_next = SEARCH;
                    cycle_next = '0;
                end
            end

            SEARCH: begin
                if (cycle == DECIDE_CYCLE) begin
                    cycle_next = '0;
                    code_next[bit_index] = keep_bit;
                    if (bit_index == 3'd0) begin
                        state_next = DONE;
                    end else begin
                        bit_index_next = bit_index - 1'b1;
                        code_next[bit_index - 1'b1] = 1'b1;
                    end
                end
            end

            default: cycle_next = cycle;
        endcase
    end

    // resets for the cycle that follows
    always_comb begin
        case (state_next)
            SETTLE: begin
                rst1_next = 1'b1;
                rst2_next = 1'b1;
            end
            SEARCH: begin
                rst1_next = (cycle_next == '0);
                rst2_next = (cycle_next <= INT2_HOLD_CYCLES);
            end
            default: begin
                rst1_next = 1'b0;
                rst2_next = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            cycle     <= '0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            cal_mode  <= 1'b1;
            cal_done  <= 1'b0;
            rst1      <= 1'b1;
            rst2      <= 1'b1;
        end else begin
            state     <= state_next;
            cycle     <= cycle_next;
            bit_index <= bit_index_next;
            code      <= code_next;
            cal_mode  <= (state_next != DONE);
            cal_done  <= (state_next == DONE);
            rst1      <= rst1_next;
            rst2      <= rst2_next;
        end
    end

endmodule
