// kawmod_dwa: data-weighted averaging of the three DAC units.
// A pointer marks the first unit to use. Each code selects as many units as
// it has ones, from the pointer on and wrapping round, and at the rise of phi1
// the pointer moves past them, so that every unit carries the same share of
// the signal over time. The path from d to sel is combinational. While dwa_en
// is low the pointer is held at unit 0, where sel equals d.

module kawmod_dwa (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dwa_en,
    input  logic [2:0] d,
    output logic [2:0] sel
);

    // Pointer as a thermometer code: 00 unit 0, 01 unit 1, 11 unit 2. The
    // code 10 never follows a reset, and leaves at the first code of one or
    // two units.
    logic [1:0] pointer;

    // The count is read from the thermometer code directly: d[0] one unit or
    // more, d[1] two or more, d[2] all three. A code with a bubble, which the
    // quantizer can't give, uses all three units when d[2] is high, and 010
    // selects the unit after the pointer alone. Only 001 and 011 move the
    // pointer.
    wire [2:0] first = {pointer[1], pointer[0] & ~pointer[1], ~pointer[0]};
    wire [2:0] second = {first[1:0], first[2]};

    assign sel = {3{d[2]}} | ({3{d[0]}} & first) | ({3{d[1]}} & second);

    // next pointer, the unused unit that follows a used one
    wire move = d[0] & ~d[2];
    wire to_unit1 = sel[0] & ~sel[1];
    wire to_unit2 = sel[1] & ~sel[2];

    // dwa_en joins the asynchronous reset, so that sel follows d from the
    // moment it falls. It is a static pin and is released in step with clk
    // like rst_n.
    wire pointer_rst_n = rst_n & dwa_en;

    always_ff @(posedge clk or negedge pointer_rst_n) begin
        if (!pointer_rst_n)
            pointer <= 2'b00;
        else if (move)
            pointer <= {to_unit2, to_unit2 | to_unit1};
    end

endmodule
