`timescale 1ns / 1ps
`default_nettype none

`celldefine
module tu_lsiso0_1 (
    A,
    ISO,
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
    input  ISO;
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

    wire pass;

    // A comes from the VDDL domain, which may be off while ISO is 1, and the
    // and primitive then gives 0 for an unknown A, as the clamp does
    not not0 (pass, ISO);
    and and0 (X, A, pass);

    specify
        // written by tumo char from the typical library at 30 ps and 10 fF
        (A +=> X) = (0.266, 0.441);
        (ISO -=> X) = (0.359, 0.251);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
