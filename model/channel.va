// ============================================================================
// channel.va : behavioural model of the class-G driver channel
// ============================================================================
// Three-stage amplifier after the class-G thesis (section 3.1 and 3.3): gm1
// with CM1, gm2 with CM2, and an output stage whose low and high
// transconductances share the drive through the handover's steered current.
// The defaults are the fit at tt into 32 ohm. meas/bench_model.py fits the
// parameters again from block runs at each corner; CM1, CM2, A2, VSW/VLV,
// the stage-1 current limit and the headroom keep their design values, and
// the output current limit its value at tt.

`include "constants.vams"
`include "disciplines.vams"

module channel_model(in, out, agnd, vph, vnh, vpl, vnl, dvdd,
               d5, d4, d3, d2, d1, d0, mute, ena, drive);

    inout in, out, agnd, vph, vnh, vpl, vnl, dvdd;
    input d5, d4, d3, d2, d1, d0, mute, ena, drive;
    electrical in, out, agnd, vph, vnh, vpl, vnl, dvdd;
    electrical d5, d4, d3, d2, d1, d0, mute, ena, drive;
    electrical sum, v1, v2;

    // ------------------------------------------------------------------------
    // Gain network and trim
    // ------------------------------------------------------------------------
    parameter real rin        = 10e3;       // Rin at 0 V
    parameter real rf         = 10e3;       // Rf at 0 V
    parameter real kv         = 6.4e-5;     // arm resistance change per volt of mean potential
    parameter real ilsb       = 50e-9;      // DAC unit current
    parameter real vos        = 0;          // offset at SUM against AGND
    parameter real i_sum      = 0;          // DC current into SUM at code 32

    // ------------------------------------------------------------------------
    // Gain stages
    // ------------------------------------------------------------------------
    parameter real gm1        = 204e-6;
    parameter real a1         = 2600;       // stage-1 DC gain, r1 = a1 / gm1
    parameter real itail      = 20e-6;      // stage-1 output current limit
    parameter real cm1        = 33e-12;
    parameter real gm2        = 94.6e-6;    // over the inner Miller capacitors
    parameter real a2         = 450;        // stage-2 DC gain, r2 = a2 / gm2
    parameter real cm2        = 27.2e-12;   // four inner Miller capacitors of 6.8 pF

    // ------------------------------------------------------------------------
    // Output stage and handover
    // ------------------------------------------------------------------------
    parameter real g3         = 0.103;      // output transconductance, low plus high
    parameter real c2         = 1.95e-4;    // drive curvature, V at V1 per V^2 of OUT
    parameter real c3         = 1.59e-4;    // drive curvature, V at V1 per V^3 of OUT
    parameter real ksw        = 0.6667;     // VSW as a share of VLV
    parameter real delta      = 6.4e-3;     // half width of the handover, V
    parameter real step_p     = 2.84e-4;    // drive step to the high pMOS, V at V1
    parameter real step_n     = -6.41e-4;   // drive step to the high nMOS, V at V1
    parameter real iho_p      = 0.33e-6;    // switching current at +VSW (eq. 30)
    parameter real iho_n      = -0.32e-6;   // switching current at -VSW (eq. 30)
    parameter real wsw_p      = 6.3e-3;     // width of the switching current at +VSW
    parameter real wsw_n      = 4.8e-3;     // width of the switching current at -VSW
    parameter real sft_p      = -1.9e-3;    // centre of the switching current from +VSW
    parameter real sft_n      = 2.1e-3;     // centre of the switching current from -VSW
    parameter real vsat       = 0.1;        // headroom of the high stage to its rail
    // 53.8 mA is the pull-up's flat top in a transistor DC sweep into 16 ohm
    // at tt (make sweep-limit), the smaller of the two polarities
    parameter real imax       = 53.8e-3;    // output current at full drive

    // ------------------------------------------------------------------------
    // Supply and noise
    // ------------------------------------------------------------------------
    parameter real iq_high    = 184e-6;     // VPH to VNH, calibrated and unmuted
    parameter real iq_low     = 405e-6;     // VPL to VNL, output idle and dividers
    parameter real sv_white   = 2.33e-16;   // input noise density, V^2/Hz
    parameter real sv_flicker = 4.97e-13;   // input flicker density at 1 Hz, V^2/Hz
    parameter real vlogic     = 20e-3;      // width of a logic input's threshold

    real vmid, on, drv, muted, code;
    real vin_in, r_in, r_f;
    real vo, vsw, s_p, s_n, f_p, f_n, ij, ierr, iout;
    real lim_p, lim_n, i_p, i_n;

    analog function real level;
        input v, mid, width;
        real v, mid, width;
        level = 0.5 * (1 + tanh((v - mid) / width));
    endfunction

    analog function real ceiling;
        input i, top;
        real i, top;
        ceiling = i / pow(1 + pow(i / top, 8), 0.125);
    endfunction

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog function real steer;
        input x, width;
        real x, width;
        steer = 0.5 * (1 + tanh(x / (2 * width)));
    endfunction

    analog begin
        // logic inputs, threshold halfway up the sequencer rail
        vmid  = 0.5 * (V(dvdd) + V(vnh));
        on    = level(V(ena), vmid, vlogic);
        drv   = level(V(drive), vmid, vlogic);
        muted = level(V(mute), vmid, vlogic);
        code  = 32 * level(V(d5), vmid, vlogic) + 16 * level(V(d4), vmid, vlogic)
              +  8 * level(V(d3), vmid, vlogic) +  4 * level(V(d2), vmid, vlogic)
              +  2 * level(V(d1), vmid, vlogic) +      level(V(d0), vmid, vlogic);

        // gain network
        // The mute switches at SUM carry the signal current, Rin's forwards and
        // Rf's backwards, so their on-resistance moves in opposite directions in
        // the two arms. Each arm is written with a first-order coefficient on its
        // mean potential, which is the signal current times the arm's resistance;
        // the rppd's own coefficient (about 3 ppm/V) is far below it.
        vin_in = V(in, agnd) * (1 - muted);
        r_in   = rin * (1 + kv * 0.5 * (vin_in + V(sum, agnd)));
        r_f    = rf * (1 + kv * 0.5 * (V(out, agnd) + V(sum, agnd)));
        I(in, sum)   <+ (1 - muted) * V(in, sum) / r_in;
        I(agnd, sum) <+ muted * V(agnd, sum) / r_in;
        I(out, sum)  <+ V(out, sum) / r_f;

        // DAC: code above 32 sinks from SUM, the half unit sources while muted
        I(sum, agnd) <+ on * ilsb * ((code - 32) - 0.5 * muted);
        I(agnd, sum) <+ on * i_sum;

        // stage 1 into CM1, offset and noise referred to its input; SUM drives
        // V1 in phase, and the back end inverts
        I(agnd, v1) <+ on * itail * tanh(gm1 * (V(sum, agnd) - vos) / itail);
        I(v1, agnd) <+ V(v1, agnd) * gm1 / a1;
        I(v1, out)  <+ cm1 * ddt(V(v1, out));
        I(agnd, v1) <+ white_noise(gm1 * gm1 * sv_white, "input white");
        I(agnd, v1) <+ flicker_noise(gm1 * gm1 * sv_flicker, 1, "input flicker");

        // V1 held at its idle level until DRIVE (replica hold)
        I(v1, agnd) <+ (1 - drv) * 1e-3 * V(v1, agnd);

        // stage 2 into CM2
        I(agnd, v2) <+ on * gm2 * V(v1, agnd);
        I(v2, agnd) <+ V(v2, agnd) * gm2 / a2;
        I(v2, out)  <+ cm2 * ddt(V(v2, out));

        // handover: the high share s rises through 2 delta around +-VSW, and
        // the steered current adds ij = iho 2 f (1 - f) (eq. 30 with f1 = 1 - f2)
        vo  = V(out, agnd);
        vsw = ksw * 0.5 * V(vpl, vnl);
        s_p = steer(vo - vsw, delta);
        s_n = steer(-vo - vsw, delta);
        f_p = steer(vo - vsw - sft_p, wsw_p);
        f_n = steer(-vo - vsw - sft_n, wsw_n);
        ij  = iho_p * 2 * f_p * (1 - f_p) + iho_n * 2 * f_n * (1 - f_n);

        // static error of the output stage at the gates: its curvature and
        // the step in drive from the low to the high devices, as currents
        ierr = -gm2 * (c2 * vo * vo + c3 * vo * vo * vo + step_p * s_p + step_n * s_n);
        I(agnd, v2) <+ on * (ij + ierr);

        // V1 and V2 held within the high rails, as the circuit's nodes are.
        // Unbounded, they wound up to tens of volts and kilovolts in a clip at
        // 1 kHz, so the output stuck at the rail for 0.1 ms after it.
        I(v1, agnd) <+ 1e-4 * (softplus(V(v1, vph) / 10e-3) - softplus(V(vnh, v1) / 10e-3));
        I(v2, agnd) <+ 1e-4 * (softplus(V(v2, vph) / 10e-3) - softplus(V(vnh, v2) / 10e-3));

        // common-source output stage
        iout = -on * drv * g3 * V(v2, agnd);

        // pull-up and pull-down, each from the low or the high rail by the
        // share of the handover, with headroom to the high rail and a current
        // limit whose 8th-power knee leaves the drive within 0.4 % below 0.65 imax
        lim_p = tanh(max(V(vph, out), 0) / vsat);
        lim_n = tanh(max(V(out, vnh), 0) / vsat);
        i_p   = ceiling(max(iout, 0), imax) * lim_p;
        i_n   = -ceiling(max(-iout, 0), imax) * lim_n;
        I(vpl, out) <+ i_p * (1 - s_p);
        I(vph, out) <+ i_p * s_p;
        I(vnl, out) <+ i_n * (1 - s_n);
        I(vnh, out) <+ i_n * s_n;

        // quiescent supply currents
        I(vph, vnh) <+ on * iq_high;
        I(vpl, vnl) <+ on * iq_low;
    end

endmodule

// ----------------------------------------------------------------------------
// Offset comparator, tracking while CLK is high and holding while it is low
// ----------------------------------------------------------------------------
module comparator_model(inp, inn, clk, q, dvdd, vss);

    inout inp, inn, clk, q, dvdd, vss;
    electrical inp, inn, clk, q, dvdd, vss, hold;

    parameter real vos        = 0;          // input offset
    parameter real vres       = 20e-6;      // input for half the output swing
    parameter real gtrack     = 1e-3;       // hold node conductance while tracking
    parameter real chold      = 1e-12;      // hold node, 1 ns while tracking
    parameter real rout       = 1e3;

    real vmid, track, target;

    analog begin
        vmid   = 0.5 * (V(dvdd) + V(vss));
        track  = 0.5 * (1 + tanh((V(clk) - vmid) / 20e-3));
        target = vmid + 0.5 * V(dvdd, vss) * tanh((V(inp, inn) - vos) / vres);
        I(hold, vss) <+ track * gtrack * (V(hold) - target) + 1e-12 * V(hold, vss);
        I(hold, vss) <+ chold * ddt(V(hold, vss));
        I(q, vss)    <+ (V(q) - V(hold)) / rout;
    end

endmodule
