`timescale 1ns / 1ps
`default_nettype none

`celldefine
module tu_lsup_1 (
    A,
    X
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB,
    VDDL
`endif
);

    input  A;
    output X;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    input  VDDL;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
    supply1 VDDL;
`endif

    // A is driven from the VDDL domain and X follows it on VPWR
    buf buf0 (X, A);

    specify
        // written by tumo char from the typical library at 30 ps and 10 fF
        (A +=> X) = (0.161, 0.398);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
