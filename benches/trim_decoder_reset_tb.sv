// Reset test of the trim decoder: EN low with TRIM unknown, then known inputs
`timescale 1ns / 1ps

module trim_decoder_reset_tb;

    localparam time PERIOD = 10ns;
    localparam time SETTLE = 5ns;

    logic en;
    logic [3:0] trim;
    logic [15:0] sel;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    trim_decoder dut (.en(en), .trim(trim), .sel(sel));

    // Every output bit that is x or z counts, and a known wrong value is a failure.
    task automatic check(input string step, input logic [15:0] wanted);
        #SETTLE;
        checks++;
        for (int line = 0; line < 16; line++) begin
            if ($isunknown(sel[line])) begin
                unknown_outputs++;
                $display("UNKNOWN at %0t ns (%s): sel[%0d]=%b", $time, step, line, sel[line]);
            end else if (sel[line] !== wanted[line]) begin
                failures++;
                $display("FAIL at %0t ns (%s): sel[%0d]=%b, expected %b", $time, step, line, sel[line], wanted[line]);
            end
        end
        #(PERIOD - SETTLE);
    endtask

    initial begin
        // power-up state of the register bank
        en = 1'b0;
        trim = 4'bxxxx;
        check("en low, trim unknown", 16'h0000);

        // trim bits written one at a time while disabled
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            trim[bit_index] = bit_index == 3;
            check("en low, trim partly written", 16'h0000);
        end

        en = 1'b1;
        check("enabled at code 8", 16'h0100);

        for (int code = 0; code < 16; code++) begin
            trim = 4'(code);
            check("enabled, code stepped", 16'(1) << code);
        end

        en = 1'b0;
        check("disabled again", 16'h0000);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "trim decoder reset test did not finish");
    end

endmodule
