// A routed netlist in the form the flow writes, with our own stub cells
module other (a, y);
 input a;
 output y;
 stub_inv u0 (.A(a), .Y(y));
endmodule

module kawmod_dwa (clk,
    d,
    sel);
 input clk;
 input [1:0] d;
 output [1:0] sel;

 wire _0_;
 wire \state[0] ;

 stub_inv _1_ (.A(d[0]),
    .Y(_0_));
 stub_nand2 _2_ (.Y(sel[1]),
    .A(_0_),
    .B(\state[0] ));
 stub_dff \state[0]$_DFF_P_  (.CLK(clk),
    .D(sel[1]),
    .Q(\state[0] ),
    .Q_N());
 assign sel[0] = _0_;
endmodule
