`timescale 1ns / 1ps

module tb_ctrl;

    parameter int RESET_SLOTS = 8;

    localparam int PERIOD = 1000;
    localparam int MAX_SLOTS = 40000;

    // shapes of the phase detector output for the race in the second half of a slot
    localparam int PD_LOW = 0;
    localparam int PD_HELD = 1;   // high from 600 ns to the next falling edge
    localparam int PD_EARLY = 2;  // high from 600 ns to 900 ns, gone before the rising edge
    localparam int PD_LATE = 3;   // high from 20 ns after the next rising edge to the next falling edge
    localparam int RUN_LIMIT = 32;

    // range plan: set the pin, or pulse it to the other level for 100 ns within the slot
    localparam int RANGE_PULSE = 2;

    logic        clk, rst_n, pd;
    logic [13:0] frame_len;
    logic        range;
    wire         dac_en, int_rst, range_hi, count_valid, over_range;
    wire  [13:0] count;

    cuspa_ctrl #(.RESET_SLOTS(RESET_SLOTS)) dut (.*);

    // stimulus and observations per slot, indexed by the rising edge that starts the slot
    int pd_shape[MAX_SLOTS];
    int length_plan[MAX_SLOTS];
    int range_plan[MAX_SLOTS];
    int range_time[MAX_SLOTS];
    bit seen_dac_en[MAX_SLOTS];
    bit seen_int_rst[MAX_SLOTS];
    bit seen_range_hi[MAX_SLOTS];
    bit seen_valid[MAX_SLOTS];
    bit seen_over[MAX_SLOTS];
    int seen_count[MAX_SLOTS];

    int failures = 0;
    int reset_unknowns = 0;
    bit watch_unknowns = 0;
    bit start_range = 0;
    int slot_now = 0;
    string test;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0d ns: %s", $time, message);
        end
    endtask

    // unknowns on any output, once rst_n has been low for one clock
    // the xor reduction stands in for $isunknown, which icarus 13 gets wrong on a concatenation of nets
    function automatic bit outputs_unknown();
        return (^{dac_en, int_rst, range_hi, count, count_valid, over_range}) === 1'bx;
    endfunction

    always #10
        if (watch_unknowns && outputs_unknown())
            reset_unknowns++;

    always @(clk or rst_n)
        #1 if (watch_unknowns && outputs_unknown())
            reset_unknowns++;

    always @(posedge clk)
        if (!rst_n)
            watch_unknowns <= 1;

    // outputs move only on a rising edge of clk or on reset
    always @(dac_en or int_rst or range_hi or count or count_valid or over_range)
        if (watch_unknowns && rst_n)
            check($time % PERIOD == 0, "an output moved away from a rising edge");

    // range changes at its planned time into the slot, which must leave the change before the next edge
    always @(posedge clk)
        if (slot_now > 0 && range_plan[slot_now] >= 0) begin : drive_range
            int plan;
            plan = range_plan[slot_now];
            #(range_time[slot_now]);
            if (plan == RANGE_PULSE) begin
                range = !range;
                #100 range = !range;
            end else begin
                range = plan[0];
            end
        end

    // slot loop
    // rst_n is released 200 ns before edge 1, and frame_len changes 300 ns into the slot of its plan
    task automatic run(input int slots);
        for (int n = 1; n <= slots; n++) begin
            slot_now = n;
            clk = 1;
            #20;
            seen_dac_en[n] = dac_en;
            seen_int_rst[n] = int_rst;
            seen_range_hi[n] = range_hi;
            seen_valid[n] = count_valid;
            seen_over[n] = over_range;
            seen_count[n] = count;
            if (pd_shape[n - 1] == PD_LATE)
                pd = 1;
            #280 if (length_plan[n] >= 0) frame_len = length_plan[n];
            #200 clk = 0;
            pd = 0;
            #100 pd = pd_shape[n] == PD_HELD || pd_shape[n] == PD_EARLY;
            #300 if (pd_shape[n] == PD_EARLY) pd = 0;
            #100;
        end
        slot_now = 0;
    endtask

    task automatic start(input int first_length);
        clk = 0;
        rst_n = 0;
        pd = 0;
        frame_len = 14'(first_length);
        range = start_range;
        #PERIOD clk = 1;
        #(PERIOD / 2) clk = 0;
        #(PERIOD / 2 - 200) rst_n = 1;
        #200;
    endtask

    // slot-level reference for a run released before edge 1
    bit want_dac_en[MAX_SLOTS];
    bit want_int_rst[MAX_SLOTS];
    bit want_range_hi[MAX_SLOTS];
    bit want_valid[MAX_SLOTS];
    bit want_over[MAX_SLOTS];
    int want_count[MAX_SLOTS];

    task automatic predict(input int slots, input int first_length);
        int length, position, tally, value, packets_in_row, settle;
        int pin, first_sample, second_sample, third_sample;
        bit range_pin, range_first, range_second, range_third, range_value, range_now, change;
        bit in_reset, previous_over, over, long_run, pd_now;
        int count_now, over_now;

        pin = first_length;
        first_sample = 0;
        second_sample = 0;
        third_sample = 0;
        value = 0;
        range_pin = start_range;
        range_first = 0;
        range_second = 0;
        range_third = 0;
        range_value = 0;
        range_now = 0;
        in_reset = 1;
        settle = 0;
        length = 0;
        position = 0;
        tally = 0;
        count_now = 0;
        over_now = 0;
        previous_over = 0;
        packets_in_row = 0;
        long_run = 0;
        for (int n = 1; n <= slots; n++) begin
            // a new synchronized range holds off the packet of the edge that acts on it
            change = range_value != range_now;
            pd_now = n > 1 && pd_shape[n - 1] == PD_HELD;
            want_dac_en[n] = pd_now && !in_reset && !change;
            want_valid[n] = 0;
            if (n > 1)
                packets_in_row = want_dac_en[n - 1] ? packets_in_row + 1 : 0;
            long_run = long_run || packets_in_row >= RUN_LIMIT;

            // reset: the range is taken on its first slot, and a later change starts it again
            if (in_reset) begin
                previous_over = 0;
                if (settle == 0) begin
                    range_now = range_value;
                    settle = 1;
                end else if (change) begin
                    settle = 0;
                end else if (settle == RESET_SLOTS) begin
                    in_reset = 0;
                    length = value;
                    position = 0;
                    tally = 0;
                    long_run = 0;
                end else begin
                    settle++;
                end
            end else begin
                tally += want_dac_en[n - 1];
                position++;
                if (length != 0 && position == length) begin
                    want_valid[n] = 1;
                    count_now = tally;
                    over = tally == length || long_run;
                    over_now = over || previous_over;
                    previous_over = over;
                end
                if (change) begin
                    in_reset = 1;
                    settle = 0;
                    length = 0;
                    position = 0;
                    tally = 0;
                end else if (length == 0 || position == length) begin
                    length = value;
                    position = 0;
                    tally = 0;
                    long_run = 0;
                end
            end
            want_int_rst[n] = in_reset;
            want_range_hi[n] = range_now;
            want_count[n] = count_now;
            want_over[n] = over_now;

            // synchronizers: a value is taken once two consecutive samples agree
            if (second_sample == third_sample)
                value = second_sample;
            third_sample = second_sample;
            second_sample = first_sample;
            first_sample = pin;
            if (length_plan[n] >= 0)
                pin = length_plan[n];
            if (range_second == range_third)
                range_value = range_second;
            range_third = range_second;
            range_second = range_first;
            range_first = range_pin;
            if (range_plan[n] == 0 || range_plan[n] == 1)
                range_pin = range_plan[n][0];
        end
    endtask

    // range_hi moves only while INT_RST is high before and after the edge, and DAC_EN never with INT_RST
    task automatic compare(input int slots);
        for (int n = 1; n <= slots; n++) begin
            check(seen_int_rst[n] == want_int_rst[n], $sformatf("int_rst in slot %0d", n));
            check(seen_range_hi[n] == want_range_hi[n], $sformatf("range_hi in slot %0d", n));
            check(seen_dac_en[n] == want_dac_en[n], $sformatf("dac_en in slot %0d", n));
            check(seen_valid[n] == want_valid[n], $sformatf("count_valid in slot %0d", n));
            check(seen_count[n] == want_count[n],
                  $sformatf("count in slot %0d is %0d, not %0d", n, seen_count[n], want_count[n]));
            check(seen_over[n] == want_over[n], $sformatf("over_range in slot %0d", n));
            check(!(seen_int_rst[n] && seen_dac_en[n]), $sformatf("dac_en with int_rst in slot %0d", n));
            if (n > 1 && seen_range_hi[n] != seen_range_hi[n - 1])
                check(seen_int_rst[n - 1] && seen_int_rst[n], $sformatf("range_hi moves outside reset in slot %0d", n));
        end
    endtask

    function automatic int valid_slots(input int first, input int last);
        int total = 0;
        for (int n = first; n <= last; n++)
            total += seen_valid[n];
        return total;
    endfunction

    task automatic hold_pd(input int first, input int last);
        for (int n = first; n <= last; n++)
            pd_shape[n] = PD_HELD;
    endtask

    task automatic clear_plan();
        for (int n = 0; n < MAX_SLOTS; n++) begin
            pd_shape[n] = PD_LOW;
            length_plan[n] = -1;
            range_plan[n] = -1;
            range_time[n] = 300;
        end
    endtask

    // two frames of 10 slots with a known pattern, edge cases at the frame boundaries
    task automatic two_frames();
        int slots = RESET_SLOTS + 24;
        int base = RESET_SLOTS;
        int held[10] = '{1, 2, 6, 10, 12, 13, 14, 17, 19, 20};
        int want[10] = '{2, 3, 7, 11, 13, 14, 15, 18, 20, 21};
        int got[10];
        int pulses = 0;

        hold_pd(base - 5, base);
        foreach (held[i])
            pd_shape[base + held[i]] = PD_HELD;
        pd_shape[base + 4] = PD_EARLY;
        pd_shape[base + 8] = PD_LATE;
        start(10);
        run(slots);

        for (int n = 1; n <= slots; n++)
            if (seen_dac_en[n]) begin
                if (pulses < 10)
                    got[pulses] = n - base;
                pulses++;
            end
        check(pulses == 10, $sformatf("dac_en is high in %0d slots, not 10", pulses));
        for (int i = 0; i < 10 && i < pulses; i++)
            check(got[i] == want[i], $sformatf("dac_en pulse %0d is in slot %0d after reset, not %0d", i, got[i], want[i]));
        check(seen_int_rst[base] && !seen_int_rst[base + 1], "int_rst does not fall at the end of reset");
        check(seen_valid[base + 11] && seen_count[base + 11] == 3, "frame 0 does not read 3 at its end");
        check(seen_valid[base + 21] && seen_count[base + 21] == 6, "frame 1 does not read 6 at its end");
        check(valid_slots(1, slots) == 2, "count_valid is not high for exactly two slots");
        check(seen_count[base + 20] == 3, "count does not hold between frame ends");

        predict(slots, 10);
        compare(slots);
    endtask

    // full frames set over_range for that frame and for the next one
    task automatic over_range_frames();
        int slots = RESET_SLOTS + 70;
        int base = RESET_SLOTS;

        hold_pd(base, base + 19);
        hold_pd(base + 40, base + 49);
        hold_pd(base + 50, base + 54);
        start(10);
        run(slots);

        check(seen_count[base + 11] == 9 && !seen_over[base + 11], "frame 0 is never full, since its first slot follows reset");
        check(seen_count[base + 21] == 10 && seen_over[base + 21], "full frame 1 does not raise over_range");
        check(seen_count[base + 31] == 0 && seen_over[base + 31], "over_range does not cover the frame after a full one");
        check(seen_count[base + 41] == 0 && !seen_over[base + 41], "over_range outlives the frame after a full one");
        check(seen_count[base + 51] == 10 && seen_over[base + 51], "full frame 4 does not raise over_range");
        check(seen_count[base + 61] == 5 && seen_over[base + 61], "over_range misses the frame after frame 4");
        check(seen_over[base + 70] && seen_count[base + 70] == 5, "over_range does not hold with its count");

        predict(slots, 10);
        compare(slots);
    endtask

    // runs of packets in frames that are not full, over range from reset release included
    task automatic long_runs();
        int slots = RESET_SLOTS + 510;
        int base = RESET_SLOTS;

        hold_pd(base, base + 98);
        hold_pd(base + 130, base + 160);
        hold_pd(base + 230, base + 261);
        hold_pd(base + 390, base + 410);
        hold_pd(base + 412, base + 440);
        start(100);
        run(slots);

        check(seen_count[base + 101] == 98 && seen_over[base + 101], "frame 0, over range from reset, is not flagged");
        check(seen_count[base + 201] == 31 && seen_over[base + 201], "over_range misses the frame after frame 0");
        check(seen_count[base + 301] == 32 && seen_over[base + 301], "a run of 32 inside frame 2 is not flagged");
        check(seen_count[base + 401] == 10 && seen_over[base + 401], "over_range misses the frame after frame 2");
        check(seen_count[base + 501] == 40 && !seen_over[base + 501], "runs of 11 and 29 raise over_range");

        predict(slots, 100);
        compare(slots);
    endtask

    // frame_len of 0 keeps the counter idle, and a new length waits for the next frame start
    // a length set in slot n is first sampled at edge n + 1 and reaches frame starts from edge n + 5
    task automatic length_changes();
        int slots = RESET_SLOTS + 90;
        int base = RESET_SLOTS;

        for (int n = base + 1; n <= slots; n += 3)
            pd_shape[n] = PD_HELD;
        length_plan[base + 30] = 5;
        length_plan[base + 37] = 7;
        length_plan[base + 51] = 0;
        length_plan[base + 70] = 3;
        start(0);
        run(slots);

        check(valid_slots(1, base + 39) == 0, "count_valid while frame_len is 0");
        check(seen_dac_en[base + 5], "dac_en stops while the counter is idle");
        check(seen_valid[base + 40] && seen_valid[base + 45], "frames of 5 from slot 35 do not end at 40 and 45");
        check(valid_slots(base + 41, base + 44) == 0 && valid_slots(base + 46, base + 51) == 0 && seen_valid[base + 52],
              "a length set mid-frame took effect before the next frame start");
        check(seen_valid[base + 59] && valid_slots(base + 53, base + 58) == 0, "frame of 7 does not end at 59");
        check(valid_slots(base + 60, base + 77) == 0, "count_valid after frame_len went to 0");
        check(seen_valid[base + 78] && seen_valid[base + 81], "frames of 3 after idle do not start at slot 75");

        predict(slots, 0);
        compare(slots);
    endtask

    // frame_len changing on a frame-start edge, with the changing bits split across the edge
    // the early bits flip 1 ns before the edge and the others 1 ns after it, so at the edge the pins show a mix
    // that is none of the lengths set (15, 15, 4, 3, 8, 8, 4, 14)
    task automatic length_on_frame_start();
        int lengths[9] = '{5, 10, 5, 6, 9, 12, 0, 12, 7};
        int early[8] = '{'b1010, 'b0101, 'b0001, 'b0101, 'b0001, 'b0100, 'b0100, 'b0010};
        int frames_each = 3;
        int idle_edges = 10;
        int slots = RESET_SLOTS + 280;
        int step = 0;
        int frames = 0;
        int idle = 0;
        int taken[64];
        int taken_count = 0;
        int ends[64];
        int end_count = 0;
        int spacing, odd_spacings;
        bit is_start, change_now, set_before;

        start(lengths[0]);
        is_start = 0;
        change_now = 0;
        for (int n = 1; n <= slots; n++) begin
            clk = 1;
            #1 if (change_now) frame_len = 14'(lengths[step]);
            #19;
            if (count_valid && end_count < 64)
                ends[end_count++] = n;
            if (is_start && (taken_count == 0 || taken[taken_count - 1] != dut.length) && taken_count < 64)
                taken[taken_count++] = dut.length;
            #480 clk = 0;
            #400;

            // does the coming edge start a frame, and is a change due on it
            is_start = dut.frame_start;
            change_now = 0;
            if (is_start && !dut.int_rst) begin
                if (dut.length == 0)
                    idle++;
                else
                    frames++;
                if (step < 8 && (lengths[step] == 0 ? idle >= idle_edges : frames >= frames_each)) begin
                    step++;
                    frames = 0;
                    idle = 0;
                    change_now = 1;
                end
            end
            #99 if (change_now) frame_len = 14'(lengths[step - 1] ^ early[step - 1]);
            #1;
        end

        check(step == 8, $sformatf("only %0d of 8 changes were made", step));
        check(taken_count == 9, $sformatf("the counter took %0d lengths in turn, not 9", taken_count));
        for (int i = 0; i < taken_count && i < 9; i++)
            check(taken[i] == lengths[i], $sformatf("length %0d taken is %0d, not %0d", i, taken[i], lengths[i]));

        // frame ends are spaced by a length that was set, except across the idle time
        odd_spacings = 0;
        for (int i = 1; i < end_count; i++) begin
            spacing = ends[i] - ends[i - 1];
            set_before = 0;
            foreach (lengths[k])
                set_before = set_before || (lengths[k] != 0 && spacing == lengths[k]);
            if (!set_before) begin
                odd_spacings++;
                check(spacing > 2 * idle_edges, $sformatf("frame of %0d slots ends at slot %0d", spacing, ends[i]));
            end
        end
        check(odd_spacings == 1, $sformatf("%0d spacings of frame ends are not a length set", odd_spacings));
        check(end_count > 30, $sformatf("only %0d frames ended", end_count));
    endtask

    // longest frame, full
    task automatic longest_frame();
        int slots = RESET_SLOTS + 2 * 16383 + 2;
        int base = RESET_SLOTS;

        hold_pd(base, slots);
        start(16383);
        run(slots);

        check(seen_valid[base + 16384] && seen_count[base + 16384] == 16382, "frame 0 of 16383 slots");
        check(seen_valid[base + 32767] && seen_count[base + 32767] == 16383 && seen_over[base + 32767],
              "full frame of 16383 slots");

        predict(slots, 16383);
        compare(slots);
    endtask

    // random decisions and lengths against the reference, fixed seed
    task automatic random_run();
        int slots = 6000;
        int seed = 1729;
        int lengths[7] = '{0, 1, 2, 3, 7, 10, 33};
        int times[4] = '{1, 300, 500, 800};

        for (int n = 1; n <= slots; n++) begin
            pd_shape[n] = $unsigned($random(seed)) % 4;
            if ($unsigned($random(seed)) % 97 == 0)
                length_plan[n] = lengths[$unsigned($random(seed)) % 7];
            if ($unsigned($random(seed)) % 211 == 0) begin
                range_plan[n] = $unsigned($random(seed)) % 3;
                range_time[n] = times[$unsigned($random(seed)) % 4];
            end
            if (n > slots / 2 && n < slots / 2 + 200)
                pd_shape[n] = PD_HELD;
        end
        start(10);
        run(slots);

        check(valid_slots(1, slots) > 100, "too few frames ended to judge the random run");
        predict(slots, 10);
        compare(slots);
    endtask

    // reset with unknown inputs, reset length and a second reset mid-frame
    task automatic reset_run();
        int slots = 2 * RESET_SLOTS + 80;
        int again = RESET_SLOTS + 30;

        clk = 'x;
        rst_n = 0;
        pd = 'x;
        frame_len = 'x;
        range = 'x;
        #250 clk = 0;
        #250 clk = 1;
        #500 clk = 0;
        #700 pd = 0;
        frame_len = 20;
        range = 0;
        #100 rst_n = 1;
        #200;
        hold_pd(1, slots);

        for (int n = 1; n <= slots; n++) begin
            clk = 1;
            #20;
            seen_int_rst[n] = int_rst;
            seen_range_hi[n] = range_hi;
            seen_dac_en[n] = dac_en;
            seen_valid[n] = count_valid;
            seen_count[n] = count;
            #480 clk = 0;
            pd = 0;
            if (n == again)
                fork
                    begin
                        #237 rst_n = 0;
                        #1 check(int_rst && !range_hi && !dac_en && count == 0 && !count_valid && !over_range,
                                 "outputs do not reset at once when rst_n falls");
                        #1002 rst_n = 1;
                    end
                join_none
            #100 pd = 1;
            #400;
        end

        for (int n = 1; n <= RESET_SLOTS; n++) begin
            check(seen_int_rst[n] && !seen_dac_en[n] && !seen_valid[n] && seen_count[n] == 0,
                  $sformatf("first reset, slot %0d", n));
        end
        check(!seen_int_rst[RESET_SLOTS + 1] && !seen_dac_en[RESET_SLOTS + 1], "end of the first reset");
        check(seen_dac_en[RESET_SLOTS + 2], "dac_en does not follow pd after reset");
        check(seen_valid[RESET_SLOTS + 21] && seen_count[RESET_SLOTS + 21] == 19, "frame 0 after the first reset");

        // the edge inside the second reset is not counted, so slot again + 1 is its first slot
        for (int n = again + 2; n <= again + 1 + RESET_SLOTS; n++) begin
            check(seen_int_rst[n] && !seen_dac_en[n] && !seen_valid[n] && seen_count[n] == 0,
                  $sformatf("second reset, slot %0d", n));
        end
        check(!seen_int_rst[again + 2 + RESET_SLOTS], "end of the second reset");
        check(seen_valid[again + 22 + RESET_SLOTS] && seen_count[again + 22 + RESET_SLOTS] == 19,
              "frame 0 after the second reset");
        for (int n = 1; n <= slots; n++)
            check(!seen_range_hi[n], $sformatf("range_hi high in slot %0d with range low", n));
    endtask

    // rst_n asserted and released at phases across the slot, with pd, frame_len and range unknown while it is low
    // range is high at every other release, and its synchronizer then delivers it in slot 4 of the reset, which
    // starts the count again from slot 5
    task automatic reset_phases();
        int phases[9] = '{0, 1, 20, 250, 499, 500, 501, 750, 999};
        int frame = 12;
        int seed = 4099;
        int high_slots, frame_ends, first_end, want_high;
        bit level;

        clk = 0;
        rst_n = 1;
        pd = 0;
        frame_len = 14'(frame);
        range = 0;
        #(PERIOD / 2);
        fork
            forever begin
                #(PERIOD / 2) clk = 1;
                #(PERIOD / 2) clk = 0;
            end
        join_none

        foreach (phases[i]) begin
            // assert rst_n away from the release phase, for two to three slots
            @(posedge clk);
            #((phases[i] + 337) % PERIOD);
            rst_n = 0;
            #1 check(int_rst && !range_hi && !dac_en && count == 0 && !count_valid && !over_range,
                     $sformatf("outputs do not reset at once when rst_n falls (phase %0d)", phases[i]));
            pd = 'x;
            frame_len = 'x;
            range = 'x;
            level = i % 2;
            @(posedge clk);
            @(posedge clk);
            #(PERIOD - 100) pd = 0;
            frame_len = 14'(frame);
            range = level;
            #((phases[i] + 100) % PERIOD) rst_n = 1;

            // count reset slots and frame ends from the first edge after release
            high_slots = 0;
            frame_ends = 0;
            first_end = 0;
            for (int n = 1; n <= RESET_SLOTS + 4 * frame + 7; n++) begin
                @(posedge clk);
                #20;
                high_slots += int_rst;
                if (!int_rst)
                    check(range_hi == level, $sformatf("range_hi is not %0d after release at phase %0d", level,
                                                       phases[i]));
                if (count_valid) begin
                    frame_ends++;
                    if (first_end == 0)
                        first_end = n;
                end
                #(PERIOD / 2 + 80) pd = $unsigned($random(seed)) % 2;
                #(PERIOD / 2 - 110) pd = 0;
            end
            // a release on the rising edge itself may or may not count that edge
            want_high = level ? RESET_SLOTS + 5 : RESET_SLOTS;
            check(high_slots == want_high || phases[i] == 0 && high_slots == want_high - 1,
                  $sformatf("int_rst high for %0d slots after release at phase %0d", high_slots, phases[i]));
            check(frame_ends == 4 && first_end == high_slots + 1 + frame,
                  $sformatf("frames after release at phase %0d: %0d ends, first at slot %0d", phases[i], frame_ends,
                            first_end));
        end
    endtask

    // drop, reset and frame 0 of a range change acted on at edge drop, as the testbench plans it
    task automatic check_change(input int drop, input bit from, input int frame, input string name);
        int first = drop + RESET_SLOTS + 1;
        int packets = 0;

        check(!seen_int_rst[drop - 1] && seen_int_rst[drop], {name, ": int_rst does not rise on the drop"});
        check(seen_range_hi[drop] == from && seen_range_hi[drop + 1] == !from,
              {name, ": range_hi does not move one edge after int_rst rises"});
        check(seen_int_rst[first - 1] && !seen_int_rst[first], {name, ": int_rst does not fall after the reset slots"});
        check(valid_slots(drop + 1, first + frame - 1) == 0 && seen_valid[first + frame],
              {name, ": frame 0 of the new range does not end one frame after int_rst falls"});
        for (int n = first; n < first + frame; n++)
            packets += seen_dac_en[n];
        check(seen_count[first + frame] == packets, {name, ": frame 0 does not count its own packets"});
    endtask

    // a range change acted on at every slot of a frame, the frame-end edge included, in each direction, with the
    // pin moving at points across the slot
    // a change in slot n is first sampled at edge n + 1, drops the frame at edge n + 5, moves range_hi at n + 6
    // and starts frame 0 at n + 6 + RESET_SLOTS
    task automatic range_phases();
        int frame = 7;
        int times[4] = '{1, 300, 500, 999};
        int drops[14];
        int seed = 2718;
        int first = RESET_SLOTS + 1;
        int phase, slots;

        for (int i = 0; i < 2 * frame; i++) begin
            phase = i % frame;
            drops[i] = first + 2 * frame + phase;
            range_plan[drops[i] - 5] = (i + 1) % 2;
            range_time[drops[i] - 5] = times[i % 4];
            first = drops[i] + RESET_SLOTS + 1;
        end
        slots = first + 3 * frame + 1;
        for (int n = 1; n <= slots; n++)
            pd_shape[n] = $unsigned($random(seed)) % 4;
        start(frame);
        run(slots);

        for (int i = 0; i < 2 * frame; i++) begin
            phase = i % frame;
            check_change(drops[i], i % 2, frame, $sformatf("change %0d", i));
            check(seen_valid[drops[i] - phase], $sformatf("change %0d: the frame before the drop is not reported", i));
            if (phase > 0)
                check(valid_slots(drops[i] - phase + 1, drops[i]) == 0,
                      $sformatf("change %0d: the frame in progress is reported", i));
        end
        check(valid_slots(1, slots) == 4 * frame + 3, "count_valid in the wrong number of slots");

        predict(slots, frame);
        compare(slots);
    endtask

    // the synchronizer and the reset sequence: a change in the first reset, pulses that reach one sample or none,
    // a pulse of two samples after full frames, a change back in the middle of the reset, a change on the edge
    // that would end the reset with frames of one slot, a change while idle and a change together with frame_len
    task automatic range_synchronizer();
        int frame = 5;
        int mark, slots, first;

        // range set in slot 3 of the first reset is first sampled at edge 4 and moves range_hi at edge 9
        range_plan[3] = 1;
        mark = RESET_SLOTS + 30;

        // one sample low across an edge, then a pulse between edges
        range_plan[mark] = 0;
        range_time[mark] = 999;
        range_plan[mark + 1] = 1;
        range_time[mark + 1] = 1;
        range_plan[mark + 10] = RANGE_PULSE;
        range_time[mark + 10] = 400;

        // two samples low: the reset starts again when the pin comes back
        mark += 30;
        range_plan[mark] = 0;
        range_plan[mark + 2] = 1;

        // low, and high again in the middle of that reset
        mark += RESET_SLOTS + 40;
        range_plan[mark] = 0;
        range_plan[mark + 5 + RESET_SLOTS / 2] = 1;

        // low, and high again on the edge that would end that reset
        mark += 2 * RESET_SLOTS + 40;
        length_plan[mark - 20] = 1;
        range_plan[mark] = 0;
        range_plan[mark + RESET_SLOTS + 1] = 1;
        length_plan[mark + 2 * RESET_SLOTS + 10] = frame;

        // idle counter
        mark += 3 * RESET_SLOTS + 40;
        length_plan[mark] = 0;
        range_plan[mark + 10] = 0;
        length_plan[mark + RESET_SLOTS + 30] = frame;

        // range and frame_len in the same slot
        mark += 2 * RESET_SLOTS + 60;
        range_plan[mark] = 1;
        length_plan[mark] = 3;
        slots = mark + RESET_SLOTS + 30;

        for (int n = 1; n <= slots; n++)
            pd_shape[n] = n % 3 == 0 ? PD_HELD : n % 5 == 0 ? PD_EARLY : n % 7 == 0 ? PD_LATE : PD_LOW;
        hold_pd(RESET_SLOTS + 45, RESET_SLOTS + 64);
        start(frame);
        run(slots);

        // first reset
        check(!seen_range_hi[8] && seen_range_hi[9],
              "range set in the first reset does not reach range_hi at edge 9");
        check(seen_int_rst[RESET_SLOTS + 8] && !seen_int_rst[RESET_SLOTS + 9],
              "the first reset does not end RESET_SLOTS slots after range_hi moved");

        // pulses of one sample and of none
        mark = RESET_SLOTS + 30;
        for (int n = mark; n <= mark + 20; n++)
            check(!seen_int_rst[n] && seen_range_hi[n], $sformatf("a pulse shorter than two samples acts in slot %0d", n));

        // two samples
        mark += 30;
        check(!seen_int_rst[mark + 4] && seen_int_rst[mark + 5] && !seen_range_hi[mark + 6] && seen_range_hi[mark + 8],
              "a pulse of two samples does not move range_hi and back");
        check(seen_int_rst[mark + 7 + RESET_SLOTS] && !seen_int_rst[mark + 8 + RESET_SLOTS],
              "the reset after a pulse of two samples has the wrong length");
        check(seen_over[mark + 4] && seen_valid[mark + 8 + RESET_SLOTS + frame] &&
              !seen_over[mark + 8 + RESET_SLOTS + frame], "over_range before a range change reaches frame 0");

        // change back in the reset
        mark += RESET_SLOTS + 40;
        first = mark + 5 + RESET_SLOTS / 2;
        check(!seen_range_hi[mark + 6] && seen_range_hi[first + 6] && !seen_range_hi[first + 5],
              "a change back in the reset does not move range_hi back");
        check(seen_int_rst[first + 5 + RESET_SLOTS] && !seen_int_rst[first + 6 + RESET_SLOTS] &&
              valid_slots(mark + 6, first + 5 + RESET_SLOTS + frame) == 0,
              "a change back in the reset does not start the reset again");

        // change on the last edge of the reset
        mark += 2 * RESET_SLOTS + 40;
        check(seen_int_rst[mark + RESET_SLOTS + 6] && seen_int_rst[mark + RESET_SLOTS + 7] &&
              seen_range_hi[mark + RESET_SLOTS + 7], "a change on the last edge of the reset lets frame 0 start");
        check(!seen_int_rst[mark + 2 * RESET_SLOTS + 7], "the reset after a change on its last edge does not end");
        check(valid_slots(mark + 6, mark + 2 * RESET_SLOTS + 7) == 0, "count_valid in the reset");

        // idle
        mark += 3 * RESET_SLOTS + 40;
        first = mark + 15;
        check(seen_int_rst[first] && !seen_int_rst[first - 1] && !seen_int_rst[first + RESET_SLOTS + 1] &&
              valid_slots(mark + 10, mark + RESET_SLOTS + 34) == 0, "a change while idle does not run the reset");

        // with frame_len: frame 0 takes the new length
        mark += 2 * RESET_SLOTS + 60;
        check_change(mark + 5, 0, 3, "range with frame_len");

        predict(slots, frame);
        compare(slots);
    endtask

    initial begin
        clear_plan();
        if (!$value$plusargs("test=%s", test))
            test = "";
        // icarus has no case on strings
        if (test == "two_frames")
            two_frames();
        else if (test == "over_range")
            over_range_frames();
        else if (test == "length_changes")
            length_changes();
        else if (test == "length_on_frame_start")
            length_on_frame_start();
        else if (test == "long_runs")
            long_runs();
        else if (test == "longest_frame")
            longest_frame();
        else if (test == "random")
            random_run();
        else if (test == "reset")
            reset_run();
        else if (test == "reset_phases")
            reset_phases();
        else if (test == "range_phases")
            range_phases();
        else if (test == "range_synchronizer")
            range_synchronizer();
        else begin
            $display("unknown test '%s'", test);
            failures++;
        end

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        if (failures != 0 || reset_unknowns != 0)
            $fatal(1, "%s failed", test);
        $finish;
    end

endmodule
