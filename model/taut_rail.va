// behavioural model of the taut_rail macro for OpenVAF.
// OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them
// wrong, so every state below is a node held by ddt, and hysteresis is the
// comparator's own state fed back to the divider.

`include "constants.vams"
`include "disciplines.vams"

module taut_rail(vdd, vss, vcore, pd, trim3, trim2, trim1, trim0, clk, rst_n, valid);
    inout vdd, vss, vcore;
    input pd, trim3, trim2, trim1, trim0, clk;
    output rst_n, valid;
    electrical vdd, vss, vcore, pd, trim3, trim2, trim1, trim0, clk, rst_n, valid;

    // internal states: filtered tap (V), comparator output (-1 to 1),
    // time since pd release (s), output level (0 to 1), time since release of rst_n (s)
    electrical tap, state, ready_time, drive, valid_time;

    parameter real trip = 2.85 from (0:inf);                  // falling trip point of VDD at code 0000 with no comparator offset (V)
    parameter real hysteresis = 0.06 from [0:inf);            // rising minus falling trip point at code 0000 (V)
    parameter real ratio = 0.4209 from (0:1);                 // tap over VDD at code 0000 while vdd_ok is high
    parameter real offset = 0.0;                              // comparator offset at its input, tap minus vref where vdd_ok falls (V)
    parameter real gain = 1.0e4 from (0:inf);                 // comparator gain (V/V)
    parameter real bandwidth = 1.0e6 from (0:inf);            // comparator -3 dB frequency (Hz)
    parameter real filter_time = 1.3e-6 from (0:inf);         // time constant of the RC filter ahead of the comparator (s)
    parameter real slew_rate = 1.0e9 from (0:inf);            // rst_n edge rate, 10 to 90% (V/s)
    parameter real wakeup = 8.0e-6 from (0:inf);              // pd release to the release of rst_n (s)
    parameter real valid_delay = 6.5e-6 from (0:inf);         // rst_n release to valid, N + 1.5 clock periods (s)
    parameter real active_current = 20.0e-6 from [0:inf);     // VDD current with pd low (A)
    parameter real powerdown_current = 10.0e-9 from [0:inf);  // VDD current with pd high (A)
    parameter real trim_step = 0.008 from [0:0.05];           // tap ratio lost per trim code step
    parameter real output_resistance = 1.0e3 from (0:inf);    // rst_n and valid (Ohm)

    // logic thresholds at half the supply, 50 mV wide
    parameter real logic_width = 0.05 from (0:inf);

    real supply, core, pd_high, enable, code, ratio_code, falling, step, vref_equivalent;
    real divided, input_difference, comparator, ok, ready, target, edge_rate, released, counted;

    analog begin
        supply = V(vdd, vss);
        core = max(V(vcore, vss), 0.1);

        // pins referred to vdd
        pd_high = 0.5 * (1.0 + tanh((V(pd, vss) - 0.5 * supply) / logic_width));
        enable = 1.0 - pd_high;
        code = -8.0 * 0.5 * (1.0 + tanh((V(trim3, vss) - 0.5 * supply) / logic_width))
            + 4.0 * 0.5 * (1.0 + tanh((V(trim2, vss) - 0.5 * supply) / logic_width))
            + 2.0 * 0.5 * (1.0 + tanh((V(trim1, vss) - 0.5 * supply) / logic_width))
            + 1.0 * 0.5 * (1.0 + tanh((V(trim0, vss) - 0.5 * supply) / logic_width));

        // divider: trim moves the tap, and vdd_ok low shorts a share of the lower leg
        ratio_code = ratio * (1.0 - trim_step * code);
        falling = trip + offset / ratio;
        step = hysteresis / (falling + hysteresis);
        ok = 0.5 * (1.0 + V(state));
        divided = enable * ratio_code * supply * (1.0 - step * (1.0 - ok));

        // RC filter, clamped to vss in pd like the tap
        I(tap) <+ V(tap) - divided;
        I(tap) <+ ddt(filter_time * V(tap));

        // comparator: tanh limiter with one pole (Characterisation and Modelling
        // of Analog Circuits, section 3.3.3, equation 30)
        vref_equivalent = ratio * trip;
        input_difference = V(tap) - vref_equivalent - offset;
        comparator = tanh(gain * input_difference);
        I(state) <+ V(state) - comparator;
        I(state) <+ ddt(V(state)) / (`M_TWO_PI * bandwidth);

        // ready: time since pd release, reset within 100 ns by pd
        I(ready_time) <+ ddt(V(ready_time)) - enable + pd_high * V(ready_time) / 100.0e-9;
        ready = 0.5 * (1.0 + tanh((V(ready_time) - wakeup) / (0.02 * wakeup)));

        // level shifter: slew-limited edge toward vdd_ok and ready
        target = ok * ready * enable;
        edge_rate = slew_rate / core;
        I(drive) <+ ddt(V(drive)) - edge_rate * tanh((target - V(drive)) / 0.05);
        I(rst_n, vss) <+ (V(rst_n, vss) - V(vcore, vss) * V(drive)) / output_resistance;

        // sequencer: counting clock edges needs events, so clk is not used and
        // the count is a time, cleared at once with rst_n
        released = 0.5 * (1.0 + tanh((V(drive) - 0.5) / 0.05));
        I(valid_time) <+ ddt(V(valid_time)) - released + (1.0 - released) * V(valid_time) / 10.0e-9;
        counted = 0.5 * (1.0 + tanh((V(valid_time) - valid_delay) / (0.02 * valid_delay)));
        I(valid, vss) <+ (V(valid, vss) - V(vcore, vss) * released * counted) / output_resistance;

        // supply current, fading out below 0.1 V
        I(vdd, vss) <+ (enable * active_current + pd_high * powerdown_current) * tanh(supply / 0.1);
    end
endmodule
