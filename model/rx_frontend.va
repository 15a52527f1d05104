`include "constants.vams"
`include "disciplines.vams"

// OpenVAF has no random functions and compiled noise is silent in transient, so
// each block's noise comes in as a voltage on a noise pin, driven by the bench.
module rx_frontend_model(rfin, loin, ifp, ifn, noise_lna, noise_mix, noise_if);
    inout rfin, loin, ifp, ifn;
    input noise_lna, noise_mix, noise_if;
    electrical rfin, loin, ifp, ifn, noise_lna, noise_mix, noise_if;
    electrical tuned, tuned_state, load, gates;

    // ports
    parameter real rin = 50 from (0:inf);
    parameter real rlo = 50 from (0:inf);

    // lna: peak gain from the available voltage, its tuning, its intercept
    parameter real lna_gain = 4 from (0:inf);
    parameter real lna_f0 = 2.45e9 from (0:inf);
    parameter real lna_q = 1 from (0:inf);
    parameter real lna_vsat = 0.1 from (0:inf);

    // mixer: multiplier gain, input intercept, sharpness of the LO steering
    parameter real mix_gain = 1 from (0:inf);
    parameter real mix_vsat = 0.1 from (0:inf);
    parameter real lo_vk = 0.05 from (0:inf);

    // mixer load
    parameter real if_pole = 1e9 from (0:inf);

    // if buffer
    parameter real if_gain = 1 from (0:inf);
    parameter real if_vsat = 1 from (0:inf);

    real w0, lna, steering, mixed, out;

    analog begin
        w0 = 2 * `M_PI * lna_f0;

        // matched terminations
        I(rfin) <+ V(rfin) / rin;
        I(loin) <+ V(loin) / rlo;

        // second-order band-pass, unity at lna_f0, as two states in units of volts
        I(tuned) <+ ddt(V(tuned)) / w0 - ((V(rfin) + V(noise_lna) - V(tuned)) / lna_q - V(tuned_state));
        I(tuned_state) <+ ddt(V(tuned_state)) / w0 - V(tuned);

        // vsat tanh(x / vsat) meets its third-order intercept at 2 vsat
        lna = lna_vsat * tanh(lna_gain * V(tuned) / lna_vsat);

        steering = tanh(V(loin) / lo_vk);
        mixed = mix_gain * mix_vsat * tanh(lna / mix_vsat) * steering + V(noise_mix);

        // two poles of the mixer load, which keep the sum frequency from the follower gates
        I(load) <+ ddt(V(load)) / (2 * `M_PI * if_pole) + V(load) - mixed;
        I(gates) <+ ddt(V(gates)) / (2 * `M_PI * if_pole) + V(gates) - V(load);

        out = if_gain * if_vsat * tanh(V(gates) / if_vsat) + V(noise_if);
        V(ifp) <+ out / 2;
        V(ifn) <+ -out / 2;
    end
endmodule
