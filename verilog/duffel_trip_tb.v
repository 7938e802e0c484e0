// duffel_trip stub testbench: iverilog -g2012 [-DUSE_POWER_PINS] duffel_trip_tb.v duffel_trip.v

`timescale 1ns / 1ps

module duffel_trip_tb;

    localparam real INM_V = 0.9;
    localparam real STEP_MV = 0.05;
    localparam real TOLERANCE_MV = 0.1;

    real inp = INM_V - 0.1;
    real inm = INM_V;
    real vref = 0.4;
    reg pd = 1'b1;
    reg hys0 = 1'b0;
    reg hys1 = 1'b0;
    wire out;

`ifdef USE_POWER_PINS
    reg vdd_level = 1'b1;
    wire vdd = vdd_level;
    wire vss = 1'b0;
`endif

    duffel_trip dut (
`ifdef USE_POWER_PINS
        .VDD(vdd),
        .VSS(vss),
`endif
        .INP(inp),
        .INM(inm),
        .VREF(vref),
        .PD(pd),
        .HYS0(hys0),
        .HYS1(hys1),
        .OUT(out)
    );

    integer failures = 0;
    integer checks = 0;

    task check(input condition, input [8*72-1:0] what);
        begin
            checks = checks + 1;
            if (condition)
                $display("pass  %0s", what);
            else begin
                $display("FAIL  %0s (t = %0.3f us)", what, $realtime / 1000.0);
                failures = failures + 1;
            end
        end
    endtask

    // OUT must stay low while watched
    reg watch_low = 1'b0;
    integer rises_watched = 0;
    always @(out)
        if (watch_low && out !== 1'b0)
            rises_watched = rises_watched + 1;

    task watch(input enable);
        begin
            watch_low = enable;
            if (enable) begin
                rises_watched = 0;
                if (out !== 1'b0)
                    rises_watched = 1;
            end
        end
    endtask

    task set_mv(input real mv);
        begin
            inp = INM_V + mv / 1000.0;
            #10;
        end
    endtask

    task power_down_into(input [1:0] code);
        begin
            pd = 1'b1;
            #1000;
            {hys1, hys0} = code;
            #1000;
            pd = 1'b0;
            #(dut.WAKE_US * 1000.0 + 1000.0);
        end
    endtask

    // thresholds of the running macro, from INP - INM = -100 mV, which leaves OUT low
    real vh_measured, vl_measured;
    task measure_window;
        real mv;
        begin
            vh_measured = 1.0e9;
            vl_measured = -1.0e9;
            mv = -100.0;
            set_mv(mv);
            while (out !== 1'b1 && mv < 100.0) begin
                mv = mv + STEP_MV;
                set_mv(mv);
            end
            if (out === 1'b1)
                vh_measured = mv;
            while (out !== 1'b0 && mv > -100.0) begin
                mv = mv - STEP_MV;
                set_mv(mv);
            end
            if (out === 1'b0)
                vl_measured = mv;
        end
    endtask

    function real expected_high(input [1:0] code);
        case (code)
            2'd0: expected_high = dut.VH0_MV;
            2'd1: expected_high = dut.VH1_MV;
            2'd2: expected_high = dut.VH2_MV;
            default: expected_high = dut.VH3_MV;
        endcase
    endfunction

    function real expected_low(input [1:0] code);
        case (code)
            2'd0: expected_low = dut.VL0_MV;
            2'd1: expected_low = dut.VL1_MV;
            2'd2: expected_low = dut.VL2_MV;
            default: expected_low = dut.VL3_MV;
        endcase
    endfunction

    function near(input real measured, input real expected);
        near = (measured - expected <= TOLERANCE_MV) && (expected - measured <= TOLERANCE_MV);
    endfunction

    task check_window(input [1:0] code, input [8*40-1:0] when);
        reg [8*72-1:0] what;
        begin
            measure_window;
            $display("      code %0d window %0s: V_H %0.2f mV, V_L %0.2f mV", code, when, vh_measured, vl_measured);
            $sformat(what, "code %0d V_H %0s", code, when);
            check(near(vh_measured, expected_high(code)), what);
            $sformat(what, "code %0d V_L %0s", code, when);
            check(near(vl_measured, expected_low(code)), what);
        end
    endtask

    // pins written 10 us apart while the macro runs in code 0, OUT watched
    task write_while_running(input real mv, input level, input hys1_first, input [8*72-1:0] what);
        begin
            power_down_into(2'd0);
            if (level) begin
                set_mv(60.0);
            end
            set_mv(mv);
            if (level) begin
                check(out === 1'b1, "OUT high before the code is written");
            end else begin
                watch(1'b1);
            end
            if (hys1_first)
                hys1 = 1'b1;
            else
                hys0 = 1'b1;
            #10000;
            if (hys1_first)
                hys0 = 1'b1;
            else
                hys1 = 1'b1;
            #10000;
            if (level)
                check(out === 1'b1, what);
            else
                check(rises_watched == 0, what);
            watch(1'b0);
            check_window(2'd0, "while pins say 3");
        end
    endtask

    real wake_ns;
    integer code;

    initial begin
        wake_ns = dut.WAKE_US * 1000.0;

        // window of every code at tt
        for (code = 0; code < 4; code = code + 1) begin
            power_down_into(code[1:0]);
            check_window(code[1:0], "after PD");
        end

        // a code written while running waits for the next PD
        write_while_running(18.0, 1'b0, 1'b0, "INM + 18 mV, HYS0 then HYS1: OUT stays low");
        write_while_running(18.0, 1'b0, 1'b1, "INM + 18 mV, HYS1 then HYS0: OUT stays low");
        write_while_running(-18.0, 1'b1, 1'b0, "INM - 18 mV, HYS0 then HYS1: OUT stays high");
        write_while_running(-18.0, 1'b1, 1'b1, "INM - 18 mV, HYS1 then HYS0: OUT stays high");
        power_down_into(2'd3);
        check_window(2'd3, "after the next PD");

        // PD holds OUT low
        power_down_into(2'd0);
        set_mv(60.0);
        check(out === 1'b1, "OUT high above the window");
        pd = 1'b1;
        #1;
        check(out === 1'b0, "PD asserted: OUT low within 1 ns");
        watch(1'b1);
        set_mv(100.0);
        set_mv(-100.0);
        set_mv(100.0);
        #20000;
        check(rises_watched == 0, "PD high: OUT stays low with INP swept across the window");
        watch(1'b0);

        // wake hold, INP above the window at release
        pd = 1'b0;
        watch(1'b1);
        #(wake_ns - 100.0);
        check(rises_watched == 0, "OUT held low until 0.1 us before the wake time");
        watch(1'b0);
        #200;
        check(out === 1'b1, "OUT high 0.1 us after the wake time");

        // a PD pulse inside the wake time starts the hold again
        pd = 1'b1;
        #1000;
        pd = 1'b0;
        #4000;
        pd = 1'b1;
        #1000;
        pd = 1'b0;
        watch(1'b1);
        #(wake_ns - 100.0);
        check(rises_watched == 0, "PD pulse in the wake time: OUT low until the new wake time");
        watch(1'b0);
        #200;
        check(out === 1'b1, "PD pulse in the wake time: OUT high after the new wake time");

        // a code written during the wake hold is still taken
        pd = 1'b1;
        {hys1, hys0} = 2'd0;
        #1000;
        pd = 1'b0;
        #(wake_ns / 2);
        {hys1, hys0} = 2'd2;
        #(wake_ns / 2 + 1000.0);
        check_window(2'd2, "written during the wake hold");

`ifdef USE_POWER_PINS
        // supply off gives an unknown OUT, and power-up a wake hold
        set_mv(60.0);
        vdd_level = 1'b0;
        #10;
        check(out === 1'bx, "VDD low: OUT unknown");
        vdd_level = 1'b1;
        #(wake_ns - 100.0);
        check(out === 1'b0, "VDD restored: OUT low during the wake time");
        #200;
        check(out === 1'b1, "VDD restored: OUT high after the wake time");
`endif

        if (failures == 0) begin
            $display("PASS duffel_trip stub: %0d checks", checks);
            $finish;
        end
        $fatal(1, "FAIL duffel_trip stub: %0d of %0d checks failed", failures, checks);
    end

endmodule
