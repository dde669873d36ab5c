// ----------------------------------------------------------------------------
// pigota.va  Behavioural model of the pigota OTA
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module pigota(vdd, vss, inp, inn, outp, outn, vocm, iref, mode);
    inout vdd, vss, inp, inn, outp, outn, vocm, iref, mode;
    electrical vdd, vss, inp, inn, outp, outn, vocm, iref, mode;
    electrical first, second;

    // Defaults are the model testbench's typical-corner fit of the
    // extracted IP. Every other corner needs its own card from that fit.

    // ---- fast mode ---------------------------------------------------------
    parameter real gain_fast = 4168      from (1:inf);   // DC differential gain, V/V
    parameter real fp1_fast  = 24.96e3   from (0:inf);   // dominant pole, Hz
    parameter real fp2_fast  = 12.04e9   from (0:inf);   // second pole, Hz
    parameter real slew_fast = 93.38e6   from (0:inf);   // differential slew rate, V/s
    parameter real cin_fast  = 53.13e-15 from [0:inf);   // input capacitance per pin, F

    // ---- slow mode ---------------------------------------------------------
    parameter real gain_slow = 5817      from (1:inf);   // V/V
    parameter real fp1_slow  = 2.226e3   from (0:inf);   // Hz
    parameter real fp2_slow  = 47.06e6   from (0:inf);   // Hz
    parameter real slew_slow = 8.190e6   from (0:inf);   // V/s
    parameter real cin_slow  = 42.51e-15 from [0:inf);   // F

    // ---- terminals ---------------------------------------------------------
    parameter real rout  = 10            from (0:inf);   // output resistance per pin, ohm
    parameter real riref = 50e3          from (0:inf);   // IREF load, ohm

    // The first node integrates on 1 pF, so its currents are of the circuit's
    // own size and stay well above the solver's absolute current tolerance.
    localparam real cnorm = 1e-12;

    real share, gain, fp1, fp2, rate, cin;
    real gm, islew, tau2;

    analog begin

        // ---- mode blend, geometric between the two modes -------------------
        // A hard clip at the rails puts a kink in the derivative right at
        // the operating point and stalls the transient, so the limit is a
        // tanh, within 5e-5 of 0 and 1 at the rails.
        share = V(mode, vss) / max(V(vdd, vss), 0.1);
        share = 0.5 + 0.5 * tanh(10.0 * (share - 0.5));
        gain = gain_slow * pow(gain_fast / gain_slow, share);
        fp1  = fp1_slow  * pow(fp1_fast  / fp1_slow,  share);
        fp2  = fp2_slow  * pow(fp2_fast  / fp2_slow,  share);
        rate = slew_slow * pow(slew_fast / slew_slow, share);
        cin  = cin_slow  + share * (cin_fast - cin_slow);

        // ---- first stage, slew-limited into the dominant pole --------------
        gm    = `M_TWO_PI * gain * fp1 * cnorm;
        islew = rate * cnorm;
        I(first, vss) <+ -islew * tanh(gm * V(inp, inn) / islew);
        I(first, vss) <+ V(first, vss) * gm / gain + cnorm * ddt(V(first, vss));

        // ---- second pole, unity gain ---------------------------------------
        tau2 = 1.0 / (`M_TWO_PI * fp2);
        I(second, vss) <+ V(second, vss) - V(first, vss);
        I(second, vss) <+ tau2 * ddt(V(second, vss));

        // ---- inputs --------------------------------------------------------
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(iref, vss) <+ V(iref, vss) / riref;

        // ---- outputs about vocm --------------------------------------------
        I(outp, vss) <+ (V(outp, vss) - V(vocm, vss) - 0.5 * V(second, vss)) / rout;
        I(outn, vss) <+ (V(outn, vss) - V(vocm, vss) + 0.5 * V(second, vss)) / rout;
    end

endmodule
