// ---------------------------------------------------------------------------
// ib_model.va   Behavioural model of the ingotbias outputs
// ---------------------------------------------------------------------------
// OpenVAF compiles continuous-time Verilog-A only: cross, timer, transition,
// idtmod and absdelay compile but give wrong results, so the wake is a ddt
// state on an internal node and the power-down threshold is a smooth step.

`include "constants.vams"
`include "disciplines.vams"

module ib_model(vdd, vss, pd, isnk0, isnk1, isnk2, isnk3,
                isrc0, isrc1, isrc2, isrc3);

    inout vdd, vss;
    input pd;
    inout isnk0, isnk1, isnk2, isnk3;
    inout isrc0, isrc1, isrc2, isrc3;
    electrical vdd, vss, pd;
    electrical isnk0, isnk1, isnk2, isnk3;
    electrical isrc0, isrc1, isrc2, isrc3;

    // wake state, 0 asleep and 1 awake
    electrical x;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    (* desc = "output current at vnom", units = "A" *)
    parameter real i0     = 1e-6  from (0:inf);
    (* desc = "relative supply slope", units = "1/V" *)
    parameter real s      = 0.0;
    (* desc = "supply at which i0 holds", units = "V" *)
    parameter real vnom   = 1.2   from (0:inf);
    (* desc = "wake time constant", units = "s" *)
    parameter real tau    = 1e-6  from (0:inf);
    (* desc = "trapped state selected" *)
    parameter integer trap = 0    from [0:1];
    (* desc = "relative step in the trapped state" *)
    parameter real step   = 0.0   from (-1:inf);
    (* desc = "width of the pd threshold", units = "V" *)
    parameter real vsharp = 10e-3 from (0:inf);
    (* desc = "output voltage at the compliance knee", units = "V" *)
    parameter real vknee  = 50e-3 from (0:inf);

    real supply, target, level;

    analog begin

        // pd high is sleep; the threshold is half the supply
        supply = V(vdd, vss);
        target = 0.5 * (1.0 - tanh((V(pd, vss) - 0.5 * supply) / vsharp));

        // first-order wake, tau dx/dt = target - x
        I(x) <+ ddt(tau * V(x)) + V(x) - target;

        // output current
        level = i0 * (1.0 + s * (supply - vnom)) * (1.0 + trap * step) * V(x);

        // An ideal source drives an unsolved load far past the rails and the
        // kit's MOS models into nan, so each output falls off below a knee.
        I(isnk0, vss) <+ level * tanh(V(isnk0, vss) / vknee);
        I(isnk1, vss) <+ level * tanh(V(isnk1, vss) / vknee);
        I(isnk2, vss) <+ level * tanh(V(isnk2, vss) / vknee);
        I(isnk3, vss) <+ level * tanh(V(isnk3, vss) / vknee);

        I(vdd, isrc0) <+ level * tanh(V(vdd, isrc0) / vknee);
        I(vdd, isrc1) <+ level * tanh(V(vdd, isrc1) / vknee);
        I(vdd, isrc2) <+ level * tanh(V(vdd, isrc2) / vknee);
        I(vdd, isrc3) <+ level * tanh(V(vdd, isrc3) / vknee);
    end

endmodule
