// fcal reset test: every output known after reset, with REFCLK running and DIV still
`timescale 1ns / 1ps

module fcal_reset;

    logic        refclk = 1'b0;
    logic        reset_n = 1'b0;
    logic        cal = 1'b0;
    logic [17:0] target = 18'd405;
    logic [2:0]  window = 3'd6;
    logic        div = 1'b0;
    logic [3:0]  trim_in = 4'b1000;
    logic        data_in = 1'b0;
    logic        pd_in = 1'b0;
    logic [3:0]  trim;
    logic        data, pd, cal_en, busy, done, error;

    fcal dut (.*);

    // 8 MHz reference
    always #62.5 refclk = !refclk;

    logic [9:0] outputs;
    logic [9:0] unknown = '0;

    assign outputs = {trim, data, pd, cal_en, busy, done, error};

    task automatic sample(input int cycles);
        repeat (cycles) begin
            @(negedge refclk);
            for (int i = 0; i < 10; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        end
    endtask

    // one reset with DIV held low, one with it held high
    initial begin
        sample(6);
        reset_n = 1'b1;
        sample(8);

        div = 1'b1;
        reset_n = 1'b0;
        sample(6);
        reset_n = 1'b1;
        sample(8);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
