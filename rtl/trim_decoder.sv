// Trim and mode decoder for the feedback ladder.
// The 4-bit trim code turns on exactly one ladder switch (sel[trim]) and the
// others stay off. While en is low every sel output is low, so no step is shorted
// and the regulator sits below the bottom of its trim range. high asks for the
// 1.2 V ratio whenever mode is low, whatever en is; it is low with VDDD absent,
// which leaves the R_top short closed. No clock or state.
module trim_decoder (
    input  logic        en,
    input  logic        mode,
    input  logic [3:0]  trim,
    output logic        high,
    output logic [15:0] sel
);

    always_comb begin
        sel = '0;
        if (en)
            sel[trim] = 1'b1;
    end

    assign high = !mode;

endmodule
