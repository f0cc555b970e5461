// Reset test: no output of the model or of ctrl may read X or Z once rst_n has been asserted
`timescale 1ns/1ps

module reset_tb;

    localparam int PINS  = 10;
    localparam int CTRLS = 26;
    localparam int BITS  = 2 * (PINS + CTRLS);

    // One instance powers up with every input held, the other awake with the
    // clock running. Every input starts unknown and takes its value at 5 ns,
    // and rst_n falls at 10 ns, because an input held from time zero gives the
    // flops no edge to reset on in simulation.
    logic clk, rst_n, held_clk, held_en, held_tmode, en, tmode;
    logic [3:0] held_code, code;
    real temperature_c = 27.0, vdd_v = 1.2, ib_fraction = 1.0, vbg_ratio = 1.0;

    logic held_flag, held_valid, held_fault, flag, valid, fault;
    logic [6:0] held_trim, trim;

    duithermtrip_model held (
        .clk(held_clk), .en(held_en), .rst_n, .code(held_code), .tmode(held_tmode),
        .temperature_c, .vdd_v, .ib_fraction, .vbg_ratio,
        .flag(held_flag), .valid(held_valid), .fault(held_fault), .trim(held_trim)
    );

    duithermtrip_model running (
        .clk, .en, .rst_n, .code, .tmode, .temperature_c, .vdd_v, .ib_fraction, .vbg_ratio,
        .flag, .valid, .fault, .trim
    );

    initial begin
        #5;
        {held_clk, held_en, held_tmode, held_code} = '0;
        {clk, en, tmode, code} = {1'b0, 1'b1, 1'b0, 4'd9};
        forever #25 clk = ~clk;
    end

    // watched bits, pins then ctrl's ports, bit 0 last
    wire [BITS-1:0] watched = {
        held_flag, held_valid, held_fault, held_trim,
        held.control.pd, held.control.cal, held.control.thr_on, held.control.code_q,
        held.control.dac, held.control.half, held.control.strobe, held.control.flag,
        held.control.valid, held.control.fault, held.control.trim,
        flag, valid, fault, trim,
        running.control.pd, running.control.cal, running.control.thr_on, running.control.code_q,
        running.control.dac, running.control.half, running.control.strobe, running.control.flag,
        running.control.valid, running.control.fault, running.control.trim
    };

    string names[BITS];

    task automatic name_vector(inout int bit_index, input string prefix, input int width);
        if (width == 1)
            names[bit_index--] = prefix;
        else
            for (int position = width - 1; position >= 0; position--)
                names[bit_index--] = $sformatf("%s[%0d]", prefix, position);
    endtask

    task automatic name_all(input int top, input string instance_name);
        int bit_index;
        string prefix;

        bit_index = top;
        name_vector(bit_index, {instance_name, ".flag"}, 1);
        name_vector(bit_index, {instance_name, ".valid"}, 1);
        name_vector(bit_index, {instance_name, ".fault"}, 1);
        name_vector(bit_index, {instance_name, ".trim"}, 7);
        prefix = {instance_name, ".control."};
        name_vector(bit_index, {prefix, "pd"}, 1);
        name_vector(bit_index, {prefix, "cal"}, 1);
        name_vector(bit_index, {prefix, "thr_on"}, 1);
        name_vector(bit_index, {prefix, "code_q"}, 4);
        name_vector(bit_index, {prefix, "dac"}, 7);
        name_vector(bit_index, {prefix, "half"}, 1);
        name_vector(bit_index, {prefix, "strobe"}, 1);
        name_vector(bit_index, {prefix, "flag"}, 1);
        name_vector(bit_index, {prefix, "valid"}, 1);
        name_vector(bit_index, {prefix, "fault"}, 1);
        name_vector(bit_index, {prefix, "trim"}, 7);
    endtask

    // unknown bits, each counted once
    bit checking = 1'b0;
    bit [BITS-1:0] found = '0;
    string phase = "power-up";

    task automatic scan;
        for (int index = 0; index < BITS; index++)
            if (!found[index] && (watched[index] === 1'bx || watched[index] === 1'bz)) begin
                found[index] = 1'b1;
                $display("UNKNOWN %s reads %b at %0t, %s", names[index], watched[index], $realtime, phase);
            end
    endtask

    // every change, and every clock edge in case a bit sits unknown without moving
    always @(watched)
        if (checking)
            #0 scan();

    always @(clk)
        if (checking)
            #1 scan();

    // The running instance must decide within 80 clocks, or the scan has
    // checked nothing.
    task automatic expect_valid(input string after);
        int seen = 0;
        repeat (80) begin
            @(posedge clk);
            if (valid === 1'b1)
                seen++;
        end
        if (seen == 0)
            $fatal(1, "running.valid never rose after %s", after);
    endtask

    int unknowns;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        name_all(BITS - 1, "held");
        name_all(PINS + CTRLS - 1, "running");

        // power-up, rst_n asserted with every input held
        #10 rst_n = 1'b0;
        #100 checking = 1'b1;
        phase = "rst_n asserted at power-up";
        scan();
        #90 rst_n = 1'b1;
        phase = "after rst_n at power-up";

        // the running instance wakes, decides and sleeps again
        expect_valid("power-up");
        @(negedge clk) en = 1'b0;
        repeat (10) @(posedge clk);

        // rst_n asserted mid-poll, in the offset search
        phase = "rst_n asserted mid-poll";
        #7 en = 1'b1;
        repeat (20) @(posedge clk);
        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        phase = "after rst_n mid-poll";
        expect_valid("the reset mid-poll");
        scan();

        unknowns = 0;
        for (int index = 0; index < BITS; index++)
            unknowns += found[index];
        $display("reset_bits = %0d", BITS);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
