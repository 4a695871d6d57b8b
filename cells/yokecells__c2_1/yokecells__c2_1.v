// yokecells__c2_1: 2-input symmetric Muller C-element, drive 1.
// Q takes the value of A and B when they agree and holds it while they differ.
// With USE_POWER_PINS the model has VPWR VGND VPB VNB ports and drives X unless VPWR=1, VGND=0.
// The specify delays are the tt Liberty values at the reference point named below; they are
// written by scripts/sim/specify_from_lib.py (do not edit them by hand).
`ifndef YOKECELLS__C2_1_V
`define YOKECELLS__C2_1_V

`timescale 1ns / 1ps

// State table of the C-element. An unknown input leaves Q known only when every value the
// unknown could take gives the same Q (e.g. A=1, B=x, Q=1: agreement or hold both keep 1).
primitive yokecells__c2_1_udp (q, a, b);
    output q;
    reg    q;
    input  a, b;
    table
    //  a  b  :  q  :  q+
        0  0  :  ?  :  0 ;
        1  1  :  ?  :  1 ;
        0  1  :  ?  :  - ;
        1  0  :  ?  :  - ;
        0  x  :  0  :  0 ;
        x  0  :  0  :  0 ;
        1  x  :  1  :  1 ;
        x  1  :  1  :  1 ;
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

    wire q_state;
    wire q_pg;
    yokecells__c2_1_udp c0 (q_state, A, B);
    assign q_pg = pwr_ok ? q_state : 1'bx;
    buf b0 (Q, q_pg);

    // specify-begin: generated from yokecells__tt_025C_1v80.lib by scripts/sim/specify_from_lib.py
    // reference: input slew 0.122474 ns, load 0.0110852 pF (cell_rise, cell_fall)
    specify
        (A => Q) = (0.236, 0.290);
        (B => Q) = (0.241, 0.282);
    endspecify
    // specify-end
endmodule
`endcelldefine

`endif // YOKECELLS__C2_1_V
