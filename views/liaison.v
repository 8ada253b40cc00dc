// Liaison 405 MHz OOK transmitter macro, black box for the SoC netlist

`default_nettype none

(* blackbox *)
module liaison (
    DATA,
    PD,
    TRIM3,
    TRIM2,
    TRIM1,
    TRIM0,
    CAL_EN,
    IREF,
    ANT,
    LX,
    DIV
`ifdef USE_POWER_PINS
    ,
    VDD,
    VSS
`endif
);

    // digital controls, 1.8 V CMOS
    input  wire DATA;
    input  wire PD;
    input  wire TRIM3;
    input  wire TRIM2;
    input  wire TRIM1;
    input  wire TRIM0;

    // frequency calibration, 1.8 V CMOS
    input  wire CAL_EN;
    output wire DIV;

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
