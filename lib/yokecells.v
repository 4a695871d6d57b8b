// yokecells: the library's Verilog models, one per cell, merged by scripts/cell/verilog.py.
// Each is generated from cells/<cell>/cell.yaml and the tt Liberty; do not edit.
// yokecells__c2_1: 2-input symmetric Muller C-element (after Peeters and van Berkel), drive 1
// generated from cells/yokecells__c2_1/cell.yaml by scripts/cell/verilog.py; do not edit.
// With USE_POWER_PINS the ports VPWR VGND VPB VNB follow the signals; outputs are X unless VPWR=1 and VGND=0.
`ifndef YOKECELLS__C2_1_V
`define YOKECELLS__C2_1_V

`timescale 1ns / 1ps

// Q: state table of yokecells__c2_1 (x where the table gives X or the inputs are forbidden)
primitive yokecells__c2_1__q_udp (out, A, B);
    output out;
    reg    out;
    input  A, B;
    table
    //   A   B  :  q  :  q+
         0   0  :  ?  :  0 ;
         0   1  :  0  :  - ;
         0   1  :  1  :  - ;
         0   x  :  0  :  0 ;
         1   0  :  0  :  - ;
         1   0  :  1  :  - ;
         1   1  :  ?  :  1 ;
         1   x  :  1  :  1 ;
         x   0  :  0  :  0 ;
         x   1  :  1  :  1 ;
    endtable
endprimitive

`celldefine
module yokecells__c2_1 (
    Q,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire   pwr_ok = 1'b1;
`endif

    wire   f_Q, g_Q;
    yokecells__c2_1__q_udp u_Q (f_Q, A, B);
    assign g_Q = pwr_ok ? f_Q : 1'bx;
    buf    b_Q (Q, g_Q);

    // specify: yokecells__tt_025C_1v80.lib, input slew 0.122474 ns, load 0.0110852 pF (cell_rise, cell_fall)
    specify
        (A => Q) = (0.236, 0.290);
        (B => Q) = (0.241, 0.282);
    endspecify
endmodule
`endcelldefine

`endif // YOKECELLS__C2_1_V
