// shuteye_osc: behavioural model of the shuteye-clock oscillator
`include "disciplines.vams"
`include "constants.vams"

module shuteye_osc(vdd, vddl, vss, en, trim0, trim1, trim2, trim3, trim4, vref, clk);
    inout vdd, vddl, vss, en, trim0, trim1, trim2, trim3, trim4, vref, clk;
    electrical vdd, vddl, vss, en, trim0, trim1, trim2, trim3, trim4, vref, clk;

    // ramp nodes in volts; delay stages and latch state normalised to 0..1
    electrical ramp_a, ramp_b;
    electrical set_1, set_2, set_3, reset_1, reset_2, reset_3;
    electrical q;

    // Charging current at each trim code, from the core's DC run. The defaults
    // are the model bench's figures at tt on the extracted core, nominal sample.
    parameter real ich_0 = 28.407e-9 from (0:inf);
    parameter real ich_1 = 29.060e-9 from (0:inf);
    parameter real ich_2 = 29.744e-9 from (0:inf);
    parameter real ich_3 = 30.460e-9 from (0:inf);
    parameter real ich_4 = 31.212e-9 from (0:inf);
    parameter real ich_5 = 32.002e-9 from (0:inf);
    parameter real ich_6 = 32.834e-9 from (0:inf);
    parameter real ich_7 = 33.709e-9 from (0:inf);
    parameter real ich_8 = 34.633e-9 from (0:inf);
    parameter real ich_9 = 35.608e-9 from (0:inf);
    parameter real ich_10 = 36.640e-9 from (0:inf);
    parameter real ich_11 = 37.734e-9 from (0:inf);
    parameter real ich_12 = 38.895e-9 from (0:inf);
    parameter real ich_13 = 40.129e-9 from (0:inf);
    parameter real ich_14 = 41.445e-9 from (0:inf);
    parameter real ich_15 = 42.850e-9 from (0:inf);
    parameter real ich_16 = 43.625e-9 from (0:inf);
    parameter real ich_17 = 44.627e-9 from (0:inf);
    parameter real ich_18 = 45.677e-9 from (0:inf);
    parameter real ich_19 = 46.778e-9 from (0:inf);
    parameter real ich_20 = 47.933e-9 from (0:inf);
    parameter real ich_21 = 49.146e-9 from (0:inf);
    parameter real ich_22 = 50.423e-9 from (0:inf);
    parameter real ich_23 = 51.767e-9 from (0:inf);
    parameter real ich_24 = 53.185e-9 from (0:inf);
    parameter real ich_25 = 54.683e-9 from (0:inf);
    parameter real ich_26 = 56.268e-9 from (0:inf);
    parameter real ich_27 = 57.948e-9 from (0:inf);
    parameter real ich_28 = 59.731e-9 from (0:inf);
    parameter real ich_29 = 61.627e-9 from (0:inf);
    parameter real ich_30 = 63.647e-9 from (0:inf);
    parameter real ich_31 = 65.805e-9 from (0:inf);

    // effective ramp capacitance and the delay from a crossing to the other
    // ramp's release, td = td_fixed + td_charge / ich
    parameter real ceff = 1065.1e-15 from (0:inf);
    parameter real td_fixed = 1.5428e-08;
    parameter real td_charge = 3.9461e-14 from [0:inf);

    // comparator width, latch time constant and reset switch
    parameter real comparator_width = 1e-3 from (0:inf);
    parameter real latch_time = 1e-9 from (0:inf);
    parameter real reset_conductance = 1e-4 from (0:inf);

    // The three-stage lag reaches half of a step after 2.674 time constants
    // (the median of a gamma distribution of order 3).
    localparam real lag_median = 2.674;
    localparam real edge_width = 0.003;

    real logic, code, ich, td, stage_time, enable;
    real compare_a, compare_b, set_drive, reset_drive, state, reset_a, reset_b;

    analog begin
        // static pins, at vddl levels
        // The IP stops while vddl is absent, which the last factor stands for.
        logic = V(vddl, vss);
        code = 0;
        if (V(trim0, vss) > 0.5 * logic) code = code + 1;
        if (V(trim1, vss) > 0.5 * logic) code = code + 2;
        if (V(trim2, vss) > 0.5 * logic) code = code + 4;
        if (V(trim3, vss) > 0.5 * logic) code = code + 8;
        if (V(trim4, vss) > 0.5 * logic) code = code + 16;
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * logic) / 0.05))
               * 0.5 * (1 + tanh((logic - 0.5) / 0.05));

        case (code)
            0: ich = ich_0;    1: ich = ich_1;    2: ich = ich_2;    3: ich = ich_3;
            4: ich = ich_4;    5: ich = ich_5;    6: ich = ich_6;    7: ich = ich_7;
            8: ich = ich_8;    9: ich = ich_9;    10: ich = ich_10;  11: ich = ich_11;
            12: ich = ich_12;  13: ich = ich_13;  14: ich = ich_14;  15: ich = ich_15;
            16: ich = ich_16;  17: ich = ich_17;  18: ich = ich_18;  19: ich = ich_19;
            20: ich = ich_20;  21: ich = ich_21;  22: ich = ich_22;  23: ich = ich_23;
            24: ich = ich_24;  25: ich = ich_25;  26: ich = ich_26;  27: ich = ich_27;
            28: ich = ich_28;  29: ich = ich_29;  30: ich = ich_30;  default: ich = ich_31;
        endcase
        td = td_fixed + td_charge / ich;
        stage_time = td / lag_median;

        // rsta = q or not en, rstb = not q or not en
        state = V(q);
        reset_a = 1 - (1 - state) * enable;
        reset_b = 1 - state * enable;

        // ramps
        I(ramp_a) <+ ceff * ddt(V(ramp_a)) - ich * enable * (1 - reset_a) + reset_conductance * reset_a * V(ramp_a);
        I(ramp_b) <+ ceff * ddt(V(ramp_b)) - ich * enable * (1 - reset_b) + reset_conductance * reset_b * V(ramp_b);

        // comparators, then the delay as a lag on each
        compare_a = 0.5 * (1 + tanh((V(ramp_a) - V(vref, vss)) / comparator_width));
        compare_b = 0.5 * (1 + tanh((V(ramp_b) - V(vref, vss)) / comparator_width));
        I(set_1) <+ stage_time * ddt(V(set_1)) + V(set_1) - compare_a;
        I(set_2) <+ stage_time * ddt(V(set_2)) + V(set_2) - V(set_1);
        I(set_3) <+ stage_time * ddt(V(set_3)) + V(set_3) - V(set_2);
        I(reset_1) <+ stage_time * ddt(V(reset_1)) + V(reset_1) - compare_b;
        I(reset_2) <+ stage_time * ddt(V(reset_2)) + V(reset_2) - V(reset_1);
        I(reset_3) <+ stage_time * ddt(V(reset_3)) + V(reset_3) - V(reset_2);
        set_drive = 0.5 * (1 + tanh((V(set_3) - 0.5) / edge_width)) * enable;
        reset_drive = 1 - (1 - 0.5 * (1 + tanh((V(reset_3) - 0.5) / edge_width))) * enable;

        // latch: a bistable state with stable points at 0 and 1
        I(q) <+ latch_time * ddt(state) - set_drive * (1 - state) + reset_drive * state
                - state * (1 - state) * (2 * state - 1);

        V(clk, vss) <+ V(vddl, vss) * state;
    end
endmodule
