// Stimulator channel behavioural model
//
// A behavioural view of the stim_channel cell for system simulation, with the
// cell's ports in the order of its subcircuit. The sink current is the code
// times one LSB, scaled by the reference current, with the output
// conductance and the sink floor of the compliance sweep. Each bridge switch
// is a resistance that turns on and off smoothly, a fixed time after its
// enable crosses half of vdd18.
//
// The model is fitted at tt, 27 C, vdd18 1.8 V and vdd5 5.0 V to the runs on
// extracted netlists that each parameter names, and it leaves out the
// following.
//   Mismatch: every unit is exact, so the DNL and INL are zero.
//   Corners: no parameter follows process, temperature or supply.
//   Supply steps: no current flows from vdd5 or vdd18 but the electrode
//   current, and a step on either rail does not reach the sink current.
//   Impact ionisation: the current does not rise where the cascodes' drain
//   voltage is high. The gate rail's hold on the sink node is the compliance
//   run's sink top at tt, whatever the supply.
//   The off-delay of the phase edges: the same lag gives 4.6 ns, where the
//   bridge run reads 1.8 ns.

`include "constants.vams"
`include "disciplines.vams"

module stim_channel(e1, e2, code5, code4, code3, code2, code1, code0,
                    top_e1, top_e2, bot_e1, bot_e2, iref, vdd5, vdd18, vss);
    inout e1, e2, iref, vdd5, vdd18, vss;
    input code5, code4, code3, code2, code1, code0, top_e1, top_e2, bot_e1, bot_e2;
    electrical e1, e2, code5, code4, code3, code2, code1, code0;
    electrical top_e1, top_e2, bot_e1, bot_e2, iref, vdd5, vdd18, vss;

    // Sink node and the four switch states
    electrical sink, state_top_e1, state_top_e2, state_bot_e1, state_bot_e2;

    // LSB at the DNL bench's 1.5 V sink node, lsb_ua = 8.008 (signoff sim
    // signoff/stim_channel.toml dnl --corner tt --samples 0, fs_ua = 504.5)
    parameter real lsb = 8.008e-6 from (0:inf);
    parameter real sink_fit = 1.5;

    // Reference input: a resistance that gives the mirror's gate voltage at
    // 8 uA, mirror_gate_v = 1.0436 V of the compliance run at tt
    parameter real iref_nominal = 8e-6 from (0:inf);
    parameter real rref = 130.45e3 from (0:inf);

    // Output conductance per volt of sink node, the chord of fs_droop_pct =
    // 0.17998 % from the 0.8 V crossing (0.8038 V) to sink_top_v = 2.482 V of
    // the compliance run at tt
    parameter real gout = 1.0724e-3 from [0:inf);

    // Sink floor, a tanh of the sink voltage through the last point of the
    // compliance run's data file at tt, sink_low_v = 0.26028 V with 463.27 uA
    parameter real sink_knee = 0.16414 from (0:inf);

    // Highest sink node that the gate rail allows, sink_top_v = 2.482 V of the
    // compliance run at tt. The output conductance reads the sink node up to
    // there, since the bottom switch takes up the rest of the voltage.
    parameter real sink_top = 2.482 from (0:inf);

    // Closed switches, drop over electrode current in the bridge run at tt:
    // top_e1 31.697 mV, top_e2 31.715 mV, bot_e1 30.563 mV, bot_e2 31.004 mV
    // at 503.26 uA anodic and 502.5 uA cathodic. That run's hbridge holds the
    // wiring's resistance; the model bench compares the model with the
    // capacitance-only channel and sets that netlist's own 50.90 ohm and
    // 40.65 ohm instead.
    parameter real ron_top_e1 = 62.98 from (0:inf);
    parameter real ron_top_e2 = 63.11 from (0:inf);
    parameter real ron_bot_e1 = 60.82 from (0:inf);
    parameter real ron_bot_e2 = 61.61 from (0:inf);
    parameter real roff = 1e9 from (0:inf);

    // Switch time constant, set so that this model's on-delay equals
    // on_cathodic_ns = 3.506 ns of the bridge run at tt, in the bridge bench's
    // circuit (code 63, 7.2 kOhm, vdd5 5 V) with 0.5 ns enable edges
    parameter real tau_on = 5.59e-9 from (0:inf);

    // Numerical aids, not fitted: the logic transition's width, the switch
    // state's transition width, the rounding of the headroom's two limits and
    // small capacitances on the electrodes and on the sink node
    parameter real logic_width = 0.05 from (0:inf);
    parameter real state_width = 0.02 from (0:inf);
    parameter real headroom_width = 0.02 from (0:inf);
    parameter real celectrode = 100e-15 from [0:inf);
    parameter real csink = 100e-15 from [0:inf);

    real half, code, reference, vsink, headroom, current;
    real level_top_e1, level_top_e2, level_bot_e1, level_bot_e2;
    real g_top_e1, g_top_e2, g_bot_e1, g_bot_e2;

    analog function real smooth_step;
        input x, width;
        real x, width;
        begin
            smooth_step = 0.5 * (1.0 + tanh(x / width));
        end
    endfunction

    analog function real conductance;
        input state, ron, roff, width;
        real state, ron, roff, width;
        begin
            conductance = 1.0 / roff + (1.0 / ron - 1.0 / roff) * smooth_step(state - 0.5, width);
        end
    endfunction

    analog begin
        // Read the code bits and enables against half of vdd18
        half = 0.5 * V(vdd18, vss);
        code = 32.0 * smooth_step(V(code5, vss) - half, logic_width)
             + 16.0 * smooth_step(V(code4, vss) - half, logic_width)
             + 8.0 * smooth_step(V(code3, vss) - half, logic_width)
             + 4.0 * smooth_step(V(code2, vss) - half, logic_width)
             + 2.0 * smooth_step(V(code1, vss) - half, logic_width)
             + 1.0 * smooth_step(V(code0, vss) - half, logic_width);
        level_top_e1 = smooth_step(V(top_e1, vss) - half, logic_width);
        level_top_e2 = smooth_step(V(top_e2, vss) - half, logic_width);
        level_bot_e1 = smooth_step(V(bot_e1, vss) - half, logic_width);
        level_bot_e2 = smooth_step(V(bot_e2, vss) - half, logic_width);

        // Delay each enable by a first-order lag on its state node
        I(state_top_e1, vss) <+ 1e-3 * (V(state_top_e1, vss) - level_top_e1) + 1e-3 * tau_on * ddt(V(state_top_e1, vss));
        I(state_top_e2, vss) <+ 1e-3 * (V(state_top_e2, vss) - level_top_e2) + 1e-3 * tau_on * ddt(V(state_top_e2, vss));
        I(state_bot_e1, vss) <+ 1e-3 * (V(state_bot_e1, vss) - level_bot_e1) + 1e-3 * tau_on * ddt(V(state_bot_e1, vss));
        I(state_bot_e2, vss) <+ 1e-3 * (V(state_bot_e2, vss) - level_bot_e2) + 1e-3 * tau_on * ddt(V(state_bot_e2, vss));

        // Bridge switches
        g_top_e1 = conductance(V(state_top_e1, vss), ron_top_e1, roff, state_width);
        g_top_e2 = conductance(V(state_top_e2, vss), ron_top_e2, roff, state_width);
        g_bot_e1 = conductance(V(state_bot_e1, vss), ron_bot_e1, roff, state_width);
        g_bot_e2 = conductance(V(state_bot_e2, vss), ron_bot_e2, roff, state_width);
        I(vdd5, e1) <+ g_top_e1 * V(vdd5, e1);
        I(vdd5, e2) <+ g_top_e2 * V(vdd5, e2);
        I(e1, sink) <+ g_bot_e1 * V(e1, sink);
        I(e2, sink) <+ g_bot_e2 * V(e2, sink);

        // Reference input
        I(iref, vss) <+ V(iref, vss) / rref;
        reference = V(iref, vss) / rref / iref_nominal;

        // Sink current with its output conductance and floor. The conductance
        // reads the sink node between 0 and sink_top. Without the lower limit
        // the current changed sign a second time far below vss, and an op
        // found a false solution with the sink node at -933 V.
        vsink = V(sink, vss);
        headroom = 0.5 * (vsink + sqrt(vsink * vsink + headroom_width * headroom_width));
        headroom = 0.5 * (headroom + sink_top
                   - sqrt((headroom - sink_top) * (headroom - sink_top) + headroom_width * headroom_width));
        current = reference * lsb * code * (1.0 + gout * (headroom - sink_fit)) * tanh(vsink / sink_knee);
        I(sink, vss) <+ current;

        // Electrode and sink node capacitances
        I(e1, vss) <+ celectrode * ddt(V(e1, vss));
        I(e2, vss) <+ celectrode * ddt(V(e2, vss));
        I(sink, vss) <+ csink * ddt(V(sink, vss));
    end
endmodule
