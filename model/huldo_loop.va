// HULDO loop model: error amplifier, pass device, divider, spike reducers and input noise
`include "constants.vams"
`include "disciplines.vams"

// SENSE is the divider's input as the amplifier sees it, so that a bench can break the loop there.
// Left unconnected, it is VOUT. OUT, the pass gate, is a port only so that a bench can hold it.
module huldo_loop(VIN, VSS, REF, VOUT, SENSE, OUT);
    inout VIN, VSS, REF, VOUT, SENSE, OUT;
    electrical VIN, VSS, REF, VOUT, SENSE, OUT;
    electrical FB, ZN, PAIR, DIODE, NOISE, UNDER1, UNDER2, UNDER3, UNDER4, OVER1, OVER2, OVER3, OVER4;

    // error amplifier
    parameter real itail = 15e-6 from (0:inf);
    parameter real n_pair = 1.4 from (0.5:10);
    parameter real offset = 0.0;
    parameter real gout = 0.1e-6 from [0:inf);
    parameter real out_rest = 0.7;
    parameter real cout = 0.2e-12 from [0:inf);
    parameter real tau_amp = 15e-9 from (0:inf);
    parameter real swing = 0.1 from (0:inf);

    // mirror load: diode law, DIODE node capacitance and the trim DAC's current into DIODE and OUT
    parameter real vsg_mirror = 1.0;
    parameter real n_mirror = 2.0 from (0.5:10);
    parameter real cdiode = 2.5e-12 from (0:inf);
    parameter real itrim = 0.0 from [0:inf);

    // divider
    parameter real ratio = 0.75 from (0:1);
    parameter real rdiv = 15.6e3 from (0:inf);
    parameter real rswitch = 400.0 from [0:inf);
    parameter real tau_fb = 0.0 from [0:inf);

    // pass device
    parameter real ispec = 0.1 from (0:inf);
    parameter real vth = 0.6;
    parameter real n_pass = 1.3 from (0.5:10);
    parameter real dibl = 0.05 from [0:inf);
    parameter real lambda = 0.3 from (-1:inf);
    parameter real alpha = 1.5 from (0:inf);
    parameter real cgs = 3e-12 from [0:inf);
    parameter real cgd = 0.7e-12 from [0:inf);
    parameter real cgate = 0.0 from [0:inf);
    parameter real cc = 7.4e-12 from (0:inf);
    parameter real rz = 5e3 from (0:inf);

    // spike reducers, slopes in V/us
    parameter real csense = 4e-12 from [0:inf);
    parameter real under_gain = 10e-6 from [0:inf);
    parameter real under_threshold = 0.2 from [0:inf);
    parameter real under_limit = 60e-6 from (0:inf);
    parameter real under_tau = 5e-9 from (0:inf);
    parameter real under_half = 0.4e-3 from (0:inf);
    parameter real under_power = 1.0 from (0:inf);
    parameter real over_gain = 0.0 from [0:inf);
    parameter real over_threshold = 0.2 from [0:inf);
    parameter real over_limit = 1e-6 from (0:inf);
    parameter real over_tau = 5e-9 from (0:inf);
    parameter real over_half = 0.4e-3 from (0:inf);
    parameter real over_power = 1.0 from (0:inf);
    parameter real knee = 0.05 from (0:inf);

    // amplifier noise at its input, V2/Hz and V2
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_flicker = 0.0 from [0:inf);

    real ut, vsense, vd, i_fb, i_ref, vsg_diode, i_mirror, i_amp;
    real vsg, vsd, i_pass;
    real drive, i_under, i_over, load_share, i_sensed;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // pass device current, from weak inversion into velocity-saturated strong inversion
    analog function real pass_law;
        input vsg, vsd, ispec, vth, n_pass, dibl, lambda, alpha, ut;
        real vsg, vsd, ispec, vth, n_pass, dibl, lambda, alpha, ut;
        begin
            pass_law = ispec * pow(softplus((vsg - vth + dibl * vsd) / (2.0 * n_pass * ut)), alpha) * (1.0 + lambda * vsd);
        end
    endfunction

    analog begin
        ut = $vt;

        // divider input, tied to VOUT when the port is left open
        if ($port_connected(SENSE))
            vsense = V(SENSE, VSS);
        else
            vsense = V(VOUT, VSS);
        I(SENSE, VOUT) <+ ($port_connected(SENSE) ? 0.0 : 1.0) * V(SENSE, VOUT);

        // divider tap through the lag of its own resistance and the run switch into the amplifier's input
        I(FB, VSS) <+ V(FB, VSS) - ratio * vsense;
        I(FB, VSS) <+ ddt(tau_fb * V(FB, VSS));

        // error amplifier: the FB side's pair current through one lag, the REF side's the rest of the tail
        vd = V(FB, VSS) + V(NOISE, VSS) - V(REF, VSS) - offset;
        I(PAIR, VSS) <+ V(PAIR, VSS) - 1e6 * 0.5 * itail * (1.0 + tanh(vd / (2.0 * n_pair * ut)));
        I(PAIR, VSS) <+ ddt(tau_amp * V(PAIR, VSS));
        i_fb = min(max(1e-6 * V(PAIR, VSS), 0.0), itail);
        i_ref = itail - i_fb;

        // mirror: the FB side charges DIODE against the diode, whose current the output device repeats
        // into OUT. The diode's current falls with the FB side's, so its pole slows as the amplifier sinks.
        vsg_diode = V(VIN, DIODE);
        i_mirror = 0.5 * itail * limexp((vsg_diode - vsg_mirror) / (n_mirror * ut));
        I(VIN, DIODE) <+ i_mirror;
        I(VIN, DIODE) <+ itrim * tanh(max(vsg_diode, 0.0) / swing);
        I(DIODE, VSS) <+ i_fb * tanh(max(V(DIODE, VSS), 0.0) / swing);
        I(VIN, DIODE) <+ ddt(cdiode * V(VIN, DIODE));

        // output current, sourced from VIN or sunk into VSS until either rail
        i_amp = i_mirror + itrim - i_ref;
        I(VIN, OUT) <+ max(i_amp, 0.0) * tanh(max(V(VIN, OUT), 0.0) / swing);
        I(OUT, VSS) <+ -min(i_amp, 0.0) * tanh(max(V(OUT, VSS), 0.0) / swing);
        I(OUT, VSS) <+ gout * (V(OUT, VSS) - out_rest);
        I(OUT, VSS) <+ ddt(cout * V(OUT, VSS));

        // divider
        I(VOUT, VSS) <+ V(VOUT, VSS) / rdiv;

        // pass device
        vsg = V(VIN, OUT);
        vsd = V(VIN, VOUT);
        i_pass = pass_law(vsg, vsd, ispec, vth, n_pass, dibl, lambda, alpha, ut);
        I(VIN, VOUT) <+ i_pass;
        I(VIN, OUT) <+ ddt(cgs * V(VIN, OUT));
        // cgd also holds the Miller capacitor's direct share, which has no nulling resistor
        I(OUT, VOUT) <+ ddt(cgd * V(OUT, VOUT));

        // transmission gate, pull-up, comparator input and wiring on the gate
        I(OUT, VSS) <+ ddt(cgate * V(OUT, VSS));

        // Miller branch
        I(OUT, ZN) <+ V(OUT, ZN) / rz;
        I(ZN, VOUT) <+ ddt(cc * V(ZN, VOUT));

        // spike reducers: slope of VOUT through the coupling capacitors, delayed by four equal lags
        I(VOUT, VSS) <+ ddt(csense * V(VOUT, VSS));
        I(UNDER1, VSS) <+ V(UNDER1, VSS) + 1e-6 * ddt(V(VOUT, VSS));
        I(UNDER1, VSS) <+ ddt(0.25 * under_tau * V(UNDER1, VSS));
        I(UNDER2, VSS) <+ V(UNDER2, VSS) - V(UNDER1, VSS);
        I(UNDER2, VSS) <+ ddt(0.25 * under_tau * V(UNDER2, VSS));
        I(UNDER3, VSS) <+ V(UNDER3, VSS) - V(UNDER2, VSS);
        I(UNDER3, VSS) <+ ddt(0.25 * under_tau * V(UNDER3, VSS));
        I(UNDER4, VSS) <+ V(UNDER4, VSS) - V(UNDER3, VSS);
        I(UNDER4, VSS) <+ ddt(0.25 * under_tau * V(UNDER4, VSS));
        I(OVER1, VSS) <+ V(OVER1, VSS) - 1e-6 * ddt(V(VOUT, VSS));
        I(OVER1, VSS) <+ ddt(0.25 * over_tau * V(OVER1, VSS));
        I(OVER2, VSS) <+ V(OVER2, VSS) - V(OVER1, VSS);
        I(OVER2, VSS) <+ ddt(0.25 * over_tau * V(OVER2, VSS));
        I(OVER3, VSS) <+ V(OVER3, VSS) - V(OVER2, VSS);
        I(OVER3, VSS) <+ ddt(0.25 * over_tau * V(OVER3, VSS));
        I(OVER4, VSS) <+ V(OVER4, VSS) - V(OVER3, VSS);
        I(OVER4, VSS) <+ ddt(0.25 * over_tau * V(OVER4, VSS));

        // The reducers sense the pass current from the pass gate alone (a replica, and a device on the gate),
        // so they see it at the drain voltage of regulation, not at the drain's level during a step.
        i_sensed = pass_law(vsg, V(VIN, VSS) - V(REF, VSS) / ratio, ispec, vth, n_pass, dibl, lambda, alpha, ut);

        // dead zone, clamp, then division by the sensed pass current; undershoot sinks OUT, overshoot pushes it
        drive = under_gain * knee * softplus((V(UNDER4, VSS) - under_threshold) / knee);
        load_share = 1.0 / (1.0 + pow(max(i_sensed, 1e-9) / under_half, under_power));
        i_under = under_limit * tanh(drive / under_limit) * load_share;
        drive = over_gain * knee * softplus((V(OVER4, VSS) - over_threshold) / knee);
        load_share = 1.0 / (1.0 + pow(max(i_sensed, 1e-9) / over_half, over_power));
        i_over = over_limit * tanh(drive / over_limit) * load_share;
        I(OUT, VSS) <+ i_under;
        I(VIN, OUT) <+ i_over;

        // noise at the pair's FB side: the amplifier's own, the divider's Thevenin resistance and
        // the run switch, as a voltage across a noiseless 1 Ohm
        I(NOISE, VSS) <+ V(NOISE, VSS);
        I(NOISE, VSS) <+ white_noise(noise_white, "amplifier");
        I(NOISE, VSS) <+ flicker_noise(noise_flicker, 1.0, "amplifier_flicker");
        I(NOISE, VSS) <+ white_noise(4.0 * `P_K * $temperature * ratio * (1.0 - ratio) * rdiv, "divider");
        I(NOISE, VSS) <+ white_noise(4.0 * `P_K * $temperature * rswitch, "switch");
    end
endmodule
