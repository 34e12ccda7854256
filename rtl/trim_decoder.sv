// Trim decoder for the feedback ladder.
// The 4-bit trim code turns on exactly one ladder switch (sel[trim]) and the
// others stay off. While en is low every output is low, so no step is shorted
// and the regulator sits below the bottom of its trim range. No clock or state.
module trim_decoder (
    input  logic        en,
    input  logic [3:0]  trim,
    output logic [15:0] sel
);

    always_comb begin
        sel = '0;
        if (en)
            sel[trim] = 1'b1;
    end

endmodule
