// duffel_trip behavioural stub for a digital top
//
// OUT compares INP with INM across the window of the mode code (2 HYS1 + HYS0)
// at tt. The code is taken only while the macro is held, that is while PD is
// high and for the wake time after it falls, so a code written while the macro
// runs waits for the next power-down. PD and the wake hold keep OUT low.

`timescale 1ns / 1ps

module duffel_trip #(
    // Static thresholds at tt, 27 C, INM = 0.9 V, INP - INM in mV, on the
    // extracted leaves (doc/characterisation/hyst_temperature.csv)
    parameter real VH0_MV = 23.2,
    parameter real VL0_MV = -23.3,
    parameter real VH1_MV = 12.7,
    parameter real VL1_MV = -12.8,
    parameter real VH2_MV = 37.9,
    parameter real VL2_MV = -38.0,
    parameter real VH3_MV = 48.2,
    parameter real VL3_MV = -48.4,

    // PD release until a crossing is acted on, tt
    parameter real WAKE_US = 8.2
) (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input real INP,
    input real INM,
    input real VREF,
    input PD,
    input HYS0,
    input HYS1,
    output reg OUT
);

`ifdef USE_POWER_PINS
    wire powered = (VDD === 1'b1) && (VSS === 1'b0);
`else
    wire powered = 1'b1;
`endif

    // VREF only sets the bias current, which the windows above already assume.

    // Held rises with PD, or while the supply is off, and falls the wake time
    // after both are gone. The delay is inertial, so a PD pulse inside the
    // wake time starts it again.
    wire hold_request = powered ? PD : 1'b1;
    wire held;
    assign #(0, WAKE_US * 1000.0) held = hold_request;

    // mode latch, transparent while held
    reg [1:0] code;
    always_latch
        if (held !== 1'b0)
            code = {HYS1, HYS0};

    function real high_mv(input [1:0] mode);
        case (mode)
            2'd0: high_mv = VH0_MV;
            2'd1: high_mv = VH1_MV;
            2'd2: high_mv = VH2_MV;
            default: high_mv = VH3_MV;
        endcase
    endfunction

    function real low_mv(input [1:0] mode);
        case (mode)
            2'd0: low_mv = VL0_MV;
            2'd1: low_mv = VL1_MV;
            2'd2: low_mv = VL2_MV;
            default: low_mv = VL3_MV;
        endcase
    endfunction

    always_latch begin
        if (!powered || held === 1'bx || held === 1'bz || ^code === 1'bx)
            OUT = 1'bx;
        else if (held)
            OUT = 1'b0;
        else if ((INP - INM) * 1000.0 >= high_mv(code))
            OUT = 1'b1;
        else if ((INP - INM) * 1000.0 <= low_mv(code))
            OUT = 1'b0;
        else if (OUT === 1'bx)
            OUT = 1'b0;
    end

endmodule
