// Self-checking testbench of the trim decoder, every input to every input
`timescale 1ns / 1ps

module trim_decoder_tb;

    // The mode and trim bits change one after another, as they do when a register bank's outputs
    // reach the pins over unequal wires, so the outputs pass through other codes before they settle.
    localparam time PERIOD = 10ns;
    localparam time SKEW = 100ps;
    localparam time SETTLE = 5ns;

    logic en;
    logic mode;
    logic [3:0] trim;
    logic high;
    logic [15:0] sel;

    int checks = 0;
    int failures = 0;

    trim_decoder dut (.en(en), .mode(mode), .trim(trim), .high(high), .sel(sel));

    // reference model
    function automatic logic [15:0] expected_sel(input logic enable, input logic [3:0] code);
        logic [15:0] lines;
        for (int line = 0; line < 16; line++)
            lines[line] = enable === 1'b1 && code === 4'(line);
        return lines;
    endfunction

    function automatic logic expected_high(input logic request);
        return request === 1'b0;
    endfunction

    task automatic apply(input logic enable, input logic request, input logic [3:0] code);
        if (mode !== request) begin
            mode = request;
            #SKEW;
        end
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (trim[bit_index] !== code[bit_index]) begin
                trim[bit_index] = code[bit_index];
                #SKEW;
            end
        end
        en = enable;
    endtask

    task automatic check(input logic enable, input logic request, input logic [3:0] code);
        #SETTLE;
        checks++;
        if (sel !== expected_sel(enable, code) || high !== expected_high(request)) begin
            failures++;
            $display("FAIL at %0t ns: en=%b mode=%b trim=%0d sel=%b high=%b, expected %b high=%b",
                     $time, enable, request, code, sel, high, expected_sel(enable, code),
                     expected_high(request));
        end
    endtask

    initial begin
        en = 1'b0;
        mode = 1'b0;
        trim = 4'd0;
        #PERIOD;

        // every case, reached from every case
        for (int from = 0; from < 64; from++) begin
            for (int to = 0; to < 64; to++) begin
                apply(from[5], from[4], from[3:0]);
                check(from[5], from[4], from[3:0]);
                #(PERIOD - SETTLE);
                apply(to[5], to[4], to[3:0]);
                check(to[5], to[4], to[3:0]);
                #(PERIOD - SETTLE);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a run that hangs in simulated time. The sweep needs about 82 us.
    initial begin
        #400us;
        $fatal(1, "trim decoder testbench did not finish");
    end

endmodule
