`timescale 1ns / 1ps
`default_nettype none

`celldefine
module tu_iso0_1 (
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

    wire pass;

    // the and primitive gives 0 for an unknown A while ISO is 1, as the clamp does
    not not0 (pass, ISO);
    and and0 (X, A, pass);

    specify
        // written by tumo char from the typical library at 30 ps and 10 fF
        (A +=> X) = (0.173, 0.174);
        (ISO -=> X) = (0.227, 0.193);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
