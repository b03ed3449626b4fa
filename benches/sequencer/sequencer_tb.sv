`timescale 1ns/1ps

module sequencer_tb;

    import front_end::*;

    localparam int BREAK_CYCLES = 1;
    localparam int SETTLE_CYCLES = 10;
    localparam int CONVERT_CYCLES = 14;
    localparam int STEP_CYCLES = BREAK_CYCLES + SETTLE_CYCLES + CONVERT_CYCLES;

    localparam int PAIR_CYCLES = STEP_CYCLES + SETTLE_CYCLES + CONVERT_CYCLES;

    localparam int SEED = 1;
    localparam int SWAP_SEED = 2;
    localparam int RANDOM_CYCLES = 20000;

    // a case that waits longer than this for an event has lost it
    localparam int WAIT_LIMIT = 4 * PAIR_CYCLES;

    logic clk = 1'b0;
    logic rst_n;
    logic swap = 1'b0;
    logic scan = 1'b1;
    logic [8:0] mask = 9'h1ff;
    logic [3:0] channel = 4'd0;
    logic [8:0] switch_on;
    logic [1:0] swap_on;
    logic sample;
    logic sample_crossed;
    logic [3:0] sample_channel;
    logic converting;
    real held;

    int cycle_limit;
    int cycles = 0;
    integer seed;

    string case_name;
    int case_checks;
    int case_failures;
    int case_unknown;

    alcentro_sequencer dut (
        .clk, .rst_n, .swap, .scan, .mask, .channel,
        .switch_on, .swap_on, .sample, .sample_crossed, .sample_channel
    );

    front_end_model #(
        .CONVERT_CYCLES(CONVERT_CYCLES)
    ) model (
        .clk, .switch_on, .swap_on, .sample, .converting, .held
    );

    sequencer_rules #(
        .BREAK_CYCLES(BREAK_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .CONVERT_CYCLES(CONVERT_CYCLES)
    ) rules (
        .clk, .rst_n, .swap, .scan, .mask, .channel,
        .switch_on, .swap_on, .sample, .sample_crossed, .sample_channel, .converting, .held
    );

    always #10 clk = ~clk;

    // a hang ends without the summary
    always @(posedge clk) begin
        cycles++;
        if (cycles > cycle_limit) begin
            $display("cycle limit of %0d reached in case %s", cycle_limit, case_name);
            $finish;
        end
    end

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic begin_case(string name);
        case_name = name;
        case_checks = rules.checks;
        case_failures = rules.failures;
        case_unknown = rules.unknown_outputs;
    endtask

    task automatic end_case();
        $display("case %s: %0d checks, %0d failures, %0d unknown outputs", case_name,
                 rules.checks - case_checks, rules.failures - case_failures,
                 rules.unknown_outputs - case_unknown);
    endtask

    // every task starts and ends 2 ns after an edge, where the register bank moves the inputs
    task automatic run(int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    task automatic set_inputs(logic scan_value, logic [8:0] mask_value, logic [3:0] channel_value);
        scan = scan_value;
        mask = mask_value;
        channel = channel_value;
    endtask

    // rst_n falls assert_ns after an edge, and rises release_ns after the edge low_edges later
    task automatic reset_pulse(real assert_ns, int low_edges, real release_ns);
        #(assert_ns - 2.0);
        rst_n = 1'b0;
        if (low_edges == 0) begin
            #(release_ns - assert_ns);
        end else begin
            repeat (low_edges) @(posedge clk);
            #(release_ns);
        end
        rst_n = 1'b1;
        @(posedge clk);
        #2;
    endtask

    task automatic wait_strobe();
        int waited = 0;
        while (sample !== 1'b1 && waited < WAIT_LIMIT) begin
            run(1);
            waited++;
        end
        if (sample !== 1'b1)
            rules.fail("case_setup", $sformatf("no strobe within %0d cycles", WAIT_LIMIT));
    endtask

    task automatic wait_reading(bit crossed);
        int waited = 0;
        while ((sample !== 1'b1 || sample_crossed !== crossed) && waited < WAIT_LIMIT) begin
            run(1);
            waited++;
        end
        if (sample !== 1'b1 || sample_crossed !== crossed)
            rules.fail("case_setup", $sformatf("no %s strobe within %0d cycles", rules.reading(crossed), WAIT_LIMIT));
    endtask

    // the first cycle of a position that was not on before
    task automatic wait_new_position();
        logic [8:0] previous = switch_on;
        int waited = 0;
        while ((switch_on === previous || switch_on === 9'd0) && waited < WAIT_LIMIT) begin
            if (switch_on !== 9'd0)
                previous = switch_on;
            run(1);
            waited++;
        end
        if (switch_on === previous || switch_on === 9'd0)
            rules.fail("case_setup", $sformatf("no new position within %0d cycles", WAIT_LIMIT));
    endtask

    // rst_n low from time 0; the delay of zero lets every process reach its first event control
    task automatic power_up();
        begin_case("power_up");
        set_inputs(1'b1, 9'h1ff, 4'd0);
        #0 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        @(posedge clk);
        #2;
        run(3 * STEP_CYCLES);
        end_case();
    endtask

    task automatic every_bit();
        begin_case("every_bit");
        set_inputs(1'b1, 9'h1ff, 4'd0);
        run(10 * STEP_CYCLES);
        end_case();
    endtask

    task automatic one_bit();
        begin_case("one_bit");
        for (int position = 0; position <= ZERO; position++) begin
            set_inputs(1'b1, 9'd1 << position, 4'd0);
            run(3 * STEP_CYCLES);
        end
        end_case();
    endtask

    task automatic empty_mask();
        begin_case("empty_mask");
        set_inputs(1'b1, 9'h0aa, 4'd0);
        run(2 * STEP_CYCLES);
        set_inputs(1'b1, 9'h000, 4'd0);
        run(3 * STEP_CYCLES);
        end_case();
    endtask

    task automatic channel_out_of_range();
        begin_case("channel_out_of_range");
        for (int value = 9; value <= 15; value++) begin
            set_inputs(1'b0, 9'h1ff, 4'(value % 8));
            run(2 * STEP_CYCLES);
            set_inputs(1'b0, 9'h1ff, 4'(value));
            run(2 * STEP_CYCLES);
        end
        end_case();
    endtask

    // a new value at each cycle of the track window, or of the conversion; no two
    // neighbours in the list select the same position
    task automatic channel_changes(string name, bit during_conversion);
        logic [3:0] channels [0:13] = '{4'd5, 4'd9, 4'd1, 4'd6, 4'd12, 4'd3, 4'd0, 4'd15, 4'd4, 4'd7,
                                        4'd2, 4'd10, 4'd6, 4'd1};
        begin_case(name);
        set_inputs(1'b0, 9'h1ff, 4'd2);
        for (int offset = 0; offset < (during_conversion ? CONVERT_CYCLES : SETTLE_CYCLES); offset++) begin
            if (during_conversion) begin
                wait_strobe();
            end else begin
                wait_new_position();
            end
            run(offset);
            channel = channels[offset];
            run(1);
        end
        run(2 * STEP_CYCLES);
        end_case();
    endtask

    task automatic mask_changes(string name, bit during_conversion);
        logic [8:0] masks [0:4] = '{9'h155, 9'h0aa, 9'h100, 9'h011, 9'h1fe};
        begin_case(name);
        set_inputs(1'b1, 9'h1ff, 4'd0);
        for (int offset = 0; offset < (during_conversion ? CONVERT_CYCLES : SETTLE_CYCLES); offset++) begin
            if (during_conversion) begin
                wait_strobe();
            end else begin
                wait_new_position();
            end
            run(offset);
            mask = masks[offset % 5];
            run(1);
        end
        run(2 * STEP_CYCLES);
        end_case();
    endtask

    task automatic scan_to_fixed_and_back();
        begin_case("scan_to_fixed_and_back");
        set_inputs(1'b1, 9'h0f0, 4'd3);
        run(2 * STEP_CYCLES);
        wait_strobe();
        run(5);
        scan = 1'b0;
        run(3 * STEP_CYCLES);
        wait_strobe();
        run(CONVERT_CYCLES + 4);
        scan = 1'b1;
        run(3 * STEP_CYCLES);
        wait_strobe();
        scan = 1'b0;
        channel = 4'd12;
        run(3 * STEP_CYCLES);
        scan = 1'b1;
        run(3 * STEP_CYCLES);
        end_case();
    endtask

    task automatic reset_during_settle();
        begin_case("reset_during_settle");
        set_inputs(1'b1, 9'h0ff, 4'd0);
        for (int offset = 0; offset < SETTLE_CYCLES; offset += 3) begin
            wait_new_position();
            run(offset);
            reset_pulse(7.0, 3, 13.0);
            run(2 * STEP_CYCLES);
        end
        end_case();
    endtask

    task automatic reset_during_break();
        begin_case("reset_during_break");
        set_inputs(1'b1, 9'h0ff, 4'd0);
        wait_strobe();
        run(CONVERT_CYCLES);
        reset_pulse(4.0, 1, 16.0);
        run(2 * STEP_CYCLES);
        end_case();
    endtask

    task automatic reset_in_strobe(string name, int low_edges);
        begin_case(name);
        for (int position = 0; position <= ZERO; position++) begin
            set_inputs(1'b1, 9'h1ff & ~(9'd1 << position), 4'd0);
            wait_strobe();
            reset_pulse(5.0, low_edges, 15.0);
            run(2 * STEP_CYCLES);
        end
        set_inputs(1'b0, 9'h1ff, 4'd8);
        wait_strobe();
        reset_pulse(5.0, low_edges, 15.0);
        run(2 * STEP_CYCLES);
        end_case();
    endtask

    task automatic reset_during_conversion();
        begin_case("reset_during_conversion");
        set_inputs(1'b1, 9'h0f1, 4'd0);
        for (int offset = 1; offset < CONVERT_CYCLES; offset += 4) begin
            wait_strobe();
            run(offset);
            reset_pulse(9.0, 0, 12.0);
            run(2 * STEP_CYCLES);
        end
        end_case();
    endtask

    // zero closes at the second edge and stays closed however long the reset is held
    task automatic reset_held();
        int lengths [0:4] = '{2, 3, 5, 12, 40};
        begin_case("reset_held");
        for (int index = 0; index < 5; index++) begin
            set_inputs(1'b1, 9'h0ff, 4'd0);
            wait_new_position();
            run(index + 2);
            reset_pulse(6.0, lengths[index], 9.0);
            run(2 * STEP_CYCLES);
        end
        set_inputs(1'b0, 9'h1ff, 4'd6);
        wait_strobe();
        run(3);
        reset_pulse(11.0, 20, 4.0);
        run(2 * STEP_CYCLES);
        end_case();
    endtask

    // rst_n rises after the first edge in reset, before zero has closed
    task automatic reset_released_in_break();
        real releases [0:2] = '{3.0, 10.0, 17.0};
        begin_case("reset_released_in_break");
        for (int index = 0; index < 3; index++) begin
            set_inputs(1'b1, 9'h0f0, 4'd0);
            wait_new_position();
            run(4);
            reset_pulse(5.0, 1, releases[index]);
            run(2 * STEP_CYCLES);
            set_inputs(1'b1, 9'h1f0, 4'd0);
            wait_strobe();
            reset_pulse(8.0, 1, releases[index]);
            run(2 * STEP_CYCLES);
        end
        end_case();
    endtask

    // rst_n low for less than a cycle, at different points of the cycle and of the step
    task automatic short_reset();
        real asserts [0:3] = '{3.0, 4.0, 9.0, 15.0};
        real releases [0:3] = '{5.0, 17.0, 14.0, 17.5};
        begin_case("short_reset");
        for (int index = 0; index < 4; index++) begin
            set_inputs(1'b1, 9'h00f, 4'd0);
            wait_new_position();
            run(2 * index + 1);
            reset_pulse(asserts[index], 0, releases[index]);
            run(2 * STEP_CYCLES);
        end
        for (int index = 0; index < 4; index++) begin
            set_inputs(1'b0, 9'h000, 4'd3);
            wait_strobe();
            run(3 * index + 2);
            reset_pulse(asserts[index], 0, releases[index]);
            run(2 * STEP_CYCLES);
        end
        end_case();
    endtask

    // zero on in its track window, in its conversion, and in its window after a reset
    task automatic reset_while_zero_on();
        int lengths [0:3] = '{0, 1, 2, 6};
        begin_case("reset_while_zero_on");
        for (int index = 0; index < 4; index++) begin
            set_inputs(1'b0, 9'h1ff, 4'd8);
            wait_strobe();
            run(CONVERT_CYCLES + 3 + index);
            reset_pulse(7.0, lengths[index], lengths[index] == 0 ? 15.0 : 8.0);
            run(2 * STEP_CYCLES);
            wait_strobe();
            run(2 + 3 * index);
            reset_pulse(4.0, lengths[index], lengths[index] == 0 ? 6.0 : 12.0);
            run(2 * STEP_CYCLES);
        end
        set_inputs(1'b1, 9'h103, 4'd0);
        for (int index = 0; index < 4; index++) begin
            reset_pulse(6.0, 4, 9.0);
            if (index > 0)
                run(3 * index);
            reset_pulse(5.0, lengths[index], lengths[index] == 0 ? 12.0 : 10.0);
            run(2 * STEP_CYCLES);
        end
        set_inputs(1'b0, 9'h000, 4'd14);
        run(STEP_CYCLES);
        reset_pulse(3.0, 2, 3.0);
        run(2 * STEP_CYCLES);
        end_case();
    endtask

    // pairs over every position, then back to single readings: a flip without its break, a crossed
    // strobe before its window or a wrong sample_crossed shows here
    task automatic swap_every_bit();
        begin_case("swap_every_bit");
        set_inputs(1'b1, 9'h1ff, 4'd0);
        swap = 1'b1;
        run(10 * PAIR_CYCLES);
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // one position, so each pair follows the last with no break of the mux, and a flip back to straight
    // that comes late or not at all meets the next straight reading
    task automatic swap_one_bit();
        begin_case("swap_one_bit");
        swap = 1'b1;
        for (int position = 0; position <= ZERO; position++) begin
            set_inputs(1'b1, 9'd1 << position, 4'd0);
            run(3 * PAIR_CYCLES);
        end
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // zero alone, selected by an empty mask, read both ways
    task automatic swap_empty_mask();
        begin_case("swap_empty_mask");
        swap = 1'b1;
        set_inputs(1'b1, 9'h0aa, 4'd0);
        run(2 * PAIR_CYCLES);
        set_inputs(1'b1, 9'h000, 4'd0);
        run(3 * PAIR_CYCLES);
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // zero as a scan position, as the fixed channel and out of range
    task automatic swap_with_zero();
        begin_case("swap_with_zero");
        swap = 1'b1;
        set_inputs(1'b1, 9'h101, 4'd0);
        run(4 * PAIR_CYCLES);
        set_inputs(1'b0, 9'h1ff, 4'd8);
        run(3 * PAIR_CYCLES);
        set_inputs(1'b0, 9'h1ff, 4'd13);
        run(2 * PAIR_CYCLES);
        set_inputs(1'b0, 9'h1ff, 4'd3);
        run(2 * PAIR_CYCLES);
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // swap raised at each cycle of a single reading's track window, in scan and in fixed mode: a step
    // turned into a pair halfway, or a track window cut short by the flip, shows here
    task automatic swap_raised_during_settle();
        begin_case("swap_raised_during_settle");
        for (int offset = 0; offset < SETTLE_CYCLES + BREAK_CYCLES; offset++) begin
            swap = 1'b0;
            set_inputs(offset % 2 == 0, 9'h1ff, 4'd5);
            run(PAIR_CYCLES);
            wait_strobe();
            run(CONVERT_CYCLES + offset);
            swap = 1'b1;
            run(2 * PAIR_CYCLES);
        end
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // swap lowered at each cycle of the straight and of the crossed track window: a pair left without its
    // crossed reading, or left crossed, shows here
    task automatic swap_lowered_during_settle();
        begin_case("swap_lowered_during_settle");
        for (int offset = 0; offset < 2 * SETTLE_CYCLES + BREAK_CYCLES; offset++) begin
            swap = 1'b1;
            set_inputs(offset % 2 == 0, 9'h1ff, 4'd6);
            run(PAIR_CYCLES);
            if (offset < SETTLE_CYCLES + BREAK_CYCLES) begin
                wait_reading(1'b1);
                run(CONVERT_CYCLES + offset);
            end else begin
                wait_reading(1'b0);
                run(CONVERT_CYCLES + offset - SETTLE_CYCLES - BREAK_CYCLES);
            end
            swap = 1'b0;
            run(2 * PAIR_CYCLES);
        end
        end_case();
    endtask

    // swap raised at each cycle of a conversion, so a flip starting without a straight strobe shows here
    task automatic swap_raised_during_conversion();
        begin_case("swap_raised_during_conversion");
        for (int offset = 0; offset < CONVERT_CYCLES; offset++) begin
            swap = 1'b0;
            set_inputs(offset % 2 == 1, 9'h0f3, 4'd1);
            run(PAIR_CYCLES);
            wait_strobe();
            run(offset);
            swap = 1'b1;
            run(2 * PAIR_CYCLES);
        end
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // swap lowered at each cycle of the straight reading's conversion, in which the flip runs, and of
    // the crossed reading's
    task automatic swap_lowered_during_conversion();
        begin_case("swap_lowered_during_conversion");
        for (int offset = 0; offset < 2 * CONVERT_CYCLES; offset++) begin
            swap = 1'b1;
            set_inputs(offset % 2 == 1, 9'h0f3, 4'd7);
            run(PAIR_CYCLES);
            wait_reading(offset >= CONVERT_CYCLES);
            run(offset % CONVERT_CYCLES);
            swap = 1'b0;
            run(2 * PAIR_CYCLES);
        end
        end_case();
    endtask

    // a pair outlasts changes of scan, mask and channel, which take effect at the next step
    task automatic swap_with_input_changes();
        begin_case("swap_with_input_changes");
        swap = 1'b1;
        set_inputs(1'b1, 9'h1ff, 4'd2);
        for (int offset = 1; offset < 2 * CONVERT_CYCLES + SETTLE_CYCLES; offset += 3) begin
            wait_reading(1'b0);
            run(offset);
            case (offset % 4)
                0: mask = ~mask;
                1: channel = 4'(offset % 16);
                2: scan = !scan;
                default: mask = 9'd1 << (offset % 9);
            endcase
            run(1);
        end
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // a reset at each cycle from the straight strobe to the crossed strobe, short or held: both enables
    // must open at once, straight close with zero, and the next step start with a straight reading
    task automatic reset_between_readings();
        int lengths [0:3] = '{0, 1, 2, 5};
        begin_case("reset_between_readings");
        swap = 1'b1;
        for (int offset = 0; offset <= CONVERT_CYCLES + SETTLE_CYCLES; offset++) begin
            set_inputs(offset % 3 != 2, 9'h0c6, 4'd4);
            wait_reading(1'b0);
            run(offset);
            reset_pulse(offset % 2 == 0 ? 5.0 : 12.0, lengths[offset % 4], lengths[offset % 4] == 0 ? 16.0 : 7.0);
            run(PAIR_CYCLES);
        end
        swap = 1'b0;
        run(2 * PAIR_CYCLES);
        end_case();
    endtask

    // input changes and resets at random cycles, from a fixed seed, with swap low or toggling
    task automatic random_sequence(string name, int seed_value, bit toggle_swap);
        int choice;
        int resets = 0;
        real assert_ns;
        int low_edges;
        begin_case(name);
        seed = seed_value;
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            choice = draw(1000);
            if (toggle_swap && choice >= 990) begin
                swap = !swap;
            end else if (choice < 20) begin
                case (draw(4))
                    0: mask = 9'd0;
                    1: mask = 9'd1 << draw(9);
                    2: mask = 9'h1ff;
                    default: mask = 9'(draw(512));
                endcase
            end else if (choice < 40) begin
                channel = 4'(draw(16));
            end else if (choice < 45) begin
                scan = !scan;
            end else if (choice < 48) begin
                assert_ns = 3.0 + draw(12);
                low_edges = draw(20);
                resets++;
                if (low_edges == 0)
                    reset_pulse(assert_ns, 0, assert_ns + 1.0 + draw(17 - int'(assert_ns)));
                else
                    reset_pulse(assert_ns, low_edges, 3.0 + draw(14));
            end
            run(1);
        end
        $display("%s: seed %0d, %0d cycles, %0d resets", name, seed_value, RANDOM_CYCLES, resets);
        end_case();
    endtask

    initial begin
        if (!$value$plusargs("cycle_limit=%d", cycle_limit)) begin
            $display("no +cycle_limit given");
            $finish;
        end

        power_up();
        every_bit();
        one_bit();
        empty_mask();
        channel_out_of_range();
        channel_changes("channel_change_during_settle", 1'b0);
        channel_changes("channel_change_during_conversion", 1'b1);
        mask_changes("mask_change_during_settle", 1'b0);
        mask_changes("mask_change_during_conversion", 1'b1);
        scan_to_fixed_and_back();
        reset_during_settle();
        reset_during_break();
        reset_in_strobe("reset_in_strobe", 2);
        reset_in_strobe("short_reset_in_strobe", 0);
        reset_during_conversion();
        reset_held();
        reset_released_in_break();
        short_reset();
        reset_while_zero_on();
        random_sequence("random", SEED, 1'b0);
        swap_every_bit();
        swap_one_bit();
        swap_empty_mask();
        swap_with_zero();
        swap_raised_during_settle();
        swap_lowered_during_settle();
        swap_raised_during_conversion();
        swap_lowered_during_conversion();
        swap_with_input_changes();
        reset_between_readings();
        random_sequence("random_swap", SWAP_SEED, 1'b1);

        $display("largest sample error = %0.4f mV", rules.worst_error * 1e3);
        $display("checks = %0d", rules.checks);
        $display("failures = %0d", rules.failures);
        $display("unknown_outputs = %0d", rules.unknown_outputs);
        $display("sequencer bench finished");
        $finish;
    end

endmodule
