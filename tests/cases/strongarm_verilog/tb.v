`timescale 1ns/1ps

// the test gives the expected offset and delay with -P, and the defaults stop the run
module strongarm_tb #(
    parameter real offset_mv = 1.0e6,
    parameter real delay_ns = 0.0
);
    localparam real CM_V = 1.4;
    localparam real MARGIN_MV = 0.5;
    localparam real HALF_NS = 50.0;
    localparam real RESET_NS = 1.0;
    localparam real CHECK_NS = 0.001;
    localparam integer CLOCKS = 20;

    reg clk = 1'b0;
    real inp = CM_V;
    real inn = CM_V;
    wire outp, outn;
    supply1 vdd;
    supply0 vss;

    integer decisions = 0;
    integer wrong = 0;
    integer early = 0;
    integer resets = 0;
    integer reset_faults = 0;
    integer cancels = 0;
    integer cancel_faults = 0;
    integer changes = 0;

    strongarm dut (
`ifdef USE_POWER_PINS
        .VDD(vdd),
        .VSS(vss),
`endif
        .CLK(clk),
        .INP(inp),
        .INN(inn),
        .OUTP(outp),
        .OUTN(outn)
    );

    always @(outp or outn) changes = changes + 1;

    // offset_mv plus or minus the margin, split about the common mode
    task automatic drive(input integer sign);
        real difference_v;
        difference_v = (offset_mv + sign * MARGIN_MV) * 1e-3;
        inp = CM_V + difference_v / 2.0;
        inn = CM_V - difference_v / 2.0;
    endtask

    function automatic [1:0] decision(input integer sign);
        decision = sign > 0 ? 2'b10 : 2'b01;
    endfunction

    // the outputs, and the count of their changes since a clock edge
    task automatic check(input [8*48-1:0] what, input [1:0] outputs, input integer since, input integer count,
            inout integer faults);
        if ({outp, outn} !== outputs || changes - since != count) begin
            faults = faults + 1;
            $display("note: OUTP, OUTN %b%b after %0d changes %0s at %.3f ns, not %b after %0d",
                outp, outn, changes - since, what, $realtime, outputs, count);
        end
    endtask

    // nothing until just before the delay, then the decision, held up to the falling edge
    task automatic evaluate(input integer sign, output integer since);
        integer faults;
        since = changes;
        clk = 1'b1;
        #(delay_ns - CHECK_NS);
        decisions = decisions + 1;
        check("1 ps before the delay", 2'b00, since, 0, early);
        #(2 * CHECK_NS);
        faults = 0;
        check("1 ps after the delay", decision(sign), since, 1, faults);
        #(HALF_NS - delay_ns - CHECK_NS - RESET_NS);
        check("1 ns before CLK falls", decision(sign), since, 1, faults);
        wrong = wrong + (faults > 0);
        #(RESET_NS);
    endtask

    // both low through the reset, with the input changed in its middle as in the decide bench
    task automatic reset(input integer sign, input integer since);
        integer faults;
        clk = 1'b0;
        #(RESET_NS);
        resets = resets + 1;
        faults = 0;
        check("1 ns after CLK falls", 2'b00, since, 2, faults);
        #(HALF_NS / 2.0 - RESET_NS);
        drive(sign);
        #(HALF_NS / 2.0 - CHECK_NS);
        check("1 ps before CLK rises", 2'b00, since, 2, faults);
        reset_faults = reset_faults + (faults > 0);
        #(CHECK_NS);
    endtask

    integer k;
    integer since;
    integer pulse_faults;

    initial begin
        if (!(offset_mv > -1000.0 && offset_mv < 1000.0 && delay_ns > 2 * CHECK_NS && delay_ns < HALF_NS / 4.0))
            $fatal(1, "strongarm_tb: offset_mv and delay_ns must be given, within 1 V and between 2 ps and a quarter of the clock high time");

        // 10 MHz with the sign alternating, the margin above the offset first
        drive(1);
        #(HALF_NS);
        for (k = 0; k < CLOCKS; k = k + 1) begin
            evaluate(k % 2 == 0 ? 1 : -1, since);
            reset(k % 2 == 0 ? -1 : 1, since);
        end

        // a pulse shorter than the delay gives no decision
        cancels = cancels + 1;
        pulse_faults = 0;
        since = changes;
        clk = 1'b1;
        #(delay_ns / 2.0);
        clk = 1'b0;
        #(delay_ns / 2.0 + CHECK_NS);
        check("1 ps after the delay from a short pulse", 2'b00, since, 0, pulse_faults);
        #(HALF_NS - delay_ns);
        check("a clock after a short pulse", 2'b00, since, 0, pulse_faults);
        cancel_faults = cancel_faults + (pulse_faults > 0);

        // a second rising edge soon after a short pulse decides from its own input and time
        cancels = cancels + 1;
        pulse_faults = 0;
        drive(-1);
        since = changes;
        clk = 1'b1;
        #(delay_ns / 2.0);
        clk = 1'b0;
        #(delay_ns / 4.0);
        drive(1);
        clk = 1'b1;
        #(delay_ns - CHECK_NS);
        check("1 ps before the delay from a second edge", 2'b00, since, 0, pulse_faults);
        #(2 * CHECK_NS);
        check("1 ps after the delay from a second edge", decision(1), since, 1, pulse_faults);
        #(HALF_NS);
        clk = 1'b0;
        #(RESET_NS);
        check("1 ns after the last fall", 2'b00, since, 2, pulse_faults);
        cancel_faults = cancel_faults + (pulse_faults > 0);

        $display("decisions = %0d", decisions);
        $display("wrong = %0d", wrong);
        $display("early = %0d", early);
        $display("resets = %0d", resets);
        $display("reset_faults = %0d", reset_faults);
        $display("cancels = %0d", cancels);
        $display("cancel_faults = %0d", cancel_faults);
        $finish(0);
    end
endmodule
