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
        (A => Q) = (0.242, 0.349);
        (B => Q) = (0.249, 0.348);
    endspecify
endmodule
`endcelldefine

`endif // YOKECELLS__C2_1_V

// yokecells__gc2b_1: buffered static GDI C-element, Q = C(!A_N, B), A inverted by diffusion rewiring (no inverter), B buffered inside, drive 1
// generated from cells/yokecells__gc2b_1/cell.yaml by scripts/cell/verilog.py; do not edit.
// With USE_POWER_PINS the ports VPWR VGND VPB VNB follow the signals; outputs are X unless VPWR=1 and VGND=0.
`ifndef YOKECELLS__GC2B_1_V
`define YOKECELLS__GC2B_1_V

`timescale 1ns / 1ps

// Q: state table of yokecells__gc2b_1 (x where the table gives X or the inputs are forbidden)
primitive yokecells__gc2b_1__q_udp (out, A_N, B);
    output out;
    reg    out;
    input  A_N, B;
    table
    //  A_N   B  :  q  :  q+
         0   0  :  0  :  - ;
         0   0  :  1  :  - ;
         0   1  :  ?  :  1 ;
         0   x  :  1  :  1 ;
         1   0  :  ?  :  0 ;
         1   1  :  0  :  - ;
         1   1  :  1  :  - ;
         1   x  :  0  :  0 ;
         x   0  :  0  :  0 ;
         x   1  :  1  :  1 ;
    endtable
endprimitive

`celldefine
module yokecells__gc2b_1 (
    Q,
    A_N,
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
    input  A_N;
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
    yokecells__gc2b_1__q_udp u_Q (f_Q, A_N, B);
    assign g_Q = pwr_ok ? f_Q : 1'bx;
    buf    b_Q (Q, g_Q);

    // specify: yokecells__tt_025C_1v80.lib, input slew 0.122474 ns, load 0.0110852 pF (cell_rise, cell_fall)
    specify
        (A_N => Q) = (0.778, 0.554);
        (B => Q) = (0.858, 0.655);
    endspecify
endmodule
`endcelldefine

`endif // YOKECELLS__GC2B_1_V

// yokecells__gsrf2_1: GDI F2 SR latch (two cross-coupled GDI F2 cells, node keepers, restored outputs), active-high S and R, drive 1
// generated from cells/yokecells__gsrf2_1/cell.yaml by scripts/cell/verilog.py; do not edit.
// With USE_POWER_PINS the ports VPWR VGND VPB VNB follow the signals; outputs are X unless VPWR=1 and VGND=0.
`ifndef YOKECELLS__GSRF2_1_V
`define YOKECELLS__GSRF2_1_V

`timescale 1ns / 1ps

// Q: state table of yokecells__gsrf2_1 (x where the table gives X or the inputs are forbidden)
primitive yokecells__gsrf2_1__q_udp (out, S, R);
    output out;
    reg    out;
    input  S, R;
    table
    //   S   R  :  q  :  q+
         0   0  :  0  :  - ;
         0   0  :  1  :  - ;
         0   1  :  ?  :  0 ;
         0   x  :  0  :  0 ;
         1   0  :  ?  :  1 ;
         1   1  :  ?  :  x ;
         x   0  :  1  :  1 ;
    endtable
endprimitive

// Q_N: state table of yokecells__gsrf2_1 (x where the table gives X or the inputs are forbidden)
primitive yokecells__gsrf2_1__q_n_udp (out, S, R);
    output out;
    reg    out;
    input  S, R;
    table
    //   S   R  :  q  :  q+
         0   0  :  0  :  - ;
         0   0  :  1  :  - ;
         0   1  :  ?  :  1 ;
         0   x  :  1  :  1 ;
         1   0  :  ?  :  0 ;
         1   1  :  ?  :  x ;
         x   0  :  0  :  0 ;
    endtable
endprimitive

`celldefine
module yokecells__gsrf2_1 (
    Q,
    Q_N,
    S,
    R
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    output Q_N;
    input  S;
    input  R;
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
    yokecells__gsrf2_1__q_udp u_Q (f_Q, S, R);
    assign g_Q = pwr_ok ? f_Q : 1'bx;
    buf    b_Q (Q, g_Q);
    wire   f_Q_N, g_Q_N;
    yokecells__gsrf2_1__q_n_udp u_Q_N (f_Q_N, S, R);
    assign g_Q_N = pwr_ok ? f_Q_N : 1'bx;
    buf    b_Q_N (Q_N, g_Q_N);

    // specify: yokecells__tt_025C_1v80.lib, input slew 0.122474 ns, load 0.0110852 pF (cell_rise, cell_fall)
    specify
        (S => Q) = 0.604;  // cell_rise only (preset)
        (S => Q_N) = 0.393;  // cell_fall only (clear)
        (R => Q) = 0.417;  // cell_fall only (clear)
        (R => Q_N) = 0.627;  // cell_rise only (preset)
    endspecify
endmodule
`endcelldefine

`endif // YOKECELLS__GSRF2_1_V

// yokecells__tie_1: tie-high / tie-low cell (pins as the kit's conb_1), no gate on a rail, drive 1
// generated from cells/yokecells__tie_1/cell.yaml by scripts/cell/verilog.py; do not edit.
// With USE_POWER_PINS the ports VPWR VGND VPB VNB follow the signals; outputs are X unless VPWR=1 and VGND=0.
`ifndef YOKECELLS__TIE_1_V
`define YOKECELLS__TIE_1_V

`timescale 1ns / 1ps

`celldefine
module yokecells__tie_1 (
    HI,
    LO
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwr_ok = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    wire   pwr_ok = 1'b1;
`endif

    wire   f_HI, g_HI;
    assign f_HI = 1'b1;
    assign g_HI = pwr_ok ? f_HI : 1'bx;
    buf    b_HI (HI, g_HI);
    wire   f_LO, g_LO;
    assign f_LO = 1'b0;
    assign g_LO = pwr_ok ? f_LO : 1'bx;
    buf    b_LO (LO, g_LO);
endmodule
`endcelldefine

`endif // YOKECELLS__TIE_1_V
