// Small-signal model of the Florga receiver chain, photocurrent to differential output.
`include "constants.vams"
`include "disciplines.vams"

module florga_model(in, outp, outn, code5, code4, code3, code2, code1, code0, half, rate, vdd, vss);
    inout in, outp, outn, code5, code4, code3, code2, code1, code0, half, rate, vdd, vss;
    electrical in, outp, outn, code5, code4, code3, code2, code1, code0, half, rate, vdd, vss;
    electrical rgc_pole, vrgc, rgc_slope, vref, s2d_zero, s2d, s2d_slope;
    electrical eq_low_zero, eq_low, eq_low_slope, eq_high_zero, eq_high, eq_high_slope, eq;
    electrical pa1_zero, pa1, pa1_slope, pa2_zero, pa2, pa2_slope, outbuf;

    // INPUT
    parameter real rin = 1 from (0:inf);            // ohm, sets only how the input is read
    parameter real in_noise = 10e-12 from [0:inf);  // A/rtHz, input-referred, rate low
    parameter real in_noise_2g5 = 10e-12 from [0:inf);

    // INPUT STAGE
    parameter real zt_rgc = 750 from (0:inf);       // ohm
    parameter real fz_rgc = 2e9 exclude 0;          // Hz, negative in the right half-plane
    parameter real fp_rgc = 1.1e9 from (0:inf);     // vrgc pole
    parameter real f0_in = 1.6e9 from (0:inf);      // input pole pair
    parameter real q_in = 0.7 from (0:inf);

    // REFERENCE LOW-PASS
    parameter real fp_ref = 2e6 from (0:inf);
    parameter real fz_ref = 2e8 exclude 0;          // feedthrough of the pair to vref

    // PAIR AND DAC
    parameter real gain_s2d = 2.6;
    parameter real fz_s2d = 1e12 exclude 0;         // the DAC's sb nodes leave the outputs
    parameter real f0_s2d = 1.5e9 from (0:inf);     // output pole pair
    parameter real q_s2d = 0.3 from (0:inf);
    parameter real rload = 700 from (0:inf);        // ohm, differential load seen by the DAC
    parameter real idac_unit = 1e-6 from (0:inf);   // A, one unit of the DAC
    parameter real voffset_pair = 0;                // V, differential, at the pair's outputs
    parameter real vsmooth = 0.02 from (0:inf);     // V, width of the code and rate thresholds

    // EQUALISER, RATE LOW AND RATE HIGH
    parameter real gain_eq = 1.0;
    parameter real fz_eq = 3e9 exclude 0;
    parameter real f0_eq = 5e9 from (0:inf);
    parameter real q_eq = 0.5 from (0:inf);
    parameter real gain_eq_2g5 = 0.7;
    parameter real fz_eq_2g5 = 6e8 exclude 0;
    parameter real f0_eq_2g5 = 2.5e9 from (0:inf);
    parameter real q_eq_2g5 = 0.4 from (0:inf);

    // POST-AMPLIFIERS
    parameter real gain_pa1 = 1.3;
    parameter real fz_pa1 = 6e8 exclude 0;
    parameter real f0_pa1 = 2e9 from (0:inf);
    parameter real q_pa1 = 0.4 from (0:inf);
    parameter real gain_pa2 = 1.3;
    parameter real fz_pa2 = 6e8 exclude 0;
    parameter real f0_pa2 = 2e9 from (0:inf);
    parameter real q_pa2 = 0.4 from (0:inf);

    // BUFFER AND OUTPUT
    parameter real gain_buf = 1.4;
    parameter real fp_buf = 3e9 from (0:inf);
    parameter real voffset = 0;                     // V, differential, with the DAC balanced
    parameter real vcm = 1.05;                      // V

    real iin, vmid, high, noise, units_p, units_n, idac;

    analog begin
        // RATE
        vmid = V(vdd, vss) / 2;
        high = (1 + tanh((V(rate, vss) - vmid) / vsmooth)) / 2;

        // PHOTOCURRENT AND INPUT NOISE
        iin = V(in, vss) / rin;
        noise = (1 - high) * in_noise + high * in_noise_2g5;
        I(in, vss) <+ iin;
        I(in, vss) <+ white_noise(noise * noise, "input");

        // INPUT STAGE
        I(rgc_pole) <+ V(rgc_pole) - zt_rgc * (iin + ddt(iin) / (`M_TWO_PI * fz_rgc));
        I(rgc_pole) <+ ddt(V(rgc_pole)) / (`M_TWO_PI * fp_rgc);
        I(rgc_slope) <+ V(rgc_slope) - ddt(V(vrgc)) / (`M_TWO_PI * f0_in);
        I(vrgc) <+ V(vrgc) + V(rgc_slope) / q_in - V(rgc_pole);
        I(vrgc) <+ ddt(V(rgc_slope)) / (`M_TWO_PI * f0_in);

        // REFERENCE LOW-PASS
        I(vref) <+ V(vref) - V(vrgc) - ddt(V(vrgc)) / (`M_TWO_PI * fz_ref);
        I(vref) <+ ddt(V(vref)) / (`M_TWO_PI * fp_ref);

        // DAC
        // The bits are switched by tanh about half the supply, so the model
        // stays continuous when a controller drives the code.
        units_p = 32 * (1 + tanh((V(code5, vss) - vmid) / vsmooth)) / 2
                + 16 * (1 + tanh((V(code4, vss) - vmid) / vsmooth)) / 2
                + 8 * (1 + tanh((V(code3, vss) - vmid) / vsmooth)) / 2
                + 4 * (1 + tanh((V(code2, vss) - vmid) / vsmooth)) / 2
                + 2 * (1 + tanh((V(code1, vss) - vmid) / vsmooth)) / 2
                + (1 + tanh((V(code0, vss) - vmid) / vsmooth)) / 2;
        units_n = 63 - units_p;
        units_p = units_p + (1 + tanh((V(half, vss) - vmid) / vsmooth)) / 2;
        idac = idac_unit * (units_p - units_n);

        // PAIR
        // The DAC's switches hang their sb nodes on the pair's outputs, which
        // adds a pole and a zero to the outputs' own pole.
        I(s2d_zero) <+ V(s2d_zero) - gain_s2d * (V(vrgc) - V(vref)) - rload * idac - voffset_pair;
        I(s2d_slope) <+ V(s2d_slope) - ddt(V(s2d)) / (`M_TWO_PI * f0_s2d);
        I(s2d) <+ V(s2d) + V(s2d_slope) / q_s2d - V(s2d_zero) - ddt(V(s2d_zero)) / (`M_TWO_PI * fz_s2d);
        I(s2d) <+ ddt(V(s2d_slope)) / (`M_TWO_PI * f0_s2d);

        // EQUALISER
        // Each rate has its own filter, and rate picks between their outputs,
        // since a coefficient that follows a node puts ddt into an implicit
        // equation that stopped the transient at its first steps.
        I(eq_low_zero) <+ V(eq_low_zero) - gain_eq * (V(s2d) + ddt(V(s2d)) / (`M_TWO_PI * fz_eq));
        I(eq_low_slope) <+ V(eq_low_slope) - ddt(V(eq_low)) / (`M_TWO_PI * f0_eq);
        I(eq_low) <+ V(eq_low) + V(eq_low_slope) / q_eq - V(eq_low_zero);
        I(eq_low) <+ ddt(V(eq_low_slope)) / (`M_TWO_PI * f0_eq);
        I(eq_high_zero) <+ V(eq_high_zero) - gain_eq_2g5 * (V(s2d) + ddt(V(s2d)) / (`M_TWO_PI * fz_eq_2g5));
        I(eq_high_slope) <+ V(eq_high_slope) - ddt(V(eq_high)) / (`M_TWO_PI * f0_eq_2g5);
        I(eq_high) <+ V(eq_high) + V(eq_high_slope) / q_eq_2g5 - V(eq_high_zero);
        I(eq_high) <+ ddt(V(eq_high_slope)) / (`M_TWO_PI * f0_eq_2g5);
        I(eq) <+ V(eq) - (1 - high) * V(eq_low) - high * V(eq_high);

        // FIRST POST-AMPLIFIER
        I(pa1_zero) <+ V(pa1_zero) - gain_pa1 * (V(eq) + ddt(V(eq)) / (`M_TWO_PI * fz_pa1));
        I(pa1_slope) <+ V(pa1_slope) - ddt(V(pa1)) / (`M_TWO_PI * f0_pa1);
        I(pa1) <+ V(pa1) + V(pa1_slope) / q_pa1 - V(pa1_zero);
        I(pa1) <+ ddt(V(pa1_slope)) / (`M_TWO_PI * f0_pa1);

        // SECOND POST-AMPLIFIER
        I(pa2_zero) <+ V(pa2_zero) - gain_pa2 * (V(pa1) + ddt(V(pa1)) / (`M_TWO_PI * fz_pa2));
        I(pa2_slope) <+ V(pa2_slope) - ddt(V(pa2)) / (`M_TWO_PI * f0_pa2);
        I(pa2) <+ V(pa2) + V(pa2_slope) / q_pa2 - V(pa2_zero);
        I(pa2) <+ ddt(V(pa2_slope)) / (`M_TWO_PI * f0_pa2);

        // BUFFER
        I(outbuf) <+ V(outbuf) - gain_buf * V(pa2);
        I(outbuf) <+ ddt(V(outbuf)) / (`M_TWO_PI * fp_buf);

        // OUTPUTS
        V(outp, vss) <+ vcm + (V(outbuf) + voffset) / 2;
        V(outn, vss) <+ vcm - (V(outbuf) + voffset) / 2;
    end
endmodule
