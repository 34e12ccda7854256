// RASLO behavioural model, continuous time, with the pins of the top cell

`include "constants.vams"
`include "disciplines.vams"

module raslo(vin, vss, vout, vddd, en, trim3, trim2, trim1, trim0);
    inout vin, vss, vout, vddd, en, trim3, trim2, trim1, trim0;
    electrical vin, vss, vout, vddd, en, trim3, trim2, trim1, trim0;

    // Internal nodes. The ones that only carry a signal have a 1 Ohm load, so their voltage
    // equals the current that is contributed into them.
    electrical tap, reff, amp_noise, error, pole, drive, core;

    // reference and its filter
    parameter real vref = 0.6 from (0:inf);
    parameter real ref_pole = 500 from (0:inf);
    parameter real ref_noise = 0 from [0:inf);     // V/rtHz before the filter

    // feedback ladder
    parameter real rtop = 12000 from (0:inf);
    parameter real rfix = 11328 from (0:inf);
    parameter real rstep = 96 from (0:inf);
    parameter real ron = 3 from [0:inf);

    // error amplifier and pass device
    parameter real offset = 0;                      // V at the amplifier input
    parameter real gain_dc = 1e4 from (0:inf);      // VOUT over the amplifier input, DC
    parameter real pole_dominant = 100 from (0:inf);
    parameter real ugf = 1e6 from (0:inf);          // loop unity-gain frequency at code 8
    parameter real zero = 2e6 from (0:inf);
    parameter real supply_gain = 0;                 // VIN to VOUT with the loop open
    parameter real amp_white = 0 from [0:inf);      // V/rtHz at the amplifier input
    parameter real amp_flicker = 0 from [0:inf);    // V/rtHz at 1 Hz at the amplifier input
    parameter real rout = 0.02 from (0:inf);        // closed-loop output resistance

    // output capacitor and bleed, on chip
    parameter real cout = 200e-12 from [0:inf);
    parameter real rbleed = 48e3 from (0:inf);

    // logic inputs
    parameter real vlogic = 0.02 from (0:inf);      // width of the input thresholds
    parameter real vddd_min = 0.5 from (0:inf);     // no enable below this VDDD

    real bit3, bit2, bit1, bit0, code, on;
    real below, beta, below_centre, beta_centre, excess, pole_second;

    analog function real level;
        input x, width;
        real x, width;
        level = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        // trim code and enable, each threshold at half of VDDD
        bit3 = level(V(trim3, vss) - 0.5 * V(vddd, vss), vlogic);
        bit2 = level(V(trim2, vss) - 0.5 * V(vddd, vss), vlogic);
        bit1 = level(V(trim1, vss) - 0.5 * V(vddd, vss), vlogic);
        bit0 = level(V(trim0, vss) - 0.5 * V(vddd, vss), vlogic);
        code = 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;
        on = level(V(en, vss) - 0.5 * V(vddd, vss), vlogic) * level(V(vddd, vss) - vddd_min, vlogic);

        // ladder ratio, the closed switch in parallel with the steps beneath it
        below = rfix + (15 - code) * rstep + ron * (code + 1) * rstep / (ron + (code + 1) * rstep);
        beta = below / (rtop + below);
        below_centre = rfix + 7 * rstep + ron * 9 * rstep / (ron + 9 * rstep);
        beta_centre = below_centre / (rtop + below_centre);

        // Second pole, placed so that the loop gain at code 8 is exactly 1 at ugf
        excess = pow(beta_centre * gain_dc, 2) * (1 + pow(ugf / zero, 2)) / (1 + pow(ugf / pole_dominant, 2)) - 1;
        pole_second = ugf / sqrt(max(excess, 1e-12));

        // reference, V(tap) = vref, and its RC filter
        I(tap, vss) <+ V(tap, vss) - on * vref;
        I(tap, vss) <+ white_noise(ref_noise * ref_noise, "reference");
        I(reff, vss) <+ V(reff, vss) - V(tap, vss);
        I(reff, vss) <+ ddt(V(reff, vss)) / (2 * `M_PI * ref_pole);

        // amplifier input noise
        I(amp_noise, vss) <+ V(amp_noise, vss);
        I(amp_noise, vss) <+ white_noise(amp_white * amp_white, "amplifier_white");
        I(amp_noise, vss) <+ flicker_noise(amp_flicker * amp_flicker, 1.0, "amplifier_flicker");

        // error at the amplifier input
        I(error, vss) <+ V(error, vss) - (V(reff, vss) + offset + V(amp_noise, vss) - beta * V(core, vss));

        // dominant pole, V(pole) = gain_dc V(error) / (1 + s/wp1)
        I(pole, vss) <+ V(pole, vss) - gain_dc * V(error, vss);
        I(pole, vss) <+ ddt(V(pole, vss)) / (2 * `M_PI * pole_dominant);

        // zero and second pole, V(drive) = V(pole) (1 + s/wz) / (1 + s/wp2)
        I(drive, vss) <+ V(drive, vss) - V(pole, vss);
        I(drive, vss) <+ ddt(V(drive, vss)) / (2 * `M_PI * pole_second) - ddt(V(pole, vss)) / (2 * `M_PI * zero);

        // regulated voltage with the supply feedthrough
        V(core, vss) <+ V(drive, vss) + supply_gain * V(vin, vss);

        // Pass device. The load current is taken from VIN, and the output floats when disabled.
        I(vin, vout) <+ on * V(core, vout) / rout;

        // output capacitor and bleed
        I(vout, vss) <+ V(vout, vss) / rbleed;
        I(vout, vss) <+ ddt(cout * V(vout, vss));
    end
endmodule
