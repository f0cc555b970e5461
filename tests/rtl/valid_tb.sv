// valid must read low from the moment en rises until the new decision, and
// rise only once flag, fault and trim have settled
`timescale 1ns/1ps

module valid_tb;

    logic clk = 1'b0, en = 1'b0, rst_n = 1'b0, tmode = 1'b0, dec = 1'b0, ib_ok = 1'b1;
    logic [3:0] code = 4'd0;
    logic pd, cal, thr_on, half, strobe, flag, valid, fault;
    logic [3:0] code_q;
    logic [6:0] trim, dac;
    logic logic_ok;
    int failures = 0;
    real balance = 40.3;
    real area = 0.0;
    logic hot = 1'b0;

    ctrl dut (.*);

    always #25 clk = ~clk;

    // the switched supply comes up 20 ns after en and collapses 30 ns after it
    assign #(20, 30) logic_ok = en;

    // comparator stand-in: offset near code 40 in the offset search, the area
    // term added at equal density, hot in measure
    always @(posedge strobe)
        if (thr_on)
            dec <= hot;
        else
            dec <= balance + (cal ? 0.0 : area) - (dac + (half ? 0.5 : 0.0)) > 0.0;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Held pins must not move from 1 ns before valid rises to 2 ns after it.
    // The second look catches a latch output that follows valid in the same
    // time step.
    realtime held_change = 0.0;
    realtime valid_rise;

    always @(flag or fault or trim)
        held_change = $realtime;

    always @(posedge valid) begin
        valid_rise = $realtime;
        #2 check(held_change < valid_rise - 1.0, "flag, fault and trim settled before valid rises");
    end

    initial begin
        #60 rst_n = 1'b1;

        // poll 1, cool: ends with valid high and flag low
        #100 en = 1'b1;
        @(posedge valid);
        #10 check(flag === 1'b0, "poll 1 flag low");
        check(trim == 7'd40, "poll 1 trim at the nearer code");
        check(dac == 7'd40, "poll 1 ratio code equal to the offset code with no area term");
        #200 en = 1'b0;
        #1 check(valid === 1'b0, "valid clears as en falls");

        // the die heats in power-down; flag and trim are held
        hot = 1'b1;
        #1000 check(flag === 1'b0 && trim == 7'd40, "flag and trim held through power-down");

        // poll 2: valid must stay low until the new decision
        en = 1'b1;
        #1 check(valid === 1'b0, "valid low just after en rises");
        repeat (3) @(posedge clk);
        #1 check(valid === 1'b0, "valid low three clocks after en rises");

        // a code change in measure must not reach the threshold DAC
        area = -9.4;
        @(posedge thr_on);
        code = 4'd9;
        repeat (2) @(posedge clk);
        #1 check(code_q == 4'd0, "code held from the wake in measure");
        @(posedge valid);
        #10 check(flag === 1'b1, "poll 2 flag high");
        check(code_q == 4'd0, "code held at the decision");
        check(trim == 7'd40 && dac == 7'd31, "poll 2 trim at the offset code and the DAC at the ratio code");
        code = 4'd0;
        area = 0.0;

        // a glitch on en shorter than a clock restarts the wake
        @(negedge clk);
        en = 1'b0;
        #5 en = 1'b1;
        #1 check(valid === 1'b0, "valid cleared by the glitch");
        @(posedge valid);
        #10 check(flag === 1'b1, "decision after the glitch");

        // the latches keep a high flag after the core's supply is gone
        en = 1'b0;
        #500 check(flag === 1'b1 && trim == 7'd40 && valid === 1'b0, "hot flag and trim held in power-down");

        // offset out of range ends in a fault with flag low
        balance = 200.0;
        en = 1'b1;
        @(posedge valid);
        #10 check(fault === 1'b1 && flag === 1'b0 && trim == 7'd127, "fault at trim 127, flag low");

        // with ib missing the search can end anywhere, so the detector alone must raise fault
        en = 1'b0;
        balance = 40.3;
        ib_ok = 1'b0;
        #500 en = 1'b1;
        @(posedge valid);
        #10 check(fault === 1'b1 && flag === 1'b0 && trim == 7'd40, "fault with ib missing, flag low");

        // ib back, fault clears with the next decision
        en = 1'b0;
        ib_ok = 1'b1;
        #500 en = 1'b1;
        @(posedge valid);
        #10 check(fault === 1'b0 && flag === 1'b1, "fault cleared with ib back");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #40000 $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
