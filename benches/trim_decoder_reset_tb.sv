// Reset test of the trim decoder: EN and TRIM unknown or low, then known inputs
`timescale 1ns / 1ps

module trim_decoder_reset_tb;

    localparam time PERIOD = 10ns;
    localparam time SETTLE = 5ns;

    logic en;
    logic mode;
    logic [3:0] trim;
    logic high;
    logic [15:0] sel;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    trim_decoder dut (.en(en), .mode(mode), .trim(trim), .high(high), .sel(sel));

    task automatic check_bit(input string step, input string name, input logic value, input logic wanted);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns (%s): %s=%b", $time, step, name, value);
        end else if (value !== wanted) begin
            failures++;
            $display("FAIL at %0t ns (%s): %s=%b, expected %b", $time, step, name, value, wanted);
        end
    endtask

    // Every output bit that is x or z counts, and a known wrong value is a failure.
    task automatic check(input string step, input logic [15:0] wanted_sel, input logic wanted_high);
        #SETTLE;
        checks++;
        for (int line = 0; line < 16; line++)
            check_bit(step, $sformatf("sel[%0d]", line), sel[line], wanted_sel[line]);
        check_bit(step, "high", high, wanted_high);
        #(PERIOD - SETTLE);
    endtask

    // With EN unknown the select lines are unknown by design, but high must follow MODE alone.
    task automatic check_high(input string step, input logic wanted_high);
        #SETTLE;
        checks++;
        check_bit(step, "high", high, wanted_high);
        #(PERIOD - SETTLE);
    endtask

    initial begin
        // VDDD just up, register bank not yet reset, MODE already driven
        en = 1'bx;
        trim = 4'bxxxx;
        mode = 1'b0;
        check_high("en and trim unknown, mode low", 1'b1);
        mode = 1'b1;
        check_high("en and trim unknown, mode high", 1'b0);

        // power-up state of the register bank
        en = 1'b0;
        check("en low, trim unknown, mode high", 16'h0000, 1'b0);
        mode = 1'b0;
        check("en low, trim unknown, mode low", 16'h0000, 1'b1);

        // trim bits written one at a time while disabled
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            trim[bit_index] = bit_index == 3;
            check("en low, trim partly written", 16'h0000, 1'b1);
        end

        en = 1'b1;
        check("enabled at code 8", 16'h0100, 1'b1);

        for (int code = 0; code < 16; code++) begin
            trim = 4'(code);
            check("enabled, code stepped", 16'(1) << code, 1'b1);
        end

        // mode changed with the regulator enabled, both ways
        trim = 4'd8;
        mode = 1'b1;
        check("enabled, mode high", 16'h0100, 1'b0);
        mode = 1'b0;
        check("enabled, mode low", 16'h0100, 1'b1);

        en = 1'b0;
        check("disabled again", 16'h0000, 1'b1);
        mode = 1'b1;
        check("disabled, mode high", 16'h0000, 1'b0);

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
