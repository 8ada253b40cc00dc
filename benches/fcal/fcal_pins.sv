// fcal with one input and one output vector, the shape d_cosim maps onto its node lists

`timescale 1ns / 1ps

module fcal_pins (
    input  logic [30:0] pins,
    output logic [9:0]  outputs
);

    fcal core (
        .refclk  (pins[30]),
        .reset_n (pins[29]),
        .cal     (pins[28]),
        .target  (pins[27:10]),
        .window  (pins[9:7]),
        .div     (pins[6]),
        .trim_in (pins[5:2]),
        .data_in (pins[1]),
        .pd_in   (pins[0]),
        .trim    (outputs[9:6]),
        .data    (outputs[5]),
        .pd      (outputs[4]),
        .cal_en  (outputs[3]),
        .busy    (outputs[2]),
        .done    (outputs[1]),
        .error   (outputs[0])
    );

endmodule
