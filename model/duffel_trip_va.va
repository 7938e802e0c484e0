// duffel_trip_va: behavioural model of the duffel-trip comparator macro

`include "disciplines.vams"

// VREF is a pin only, because the model has no bias generator.
module duffel_trip_va(VDD, VSS, INP, INM, VREF, PD, OUT);
    inout VDD, VSS, INP, INM, VREF, PD, OUT;
    electrical VDD, VSS, INP, INM, VREF, PD, OUT;
    electrical s;

    // window and speed (defaults near the fit at tt)
    parameter real v_s = 41.7e-3 from (0:inf);
    parameter real v_os = 0;
    parameter real tau = 0.81e-6 from (0:inf);
    parameter real k = 2 from (1:inf);

    // supply current
    parameter real idd_low = 270e-9 from [0:inf);
    parameter real idd_high = 210e-9 from [0:inf);
    parameter real idd_pd = 0.15e-9 from [0:inf);

    // output and PD input
    parameter real r_out = 10e3 from (0:inf);
    parameter real out_gain = 8 from (0:inf);
    parameter real v_logic = 20e-3 from (0:inf);

    real supply, powered, pd_on, enabled, v_d, target, high;

    analog begin
        supply = V(VDD, VSS);
        v_d = V(INP, INM);

        // The model is held low and draws nothing below about 0.1 V of supply,
        // which also keeps the all-zero first guess of an operating point regular.
        powered = tanh(supply/0.1);
        pd_on = 0.5*(1 + tanh((V(PD, VSS) - 0.5*supply)/v_logic));
        enabled = (1 - pd_on)*powered;

        // tau ds/dt = tanh(k s + (V_d - V_os)/V_s) - s while enabled, -1 - s otherwise
        target = enabled*tanh(k*V(s) + (v_d - v_os)/v_s) - (1 - enabled);
        I(s) <+ ddt(tau*V(s)) - (target - V(s));

        // output stage
        high = 0.5*(1 + tanh(out_gain*V(s)));
        I(OUT, VSS) <+ (V(OUT, VSS) - enabled*high*supply)/r_out;

        // supply current
        I(VDD, VSS) <+ powered*((1 - pd_on)*(idd_low + (idd_high - idd_low)*high) + pd_on*idd_pd);
    end
endmodule
