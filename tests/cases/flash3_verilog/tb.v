`timescale 1ns/1ps

// the expected transitions and delay are given by the test with -P; the zero defaults stop the run
module flash3_tb #(
    parameter real T1 = 0.0,
    parameter real T2 = 0.0,
    parameter real T3 = 0.0,
    parameter real T4 = 0.0,
    parameter real T5 = 0.0,
    parameter real T6 = 0.0,
    parameter real T7 = 0.0,
    parameter real DELAY_NS = 0.0
);
    localparam real VDD_V = 3.3;
    localparam real STEP_V = 0.5e-3;
    localparam real SETTLE_NS = DELAY_NS + 1.0;
    localparam integer POINTS = $rtoi((0.9 - 0.1) * VDD_V / STEP_V + 0.5);

    real vin;
    wire d2, d1, d0;
    wire [2:0] code = {d2, d1, d0};
    supply1 vdd;
    supply0 vss;

    integer cases = 0;
    integer mismatches = 0;
    integer delay_steps = 0;
    integer delay_faults = 0;
    realtime last_change = 0.0;

    flash3 dut (
`ifdef USE_POWER_PINS
        .VDD(vdd),
        .VSS(vss),
`endif
        .VIN(vin),
        .D2(d2),
        .D1(d1),
        .D0(d0)
    );

    always @(code) last_change = $realtime;

    function automatic [2:0] expected(input real volts);
        expected = (volts >= T1) + (volts >= T2) + (volts >= T3) + (volts >= T4)
            + (volts >= T5) + (volts >= T6) + (volts >= T7);
    endfunction

    task automatic compare(input real volts);
        cases = cases + 1;
        if (code !== expected(volts)) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
                $display("note: VIN %.6f V gives code %b, not %0d", volts, code, expected(volts));
        end
    endtask

    task automatic apply(input real volts);
        vin = volts;
        #(SETTLE_NS);
        compare(volts);
    endtask

    // the outputs must hold until 1 ps before the delay and show the new code 1 ps after it
    task automatic step(input real volts);
        realtime start;
        reg [2:0] early_code;
        reg early;
        start = $realtime;
        vin = volts;
        #(DELAY_NS - 0.001);
        early_code = code;
        early = last_change >= start;
        #0.002;
        delay_steps = delay_steps + 1;
        if (early || code !== expected(volts)) begin
            delay_faults = delay_faults + 1;
            $display("note: step to %.6f V at %.3f ns: code %b 1 ps before the delay, %b 1 ps after it", volts, start, early_code, code);
        end
        #(SETTLE_NS - DELAY_NS - 0.001);
        compare(volts);
    endtask

    real transitions [1:7];
    real centres [0:7];
    integer levels [0:16] = '{0, 1, 2, 3, 4, 5, 6, 7, 0, 7, 6, 5, 4, 3, 2, 1, 0};
    integer i;
    real lsb;

    initial begin
        transitions[1] = T1;
        transitions[2] = T2;
        transitions[3] = T3;
        transitions[4] = T4;
        transitions[5] = T5;
        transitions[6] = T6;
        transitions[7] = T7;
        if (!(T1 > 0.0 && T1 < T2 && T2 < T3 && T3 < T4 && T4 < T5 && T5 < T6 && T6 < T7 && DELAY_NS > 0.001))
            $fatal(1, "flash3_tb: T1..T7 must be given and rising, and DELAY_NS above 1 ps");

        // rising and falling ramps
        for (i = 0; i <= POINTS; i = i + 1)
            apply(0.1 * VDD_V + i * STEP_V);
        for (i = POINTS; i >= 0; i = i - 1)
            apply(0.1 * VDD_V + i * STEP_V);

        // each transition and 1 uV below it
        for (i = 1; i <= 7; i = i + 1) begin
            apply(transitions[i] - 1e-6);
            apply(transitions[i]);
        end

        // staircase through the code centres, as in the steps bench
        lsb = (T7 - T1) / 6.0;
        centres[0] = T1 - lsb / 2.0;
        for (i = 1; i <= 6; i = i + 1)
            centres[i] = (transitions[i] + transitions[i + 1]) / 2.0;
        centres[7] = T7 + lsb / 2.0;
        apply(centres[levels[0]]);
        for (i = 1; i <= 16; i = i + 1)
            step(centres[levels[i]]);

        $display("cases = %0d", cases);
        $display("mismatches = %0d", mismatches);
        $display("delay_steps = %0d", delay_steps);
        $display("delay_faults = %0d", delay_faults);
        $finish(0);
    end
endmodule
