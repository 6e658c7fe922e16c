// FAIT channel: TIA, post-amplifier, trim DAC and discriminator as equations

`include "constants.vams"
`include "disciplines.vams"

module fait_channel(in, outp, outn, disc, b4, b3, b2, b1, b0, half, vdd, vss);
    inout in, outp, outn, disc, b4, b3, b2, b1, b0, half, vdd, vss;
    electrical in, outp, outn, disc, b4, b3, b2, b1, b0, half, vdd, vss;
    electrical tia, post, state;

    // TIA input: virtual ground
    parameter real vin_dc = 0.85 from [0:inf);          // V
    parameter real r_in = 100 from (0:inf);             // ohm

    // TIA: transresistance and pole, with the detector load
    parameter real rt = 3.0e3 from (0:inf);             // ohm
    parameter real f_tia = 400e6 from (0:inf);          // Hz

    // post-amplifier: differential gain, pole, output limit
    parameter real gain = 8.0 from (0:inf);
    parameter real f_post = 600e6 from (0:inf);         // Hz
    parameter real v_lim = 0.6 from (0:inf);            // V, differential
    parameter real v_cm = 0.7;                          // V

    // input-referred noise: white current, and voltage noise across the input capacitance
    parameter real in_white = 2e-12 from [0:inf);       // A/sqrt(Hz)
    parameter real en = 1e-9 from [0:inf);              // V/sqrt(Hz)
    parameter real cin = 2.5e-12 from [0:inf);          // F

    // threshold referred to the input: trip at code 0, bit weights, half unit
    parameter real i_top = 14e-6;                       // A
    parameter real w4 = 3.2e-6, w3 = 1.6e-6, w2 = 0.8e-6, w1 = 0.4e-6, w0 = 0.2e-6;
    parameter real w_half = 0.1e-6;
    parameter real i_offset = 0;                        // A, added to the trip point

    // discriminator: hysteresis at its input, decision width, delay
    parameter real v_hyst = 0.1 from (0:inf);           // V
    parameter real v_sharp = 10e-3 from (0:inf);         // V
    parameter real t_disc = 0.5e-9 from (0:inf);        // s

    real i_signal, i_threshold, v_supply;
    real loop, fold;
    integer step;
    real code4, code3, code2, code1, code0, code_half;

    analog function real logic_level;
        input v, v_supply;
        real v, v_supply;
        logic_level = 0.5*(1 + tanh((v - v_supply/2)/0.02));
    endfunction

    analog begin
        v_supply = V(vdd, vss);

        // input current into a low-resistance virtual ground
        I(in, vss) <+ (V(in, vss) - vin_dc)/r_in;
        i_signal = (V(in, vss) - vin_dc)/r_in;

        // Input noise enters as a current beside the signal, so it meets the same input pole.
        // en across cin is a current density rising with f^2, written as a flicker term of
        // exponent -2, because ngspice's noise analysis gives nothing for a source seen only
        // through ddt.
        I(in, vss) <+ white_noise(in_white*in_white, "input_current");
        I(in, vss) <+ flicker_noise(pow(2*`M_PI*cin*en, 2), -2, "input_voltage");

        // TIA output change, positive for current into the input
        I(tia) <+ V(tia) - rt*i_signal;
        I(tia) <+ ddt(V(tia))/(2*`M_PI*f_tia);

        // trim code sets the threshold; each bit lowers it
        code4 = logic_level(V(b4, vss), v_supply);
        code3 = logic_level(V(b3, vss), v_supply);
        code2 = logic_level(V(b2, vss), v_supply);
        code1 = logic_level(V(b1, vss), v_supply);
        code0 = logic_level(V(b0, vss), v_supply);
        code_half = logic_level(V(half, vss), v_supply);
        i_threshold = i_top + i_offset
            - (w4*code4 + w3*code3 + w2*code2 + w1*code1 + w0*code0 + w_half*code_half);

        // post-amplifier on the signal less the threshold, limited, one pole
        I(post) <+ V(post) - v_lim*tanh(gain*(V(tia) - rt*i_threshold)/v_lim);
        I(post) <+ ddt(V(post))/(2*`M_PI*f_post);
        V(outp, vss) <+ v_cm + V(post)/2;
        V(outn, vss) <+ v_cm - V(post)/2;

        // discriminator: fires at +v_hyst/2 and releases at -v_hyst/2
        // The tanh latch folds over short of its loop's full swing, at
        // loop/2*tanh(fold) - v_sharp*fold with cosh(fold)^2 = loop/(2*v_sharp), so we
        // iterate for the loop that puts the fold exactly at v_hyst/2.
        loop = v_hyst + 4*v_sharp;
        for (step = 0; step < 30; step = step + 1) begin
            fold = acosh(sqrt(loop/(2*v_sharp)));
            loop = (v_hyst/2 + v_sharp*fold)/(0.5*tanh(fold));
        end
        I(state) <+ V(state) - 0.5*(1 + tanh((V(post) + loop*(V(state) - 0.5))/v_sharp));
        I(state) <+ t_disc*ddt(V(state));
        V(disc, vss) <+ v_supply*V(state);
    end
endmodule
