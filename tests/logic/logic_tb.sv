// Self-checking testbench of the channel control around the channel model
`timescale 1ns/1ps

module logic_tb;

    localparam int SEED         = 20261226;
    localparam int POLLS        = 400;
    localparam int QUIET_POLLS  = 40;
    localparam int AREA_POLLS   = 40;

    // phases in clocks: synchronise and leave idle, wake, offset search, ratio
    // search with its first clock, measure, decide, valid
    localparam int START_CLOCKS  = 2 + 1;
    localparam int WAKE_CLOCKS   = 8;
    localparam int OFFSET_CLOCKS = 1 + 6 * 3;
    localparam int RATIO_CLOCKS  = 1 + 4 + 3 * 3 + 2 * 4;
    localparam int OFFSET_END    = START_CLOCKS + WAKE_CLOCKS + OFFSET_CLOCKS;
    localparam int RATIO_END     = OFFSET_END + RATIO_CLOCKS;
    localparam int VALID_CLOCKS  = RATIO_END + 4 + 1 + 1;
    localparam int TMODE_CLOCKS  = OFFSET_END + 4 + 1 + 1;

    localparam real VALID_MAX_NS = 3000.0;
    localparam real BAND_SIGMAS  = 4.0;
    localparam real AREA_MAX_MV  = 5.5;

    logic clk = 1'b0, en = 1'b0, tmode = 1'b0;
    logic rst_n;
    logic [3:0] code = 4'd0;
    logic flag, valid, fault;
    logic [6:0] trim;
    real temperature_c = 27.0, vdd_v = 1.2, ib_fraction = 1.0, vbg_ratio = 1.0;

    duithermtrip_model dut (.*);

    // Offsets and area terms that drive a search to a trim end: the offset
    // search at 0 and 127, the ratio search past 0 and 127 from a mid-range
    // offset code, and a ratio search that leaves an offset code of 127.
    localparam int ENDS = 5;
    real end_offset_mv [ENDS] = '{-16.0, 16.0, -10.0, 10.0, 16.0};
    real end_area_mv   [ENDS] = '{0.0, 0.0, -6.0, 6.0, -8.0};
    int  end_trim_code [ENDS] = '{0, 127, -1, -1, 127};
    int  end_ratio_code [ENDS] = '{0, 127, 0, 127, -1};

    logic [ENDS-1:0] end_flag, end_valid, end_fault;
    logic [6:0] end_trim [ENDS];
    logic [6:0] end_ratio [ENDS];
    int end_lowest [ENDS];
    int end_highest [ENDS];

    for (genvar index = 0; index < ENDS; index++) begin : ends
        duithermtrip_model channel (
            .clk, .en, .rst_n, .code, .tmode, .temperature_c, .vdd_v, .ib_fraction, .vbg_ratio,
            .flag(end_flag[index]), .valid(end_valid[index]), .fault(end_fault[index]), .trim(end_trim[index])
        );

        initial begin
            #1;
            channel.analog.offset_mv = end_offset_mv[index];
            channel.analog.area_mv   = end_area_mv[index];
        end

        // trial codes of the ratio search, which must never wrap
        assign end_ratio[index] = channel.dac;

        always @(posedge en) begin
            end_lowest[index]  = 127;
            end_highest[index] = 0;
        end

        always @(channel.dac)
            if (channel.control.cal === 1'b0 && channel.control.thr_on === 1'b0 && channel.control.half === 1'b1) begin
                if (channel.dac < end_lowest[index])
                    end_lowest[index] = channel.dac;
                if (channel.dac > end_highest[index])
                    end_highest[index] = channel.dac;
            end
    end

    always #25 clk = ~clk;

    int seed = SEED;
    int failures = 0;
    string test_case = "power-up";

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0t: %s", test_case, $realtime, what);
    endtask

    // clock count
    // Rising clock edges since the enable synchroniser was last released, which
    // needs en, rst_n and the switched supply (20 ns after en, 30 ns hold-up).
    logic supply_up;
    assign #(20, 30) supply_up = en;

    int clocks = 0;
    int valid_rises = 0;
    realtime en_rise = 0.0;

    always @(negedge en or negedge rst_n or negedge supply_up) begin
        clocks      = 0;
        valid_rises = 0;
    end

    always @(posedge clk)
        if (en && rst_n && supply_up)
            clocks++;

    always @(posedge en)
        en_rise = $realtime;

    // held pins
    // They may move only when rst_n clears them or from the decision on, and in
    // tmode while valid is high, as every clock then decides.
    logic moves_with_valid = 1'b0;
    realtime held_change = 0.0;

    always @(flag or fault or trim) begin
        held_change = $realtime;
        if (rst_n === 1'b1 && !(en && clocks >= (tmode ? TMODE_CLOCKS : VALID_CLOCKS) - 1))
            fail($sformatf("held pins moved at clock %0d with en %b", clocks, en));
        if (rst_n === 1'b1 && valid === 1'b1 && !moves_with_valid)
            fail("held pins moved while valid was high");
    end

    // valid
    // A wrong clock count is reported once for each count at the end, not at
    // every wake.
    realtime valid_rise;
    int valid_clocks[0:100];
    int tmode_clocks[0:100];

    always @(posedge valid) begin
        valid_rise = $realtime;
        valid_rises++;
        if (!en)
            fail("valid rose with en low");
        if (valid_rises > 1)
            fail("valid rose twice in one wake");
        if (tmode)
            tmode_clocks[clocks < 100 ? clocks : 100]++;
        else
            valid_clocks[clocks < 100 ? clocks : 100]++;
        if (valid_rise - en_rise > VALID_MAX_NS)
            fail($sformatf("valid %0.1f ns after en", valid_rise - en_rise));
        #2;
        if (!(held_change < valid_rise - 1.0))
            fail("flag, fault or trim moved within 1 ns of valid rising");
    end

    always @(negedge en) begin
        #1;
        if (valid !== 1'b0)
            fail("valid still high 1 ns after en fell");
    end

    always @(posedge en) begin
        #1;
        if (valid !== 1'b0)
            fail("valid high 1 ns after en rose");
    end

    // strobes, counted for tmode
    int strobes = 0;

    always @(posedge dut.control.strobe)
        strobes++;

    // draws and checks
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 100000) / 100000.0;
    endfunction

    // input slope near the trips, mV/K
    function automatic real slope_mv();
        return dut.analog.dvbe_mv(80.0) - dut.analog.threshold_mv(0, 80.0)
               - dut.analog.dvbe_mv(79.0) + dut.analog.threshold_mv(0, 79.0);
    endfunction

    function automatic real band_c(input real noise_mv);
        return BAND_SIGMAS * noise_mv / slope_mv() + 0.05;
    endfunction

    function automatic real half_lsb_c();
        return 0.5 * dut.analog.lsb_mv / slope_mv() + 0.05;
    endfunction

    // trip after ideal calibrations, where dVBE less its value at equal
    // density meets the threshold, so that the offset and area term are gone
    function automatic real ideal_trip_c(input int wake_code);
        real cool, hot, middle;

        cool = -100.0;
        hot  = 250.0;
        repeat (60) begin
            middle = 0.5 * (cool + hot);
            if (dut.analog.dvbe_mv(middle) - dut.analog.equal_dvbe_mv(middle)
                > dut.analog.threshold_mv(wake_code, middle))
                hot = middle;
            else
                cool = middle;
        end
        return 0.5 * (cool + hot);
    endfunction

    // Without noise each search must end on the code nearest its null: the
    // offset search on the offset alone, the ratio search on the offset and the
    // dVBE at equal density. That needs the rounding decision.
    task automatic check_nearest;
        real error;

        error = abs_c(dut.analog.offset_mv - dut.analog.trim_mv(trim));
        if ((trim > 0 && abs_c(dut.analog.offset_mv - dut.analog.trim_mv(trim - 1)) < error - 1e-6)
            || (trim < 127 && abs_c(dut.analog.offset_mv - dut.analog.trim_mv(trim + 1)) < error - 1e-6))
            fail($sformatf("trim %0d is not the code nearest the offset, %0.3f mV from it", trim, error));

        error = abs_c(dut.analog.ratio_mv(dut.control.dac, temperature_c));
        if ((dut.control.dac > 0 && abs_c(dut.analog.ratio_mv(dut.control.dac - 1, temperature_c)) < error - 1e-6)
            || (dut.control.dac < 127 && abs_c(dut.analog.ratio_mv(dut.control.dac + 1, temperature_c)) < error - 1e-6))
            fail($sformatf("ratio code %0d is not the code nearest the null at equal density, %0.3f mV from it",
                           dut.control.dac, error));
    endtask

    function automatic real abs_c(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // en at a random phase, kept 2 ns clear of the clock edges and of the
    // switched supply's edge, so that the clock count has no race
    task automatic raise_en;
        int phase;

        @(posedge clk);
        do
            phase = $dist_uniform(seed, 2, 48);
        while (phase >= 28 && phase <= 32);
        #(phase) en = 1'b1;
    endtask

    task automatic wait_valid(output logic seen);
        seen = 1'b0;
        repeat (VALID_CLOCKS + 10) begin
            @(posedge clk);
            if (valid === 1'b1) begin
                seen = 1'b1;
                break;
            end
        end
        if (!seen)
            fail("no valid");
        #10;
    endtask

    task automatic power_down(input int clock_count, input real next_temperature_c);
        @(negedge clk);
        en = 1'b0;
        repeat (clock_count / 2) @(posedge clk);
        temperature_c = next_temperature_c;
        repeat (clock_count - clock_count / 2) @(posedge clk);
    endtask

    // flag against the trip at the ratio code that measure used, still on the DAC
    task automatic check_decision(input int wake_code, input real band, input string what);
        real trip;

        if (fault !== 1'b0) begin
            fail($sformatf("%s: fault %b at trim %0d, ratio code %0d", what, fault, trim, dut.control.dac));
            return;
        end
        if (flag !== 1'b0 && flag !== 1'b1) begin
            fail($sformatf("%s: flag %b", what, flag));
            return;
        end
        trip = dut.analog.trip_c(wake_code, dut.control.dac);
        if ((temperature_c > trip + band && flag !== 1'b1) || (temperature_c < trip - band && flag !== 1'b0))
            fail($sformatf("%s: flag %b at %0.2f C, code %0d, trim %0d, ratio code %0d, trip %0.2f C", what, flag,
                           temperature_c, wake_code, trim, dut.control.dac, trip));
    endtask

    // flag against the trip with offset and area term nulled
    task automatic check_ideal(input int wake_code, input real band, input string what);
        real ideal;

        ideal = ideal_trip_c(wake_code);
        if (fault !== 1'b0 || (temperature_c > ideal + band && flag !== 1'b1)
            || (temperature_c < ideal - band && flag !== 1'b0))
            fail($sformatf("%s: flag %b, fault %b at %0.2f C, code %0d, area term %0.2f mV, ideal trip %0.2f C",
                           what, flag, fault, temperature_c, wake_code, dut.analog.area_mv, ideal));
    endtask

    task automatic check_fault(input string what);
        if (fault !== 1'b1 || flag !== 1'b0)
            fail($sformatf("%s: fault %b, flag %b, trim %0d", what, fault, flag, trim));
    endtask

    // one poll at a code and temperature; the code pin may move after the wake
    task automatic poll(input int wake_code, input real poll_temperature_c, input real band, input string what);
        logic seen;

        code = wake_code;
        temperature_c = poll_temperature_c;
        raise_en();
        if ($dist_uniform(seed, 0, 1) == 1) begin
            repeat ($dist_uniform(seed, 4, 46)) @(posedge clk);
            code = $dist_uniform(seed, 0, 15);
        end
        wait_valid(seen);
        if (seen)
            check_decision(wake_code, band, what);
    endtask

    int wake_code;
    int quiet_trim;
    int drop_clock;
    real noise_mv;
    real band;
    real poll_temperature_c;
    logic seen;
    logic [8:0] held;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        noise_mv = dut.analog.NOISE_MV_RMS;
        band = band_c(noise_mv);

        // rst_n falls after time zero, so that every flop sees the edge
        #10 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #100;

        // random polls
        test_case = "random polls";
        for (int index = 0; index < POLLS; index++) begin
            wake_code = $dist_uniform(seed, 0, 15);
            if (index % 2 == 0)
                poll_temperature_c = uniform(-20.0, 125.0);
            else
                poll_temperature_c = 50.0 + 4.0 * wake_code + uniform(-4.0, 4.0);
            vdd_v = uniform(1.08, 1.32);
            dut.analog.area_mv = uniform(-AREA_MAX_MV, AREA_MAX_MV);
            poll(wake_code, poll_temperature_c, band, $sformatf("poll %0d", index));
            repeat ($dist_uniform(seed, 0, 4)) @(posedge clk);
            power_down($dist_uniform(seed, 2, 20), uniform(-20.0, 125.0));
        end
        vdd_v = 1.2;
        dut.analog.area_mv = 0.0;

        // quiet comparator
        test_case = "polls without noise";
        dut.analog.noise_scale = 0.0;
        quiet_trim = -1;
        for (int index = 0; index < QUIET_POLLS; index++) begin
            wake_code = $dist_uniform(seed, 0, 15);
            poll(wake_code, 50.0 + 4.0 * wake_code + uniform(-1.0, 1.0), 0.05, $sformatf("poll %0d", index));
            check_nearest();
            if (quiet_trim < 0)
                quiet_trim = trim;
            else if (trim != quiet_trim)
                fail($sformatf("trim %0d, not %0d as in the first poll without noise", trim, quiet_trim));
            power_down($dist_uniform(seed, 2, 20), 27.0);
        end

        // area term
        // Without noise and with an area term of up to 5.5 mV (about 29 C), the
        // flag must follow the trip with the offset and the area term nulled,
        // within half an LSB, and the trim pins keep the offset code.
        test_case = "area term without noise";
        for (int index = 0; index < AREA_POLLS; index++) begin
            wake_code = $dist_uniform(seed, 0, 15);
            dut.analog.area_mv = (index % 2 ? -1.0 : 1.0) * uniform(1.0, AREA_MAX_MV);
            poll_temperature_c = ideal_trip_c(wake_code) + uniform(-1.0, 1.0);
            poll(wake_code, poll_temperature_c, 0.05, $sformatf("poll %0d", index));
            check_nearest();
            check_ideal(wake_code, half_lsb_c(), $sformatf("poll %0d", index));
            if (trim != quiet_trim)
                fail($sformatf("trim %0d with an area term of %0.2f mV, not the offset code %0d", trim,
                               dut.analog.area_mv, quiet_trim));
            power_down($dist_uniform(seed, 2, 20), 27.0);
        end
        dut.analog.area_mv = 0.0;
        dut.analog.noise_scale = 1.0;

        // power-down hold
        // A long power-down with the die swept from cold to hot and back; the
        // monitors report any move of the held pins or of valid.
        test_case = "power-down hold";
        poll(0, 100.0, band, "hot poll");
        held = {flag, fault, trim};
        power_down(4, 100.0);
        for (int step = 0; step <= 40; step++) begin
            temperature_c = -20.0 + 145.0 * (step < 20 ? step : 40 - step) / 20.0;
            repeat (5) @(posedge clk);
        end
        if ({flag, fault, trim} !== held || valid !== 1'b0)
            fail($sformatf("pins %b, valid %b after the power-down sweep, held %b", {flag, fault, trim}, valid, held));
        poll(15, -20.0, band, "cold poll");
        held = {flag, fault, trim};
        power_down(100, 125.0);
        if ({flag, fault, trim} !== held || valid !== 1'b0)
            fail($sformatf("pins %b, valid %b after 100 clocks of power-down, held %b", {flag, fault, trim}, valid, held));

        // short en glitches
        test_case = "en glitch below a clock";
        for (int index = 0; index < 8; index++) begin
            wake_code = $dist_uniform(seed, 0, 15);
            code = wake_code;
            temperature_c = (index % 2) ? 125.0 : 20.0;
            raise_en();
            repeat ($dist_uniform(seed, 1, VALID_CLOCKS - 2)) @(posedge clk);
            #($dist_uniform(seed, 3, 20));
            en = 1'b0;
            #($dist_uniform(seed, 2, 20));
            en = 1'b1;
            wait_valid(seen);
            if (seen)
                check_decision(wake_code, band, $sformatf("glitch %0d", index));
            power_down(4, 27.0);
        end

        test_case = "en low for a few clocks";
        for (int index = 0; index < 8; index++) begin
            wake_code = $dist_uniform(seed, 0, 15);
            code = wake_code;
            temperature_c = (index % 2) ? 20.0 : 125.0;
            raise_en();
            repeat ($dist_uniform(seed, 1, VALID_CLOCKS - 2)) @(posedge clk);
            power_down($dist_uniform(seed, 1, 4), temperature_c);
            raise_en();
            wait_valid(seen);
            if (seen)
                check_decision(wake_code, band, $sformatf("drop %0d", index));
            power_down(4, 27.0);
        end

        // en pulses in power-down must not disturb the held pins
        test_case = "en pulses in power-down";
        poll(0, 100.0, band, "hot poll");
        power_down(4, 100.0);
        held = {flag, fault, trim};
        for (int index = 0; index < 8; index++) begin
            @(posedge clk);
            #($dist_uniform(seed, 2, 40));
            en = 1'b1;
            if (index % 2)
                #($dist_uniform(seed, 2, 19));
            else
                repeat ($dist_uniform(seed, 2, 5)) @(posedge clk);
            en = 1'b0;
            repeat (4) @(posedge clk);
        end
        if ({flag, fault, trim} !== held || valid !== 1'b0)
            fail($sformatf("pins %b, valid %b after the pulses, held %b", {flag, fault, trim}, valid, held));

        // en dropped in mid-search
        // en falls at a random clock of the offset search, clear of its first
        // and last edge, in the first eight wakes, and of the ratio search in
        // the next eight.
        for (int index = 0; index < 16; index++) begin
            test_case = index < 8 ? "en dropped in the offset search" : "en dropped in the ratio search";
            poll(0, (index % 2) ? 20.0 : 125.0, band, "poll before");
            power_down(4, temperature_c);
            held = {flag, fault, trim};
            wake_code = $dist_uniform(seed, 0, 15);
            code = wake_code;
            temperature_c = (index % 2) ? 125.0 : 20.0;
            dut.analog.area_mv = uniform(-AREA_MAX_MV, AREA_MAX_MV);
            raise_en();
            if (index < 8)
                drop_clock = $dist_uniform(seed, START_CLOCKS + WAKE_CLOCKS + 1, OFFSET_END - 1);
            else
                drop_clock = $dist_uniform(seed, OFFSET_END + 1, RATIO_END - 1);
            while (clocks < drop_clock)
                @(posedge clk);
            if (dut.control.pd !== 1'b0 || dut.control.thr_on !== 1'b0 || dut.control.half !== 1'b1
                || dut.control.cal !== (index < 8))
                fail($sformatf("not in the search at clock %0d when en falls", clocks));
            power_down($dist_uniform(seed, 1, 10), temperature_c);
            if ({flag, fault, trim} !== held)
                fail($sformatf("pins %b after the dropped wake, held %b", {flag, fault, trim}, held));
            raise_en();
            wait_valid(seen);
            if (seen)
                check_decision(wake_code, band, $sformatf("wake %0d after the drop", index));
            power_down(4, 27.0);
        end
        dut.analog.area_mv = 0.0;

        // rst_n while enabled
        test_case = "rst_n while enabled";
        for (int index = 0; index < 8; index++) begin
            wake_code = $dist_uniform(seed, 0, 15);
            code = wake_code;
            temperature_c = (index % 2) ? 125.0 : 20.0;
            raise_en();
            repeat ((index < 6) ? $dist_uniform(seed, 1, VALID_CLOCKS - 2) : VALID_CLOCKS + 5) @(posedge clk);
            #($dist_uniform(seed, 3, 45));
            rst_n = 1'b0;
            #1;
            if ({flag, fault, trim, valid} !== 10'b0)
                fail($sformatf("flag %b, fault %b, trim %b, valid %b with rst_n asserted", flag, fault, trim, valid));
            repeat ($dist_uniform(seed, 1, 3)) @(posedge clk);
            #($dist_uniform(seed, 3, 20));
            rst_n = 1'b1;
            en_rise = $realtime;
            wait_valid(seen);
            if (seen)
                check_decision(wake_code, band, $sformatf("wake %0d after the reset", index));
            power_down(4, 27.0);
        end

        // tmode
        // After the offset search the channel decides on every clock with the
        // pair on the diodes at equal density, the threshold off and the offset
        // code on the DAC, so an area term of +4 mV reads hot and -4 mV cold.
        test_case = "tmode";
        for (int index = 0; index < 4; index++) begin
            wake_code = $dist_uniform(seed, 0, 15);
            code = wake_code;
            tmode = 1'b1;
            moves_with_valid = 1'b1;
            temperature_c = (index % 2) ? 125.0 : -20.0;
            dut.analog.area_mv = (index < 2) ? 4.0 : -4.0;
            raise_en();
            wait_valid(seen);
            if (!seen)
                continue;
            strobes = 0;
            repeat (20) begin
                @(posedge clk);
                #1;
                if (dut.control.thr_on !== 1'b0 || dut.control.cal !== 1'b0 || dut.control.half !== 1'b0
                    || dut.control.dac !== trim)
                    fail($sformatf("thr_on %b, cal %b, half %b, DAC %0d with trim %0d in tmode", dut.control.thr_on,
                                   dut.control.cal, dut.control.half, dut.control.dac, trim));
                if (flag !== (index < 2) || fault !== 1'b0 || valid !== 1'b1)
                    fail($sformatf("flag %b, fault %b, valid %b with an area term of %0.1f mV", flag, fault, valid,
                                   dut.analog.area_mv));
            end
            if (strobes != 20)
                fail($sformatf("%0d decisions in 20 clocks", strobes));
            power_down(4, 27.0);
            tmode = 1'b0;
            moves_with_valid = 1'b0;
            poll(wake_code, 20.0, band, "poll after tmode");
            power_down(4, 27.0);
        end
        dut.analog.area_mv = 0.0;

        // ib open and partly open
        test_case = "ib open";
        for (int index = 0; index < 4; index++) begin
            ib_fraction = (index < 2) ? 0.0 : 0.4;
            code = 0;
            temperature_c = (index % 2) ? 125.0 : -20.0;
            raise_en();
            wait_valid(seen);
            if (seen)
                check_fault($sformatf("ib at %0.1f of nominal, %0.1f C", ib_fraction, temperature_c));
            power_down(4, temperature_c);
        end
        ib_fraction = 1.0;
        poll(0, 125.0, band, "ib back");
        power_down(4, 27.0);

        // trim ends
        // Each end instance must end with fault set and flag low, hot or cold,
        // at the trim and ratio codes listed (-1 for a code inside the range).
        // A ratio search that ends low must never try a code above the offset
        // code, and one that ends high never one below, which a wrapping code
        // would.
        test_case = "trim ends";
        for (int index = 0; index < 2; index++) begin
            code = 0;
            temperature_c = index ? 125.0 : -20.0;
            raise_en();
            wait_valid(seen);
            for (int item = 0; item < ENDS; item++) begin
                if (end_valid[item] !== 1'b1 || end_fault[item] !== 1'b1 || end_flag[item] !== 1'b0
                    || (end_trim_code[item] >= 0 && end_trim[item] != end_trim_code[item])
                    || (end_trim_code[item] < 0 && (end_trim[item] == 7'd0 || end_trim[item] == 7'd127))
                    || (end_ratio_code[item] >= 0 && end_ratio[item] != end_ratio_code[item])
                    || (end_ratio_code[item] < 0 && (end_ratio[item] == 7'd0 || end_ratio[item] == 7'd127)))
                    fail($sformatf("offset %0.1f mV, area term %0.1f mV: valid %b, fault %b, flag %b, trim %0d, ratio code %0d",
                                   end_offset_mv[item], end_area_mv[item], end_valid[item], end_fault[item],
                                   end_flag[item], end_trim[item], end_ratio[item]));
                if ((end_ratio_code[item] == 0 && end_highest[item] > end_trim[item])
                    || (end_ratio_code[item] == 127 && end_lowest[item] < end_trim[item]))
                    fail($sformatf("offset %0.1f mV, area term %0.1f mV: ratio search tried %0d to %0d from trim %0d",
                                   end_offset_mv[item], end_area_mv[item], end_lowest[item], end_highest[item],
                                   end_trim[item]));
            end
            power_down(4, 27.0);
        end

        for (int count = 0; count <= 100; count++) begin
            if (count != VALID_CLOCKS && valid_clocks[count] > 0) begin
                test_case = "valid timing";
                fail($sformatf("valid rose at clock %0d, not %0d, in %0d wakes", count, VALID_CLOCKS,
                               valid_clocks[count]));
            end
            if (count != TMODE_CLOCKS && tmode_clocks[count] > 0) begin
                test_case = "valid timing";
                fail($sformatf("valid rose at clock %0d, not %0d, in %0d wakes in tmode", count, TMODE_CLOCKS,
                               tmode_clocks[count]));
            end
        end

        $display("polls = %0d", POLLS + QUIET_POLLS + AREA_POLLS);
        $display("band_c = %0.2f", band);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
