// Trip temperatures of the channel model by bisection on wake-and-decide polls.
`timescale 1ns/1ps

module model_tb;

    logic clk = 1'b0, en = 1'b0, rst_n = 1'b0, tmode = 1'b0;
    logic [3:0] code = 4'd0;
    logic flag, valid, fault;
    logic [6:0] trim;
    real temperature_c = 27.0, vdd_v = 1.2, ib_fraction = 1.0, vbg_ratio = 1.0;

    duithermtrip_model dut (.*);

    always #25 clk = ~clk;

    int first_code = 0, last_code = 15, trim_hold = -1, noise = 0, seed = 0, sweep = 0;
    real resolution = 0.05, low_c = -40.0, high_c = 170.0;
    real sweep_from = -20.0, sweep_to = 110.0, sweep_step = 1.0;
    int polls = 0;

    // trim pins (the offset code) and the DAC code that measure used (the ratio code)
    task automatic poll(input int poll_code, input real temperature, output logic hot,
                        output logic poll_fault, output int poll_trim, output int poll_ratio);
        code = 4'(poll_code);
        temperature_c = temperature;
        @(negedge clk) en = 1'b1;
        @(posedge valid);
        #5;
        hot = flag;
        poll_fault = fault;
        poll_trim = trim;
        poll_ratio = dut.dac;
        en = 1'b0;
        #300;
        polls++;
    endtask

    task automatic bisect(input int poll_code);
        real cool, hot_c, middle;
        logic hot, poll_fault;
        int poll_trim, poll_ratio, trim_at_trip, ratio_at_trip;
        cool = low_c;
        hot_c = high_c;
        poll(poll_code, cool, hot, poll_fault, poll_trim, poll_ratio);
        if (poll_fault || hot) begin
            $fatal(1, "code %0d flags or faults at %.2f C (flag %b, fault %b, trim %0d, ratio %0d)",
                   poll_code, cool, hot, poll_fault, poll_trim, poll_ratio);
        end
        poll(poll_code, hot_c, hot, poll_fault, poll_trim, poll_ratio);
        if (poll_fault || !hot) begin
            $fatal(1, "code %0d does not flag at %.2f C (flag %b, fault %b, trim %0d, ratio %0d)",
                   poll_code, hot_c, hot, poll_fault, poll_trim, poll_ratio);
        end
        trim_at_trip = poll_trim;
        ratio_at_trip = poll_ratio;
        while (hot_c - cool > resolution) begin
            middle = 0.5 * (cool + hot_c);
            poll(poll_code, middle, hot, poll_fault, poll_trim, poll_ratio);
            if (poll_fault) begin
                $fatal(1, "code %0d faults at %.3f C (trim %0d, ratio %0d)", poll_code, middle, poll_trim,
                       poll_ratio);
            end
            trim_at_trip = poll_trim;
            ratio_at_trip = poll_ratio;
            if (hot)
                hot_c = middle;
            else
                cool = middle;
        end
        $display("trip_code%0d_c = %.4f", poll_code, 0.5 * (cool + hot_c));
        $display("trim_code%0d = %0d", poll_code, trim_at_trip);
        $display("ratio_code%0d = %0d", poll_code, ratio_at_trip);
        $display("closed_code%0d_c = %.4f", poll_code,
                 dut.analog.trip_c(poll_code, trim_hold >= 0 ? trim_hold : ratio_at_trip));
    endtask

    task automatic scan(input int poll_code);
        logic hot, poll_fault;
        int poll_trim, poll_ratio;
        for (real t = sweep_from; t <= sweep_to + 1e-6; t += sweep_step) begin
            poll(poll_code, t, hot, poll_fault, poll_trim, poll_ratio);
            $display("sweep code %0d at %.2f C: flag %b fault %b trim %0d", poll_code, t, hot, poll_fault, poll_trim);
        end
    endtask

    initial begin
        void'($value$plusargs("first=%d", first_code));
        void'($value$plusargs("last=%d", last_code));
        void'($value$plusargs("trim_hold=%d", trim_hold));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("vdd=%f", vdd_v));
        void'($value$plusargs("vbg=%f", vbg_ratio));
        void'($value$plusargs("ib=%f", ib_fraction));
        void'($value$plusargs("resolution=%f", resolution));
        void'($value$plusargs("low=%f", low_c));
        void'($value$plusargs("high=%f", high_c));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sweep=%d", sweep));
        void'($value$plusargs("from=%f", sweep_from));
        void'($value$plusargs("to=%f", sweep_to));
        void'($value$plusargs("step=%f", sweep_step));
        dut.analog.trim_hold = trim_hold;
        dut.analog.noise_scale = noise ? 1.0 : 0.0;

        #60 rst_n = 1'b1;
        if (seed != 0)
            dut.analog.draw_mismatch(seed);
        #100;
        for (int c = first_code; c <= last_code; c++)
            if (sweep)
                scan(c);
            else
                bisect(c);
        $display("polls = %0d", polls);
        $finish(0);
    end

endmodule
