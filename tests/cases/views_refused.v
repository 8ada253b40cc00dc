// Test input with a deliberate difference: the declaration of PD lacks its semicolon, so Icarus refuses the file

`default_nettype none

(* blackbox *)
module liaison (
    DATA,
    PD,
    TRIM3,
    TRIM2,
    TRIM1,
    TRIM0,
    IREF,
    ANT,
    LX
`ifdef USE_POWER_PINS
    ,
    VDD,
    VSS
`endif
);

    // digital controls, 1.8 V CMOS
    input  wire DATA;
    input  wire PD
    input  wire TRIM3;
    input  wire TRIM2;
    input  wire TRIM1;
    input  wire TRIM0;

    // analog
    inout  wire IREF;
    inout  wire ANT;
    inout  wire LX;

`ifdef USE_POWER_PINS
    inout  wire VDD;
    inout  wire VSS;
`endif

endmodule

`default_nettype wire
