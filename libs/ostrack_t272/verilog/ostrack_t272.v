// ostrack_t272: functional models (ostrack). Power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none

module ostrack_t272__tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
endmodule

module ostrack_t272__fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
endmodule

module ostrack_t272__fill_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
endmodule

module ostrack_t272__fill_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
endmodule

module ostrack_t272__inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~A;
endmodule

module ostrack_t272__inv_2 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~A;
endmodule

module ostrack_t272__nand2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~(A&B);
endmodule

module ostrack_t272__nor2_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~(A|B);
endmodule

module ostrack_t272__a21oi_1 (
    Y,
    A1,
    A2,
    B1
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A1;
    input A2;
    input B1;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~((A1&A2)|B1);
endmodule

module ostrack_t272__schmitt_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign Y = ~A;
endmodule

module ostrack_t272__buf_1 (
    X,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign X = A;
endmodule

module ostrack_t272__buf_2 (
    X,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign X = A;
endmodule

module ostrack_t272__buf_4 (
    X,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign X = A;
endmodule

module ostrack_t272__tiehi_1 (
    HI
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output HI;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign HI = 1'b1;
endmodule

module ostrack_t272__tielo_1 (
    LO
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB
`endif
);
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif
    assign LO = 1'b0;
endmodule

module ostrack_t272__lssa_1 (
    X,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB, VDDL
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB, VDDL;
`endif
    assign X = A;
endmodule

module ostrack_t272__lsdcvs_1 (
    X,
    A
`ifdef USE_POWER_PINS
    ,VPWR, VGND, VPB, VNB, VDDL
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB, VDDL;
`endif
    assign X = A;
endmodule

`default_nettype wire
