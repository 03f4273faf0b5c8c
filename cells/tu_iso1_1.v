`timescale 1ns / 1ps
`default_nettype none

`celldefine
module tu_iso1_1 (
    A,
    ISO,
    X
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  A;
    input  ISO;
    output X;

`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    // the or primitive gives 1 for an unknown A while ISO is 1, as the clamp does
    or or0 (X, A, ISO);

    specify
        // written by tumo char from the typical library at 30 ps and 10 fF
        (A +=> X) = (0.175, 0.178);
        (ISO +=> X) = (0.181, 0.202);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
