`timescale 1ns/1ps

module sequencer_rules #(
    parameter int BREAK_CYCLES = 1,
    parameter int SETTLE_CYCLES = 10,
    parameter int CONVERT_CYCLES = 14
) (
    input logic       clk,
    input logic       rst_n,
    input logic       swap,
    input logic       scan,
    input logic [8:0] mask,
    input logic [3:0] channel,
    input logic [8:0] switch_on,
    input logic [1:0] swap_on,
    input logic       sample,
    input logic       sample_crossed,
    input logic [3:0] sample_channel,
    input logic       converting,
    input real        held
);

    import front_end::*;

    // the synchronised release comes at the second edge after rst_n rises, and the state starts in
    // zero's track window
    localparam int SYNC_CYCLES = 2;
    localparam int DECISION_AGE = SYNC_CYCLES + SETTLE_CYCLES;

    // the adc may still be converting a strobe taken at the last edge before the reset, so the first
    // strobe waits a whole conversion and track window from the synchronised release
    localparam int FIRST_STROBE_AGE = SYNC_CYCLES + CONVERT_CYCLES + SETTLE_CYCLES;

    typedef enum {
        AFTER_RESET,
        FIRST_STEP,
        CONVERSION,
        STEP,
        RESYNC
    } mode_t;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    real worst_error = 0.0;

    bit powered = 0;
    bit power_up = 0;
    bit released = 0;
    bit reset_seen = 0;

    // clock edges since rst_n was last low, and edges with rst_n low since it fell
    int age = 0;
    int low_edges = 0;
    bit zero_closed = 0;
    int cycle = 0;
    realtime last_edge = 0;

    int last_on = -1;
    int off_run = 0;
    int last_polarity = -1;
    int swap_off_run = 0;
    int previous_polarity = -1;
    int track_position = -1;
    int track_polarity = -1;
    int track_run = 0;
    logic previous_sample = 1'b0;
    logic previous_crossed = 1'b0;
    logic [3:0] previous_channel = 4'd0;

    // the last strobe since reset, for the pair rule
    bit strobe_seen = 1'b0;
    bit strobe_was_crossed;
    int strobe_position;

    mode_t mode = AFTER_RESET;
    int step_position;
    int step_start;
    int step_break;
    int step_strobe;
    bit step_pair;
    bit step_crossed;

    function automatic void fail(string name, string message);
        failures++;
        $display("FAIL %0.3f ns %s: %s", $realtime, name, message);
    endfunction

    function automatic void rule(bit passed, string name, string message);
        checks++;
        if (!passed)
            fail(name, message);
    endfunction

    function automatic int unknown_bits(logic [16:0] value, int width);
        int count = 0;
        for (int index = 0; index < width; index++) begin
            if ($isunknown(value[index]))
                count++;
        end
        return count;
    endfunction

    // -1 for every switch off, -2 for several or unknown
    function automatic int position_on(logic [8:0] value);
        if ($isunknown(value) || $countones(value) > 1)
            return -2;
        for (int position = 0; position <= ZERO; position++) begin
            if (value[position])
                return position;
        end
        return -1;
    endfunction

    // 0 straight, 1 crossed, -1 both off, -2 both on or unknown
    function automatic int polarity_on(logic [1:0] value);
        if ($isunknown(value) || value == 2'b11)
            return -2;
        return (value == 2'b00) ? -1 : int'(value[1]);
    endfunction

    function automatic string reading(bit crossed);
        if (crossed)
            return "crossed";
        return "straight";
    endfunction

    function automatic string pattern(int position);
        if (position < 0)
            return "every switch off";
        return $sformatf("position %0d on", position);
    endfunction

    function automatic logic [1:0] swap_pattern(int polarity);
        return (polarity < 0) ? 2'b00 : 2'b01 << polarity;
    endfunction

    // a step's own position, with straight on unless it is the crossed reading
    function automatic void expect_switches(int position, string name, string situation, int polarity = 0);
        rule(position_on(switch_on) == position && swap_on === swap_pattern(polarity), name,
             $sformatf("%s: %s and swap_on = %b expected, switch_on = %b, swap_on = %b", situation,
                       pattern(position), swap_pattern(polarity), switch_on, swap_on));
    endfunction

    function automatic void expect_no_strobe(string name, string situation);
        rule(sample === 1'b0, name, $sformatf("%s: no strobe expected, sample = %b", situation, sample));
    endfunction

    function automatic void start_step(int current);
        step_position = next_position(scan, mask, channel, current);
        step_start = cycle;
        step_break = (step_position != current) ? BREAK_CYCLES : 0;
        step_strobe = cycle + step_break + SETTLE_CYCLES;
        step_pair = swap;
        step_crossed = 1'b0;
        mode = STEP;
    endfunction

    // the crossed reading of a pair, with no break
    function automatic void start_crossed_reading();
        step_start = cycle;
        step_break = 0;
        step_strobe = cycle + SETTLE_CYCLES;
        step_crossed = 1'b1;
        mode = STEP;
    endfunction

    function automatic void follow_strobe();
        if (sample === 1'b1 && sample_channel <= ZERO) begin
            step_position = sample_channel;
            step_start = cycle;
            mode = CONVERSION;
        end
    endfunction

    // after a mismatch the next strobe names its reading; a straight one is taken as a pair if swap is high
    function automatic void resync();
        mode = RESYNC;
        if (sample === 1'b1) begin
            step_crossed = (sample_crossed === 1'b1);
            step_pair = step_crossed || swap === 1'b1;
        end
        follow_strobe();
    endfunction

    function automatic void expect_cleared(string situation);
        rule(sample === 1'b0 && sample_crossed === 1'b0 && sample_channel === 4'd0, "reset_sequence",
             $sformatf("%s: sample, sample_crossed and sample_channel cleared expected, sample = %b, sample_crossed = %b, sample_channel = %b",
                       situation, sample, sample_crossed, sample_channel));
    endfunction

    // reset, the zero window after it and the first strobe
    function automatic void check_reset_sequence();
        if (rst_n !== 1'b1) begin
            if (low_edges >= 2) begin
                expect_switches(ZERO, "reset_sequence", $sformatf("reset held for %0d edges", low_edges));
                zero_closed = 1'b1;
            end else if (power_up) begin
                // the flops of zero and straight and their clear have no known state before the second edge
                rule(switch_on[7:0] === 8'd0 && swap_on[1] === 1'b0, "reset_sequence",
                     $sformatf("first edge after power-up: sense points and crossed off expected, switch_on = %b, swap_on = %b",
                               switch_on, swap_on));
            end else begin
                expect_switches(-1, "reset_sequence", "break at the first edge in reset", -1);
            end
            expect_cleared($sformatf("edge %0d in reset", low_edges));
        end else if (age <= SYNC_CYCLES) begin
            expect_switches(zero_closed ? ZERO : -1, "reset_sequence",
                            $sformatf("synchroniser, %0d edges after release", age), zero_closed ? 0 : -1);
            expect_cleared($sformatf("synchroniser, %0d edges after release", age));
        end else if (age < DECISION_AGE) begin
            expect_switches(ZERO, "reset_sequence", $sformatf("zero's window after reset, %0d edges after release", age));
            expect_no_strobe("reset_sequence", "before zero has tracked its window");
        end else begin
            if (zero_requested(scan, mask, channel)) begin
                step_position = ZERO;
                step_break = 0;
            end else begin
                step_position = next_position(scan, mask, channel, ZERO);
                step_break = BREAK_CYCLES;
            end
            step_start = cycle;
            step_strobe = cycle + FIRST_STROBE_AGE - age;
            step_pair = swap;
            step_crossed = 1'b0;
            mode = FIRST_STEP;
            check_first_step();
        end
    endfunction

    function automatic void check_first_step();
        bit matched;
        if (cycle < step_start + step_break) begin
            expect_switches(-1, "reset_sequence", "break after zero's window");
            expect_no_strobe("reset_sequence", "break after zero's window");
        end else if (cycle < step_strobe) begin
            expect_switches(step_position, "reset_sequence", "first requested position");
            expect_no_strobe("reset_sequence", $sformatf("%0d edges after release", FIRST_STROBE_AGE - (step_strobe - cycle)));
        end else begin
            matched = position_on(switch_on) == step_position && swap_on === 2'b01 && sample === 1'b1
                      && sample_crossed === 1'b0 && sample_channel == step_position;
            rule(matched, "reset_sequence",
                 $sformatf("first strobe of position %0d straight expected %0d edges after release: switch_on = %b, swap_on = %b, sample = %b, sample_crossed = %b, sample_channel = %0d",
                           step_position, FIRST_STROBE_AGE, switch_on, swap_on, sample, sample_crossed, sample_channel));
            if (matched)
                follow_strobe();
            else
                resync();
        end
    endfunction

    // a step follows the inputs read at the edge that starts it, swap included, and a pair's crossed
    // reading follows its straight one
    function automatic void check_step();
        bit matched = 1'b1;
        if (cycle < step_start + step_break) begin
            matched = (position_on(switch_on) == -1) && (sample === 1'b0);
        end else if (cycle < step_strobe) begin
            matched = (position_on(switch_on) == step_position) && (sample === 1'b0);
        end else begin
            matched = (position_on(switch_on) == step_position) && (sample === 1'b1)
                      && (sample_channel == step_position) && (sample_crossed === step_crossed);
        end
        matched = matched && (swap_on === swap_pattern(step_crossed));
        rule(matched, "step_sequence",
             $sformatf("cycle %0d of the %s reading of a step to %0d (break %0d, strobe at cycle %0d, swap %0d): switch_on = %b, swap_on = %b, sample = %b, sample_crossed = %b, sample_channel = %0d",
                       cycle - step_start, reading(step_crossed), step_position, step_break,
                       step_strobe - step_start, step_pair, switch_on, swap_on, sample, sample_crossed,
                       sample_channel));
        if (!matched)
            resync();
        else if (cycle == step_strobe)
            follow_strobe();
    endfunction

    // in a pair the enable of the reading just taken opens at the edge after the strobe, and the other
    // closes BREAK_CYCLES later
    function automatic void check_conversion();
        int polarity = step_crossed;
        if (step_pair && cycle > step_start)
            polarity = (cycle <= step_start + BREAK_CYCLES) ? -1 : !step_crossed;
        if (cycle < step_start + CONVERT_CYCLES) begin
            rule(position_on(switch_on) == step_position, "conversion_hold",
                 $sformatf("conversion: %s expected, switch_on = %b", pattern(step_position), switch_on));
            rule(swap_on === swap_pattern(polarity), "flip",
                 $sformatf("cycle %0d of the conversion of a %s %s reading: swap_on = %b expected, swap_on = %b",
                           cycle - step_start, step_pair ? "paired" : "single", reading(step_crossed),
                           swap_pattern(polarity), swap_on));
            expect_no_strobe("step_sequence", "conversion");
        end else if (step_pair && !step_crossed) begin
            start_crossed_reading();
            check_step();
        end else begin
            start_step(step_position);
            check_step();
        end
    endfunction

    function automatic string last_strobe();
        if (!strobe_seen)
            return "no strobe since reset";
        return $sformatf("a %s strobe of %0d", reading(strobe_was_crossed), strobe_position);
    endfunction

    function automatic void check_cycle();
        int position = position_on(switch_on);
        int polarity = polarity_on(swap_on);
        bit clearing;
        real error;

        if (age == 0 || reset_seen)
            mode = AFTER_RESET;
        reset_seen = 1'b0;

        // rst_n low at the edge, or the synchroniser not yet through
        clearing = (mode == AFTER_RESET) && (age <= SYNC_CYCLES);

        // zero unknown only at the first edge after power-up, with every sense point off
        rule(position != -2 || (power_up && rst_n === 1'b0 && low_edges == 1 && switch_on[7:0] === 8'd0),
             "one_switch", $sformatf("switch_on = %b", switch_on));

        if (position >= 0) begin
            rule(last_on < 0 || position == last_on || off_run >= BREAK_CYCLES, "break",
                 $sformatf("position %0d closed %0d cycles after position %0d opened", position, off_run, last_on));
            last_on = position;
            off_run = 0;
        end else if (position == -1) begin
            rule(clearing || off_run < BREAK_CYCLES, "zero_default",
                 $sformatf("every switch off for %0d cycles outside reset", off_run + 1));
            off_run++;
        end

        // the swap enables, under the same rules; straight is unknown only where zero is
        rule(polarity != -2 || (power_up && rst_n === 1'b0 && low_edges == 1 && swap_on[1] === 1'b0),
             "swap_one", $sformatf("swap_on = %b", swap_on));
        if (polarity >= 0) begin
            rule(last_polarity < 0 || polarity == last_polarity || swap_off_run >= BREAK_CYCLES, "swap_break",
                 $sformatf("swap_on = %b %0d cycles after the other enable opened", swap_on, swap_off_run));
            last_polarity = polarity;
            swap_off_run = 0;
        end else if (polarity == -1) begin
            rule(clearing || swap_off_run < BREAK_CYCLES, "swap_open",
                 $sformatf("both swap enables off for %0d cycles outside reset", swap_off_run + 1));
            swap_off_run++;
        end

        // a flip starts only at the edge after a strobe, and never while a position is changing
        if (previous_polarity >= 0 && polarity == -1 && !clearing)
            rule(previous_sample === 1'b1 && position >= 0, "flip_after_strobe",
                 $sformatf("swap_on = %b with previous sample = %b, switch_on = %b", swap_on, previous_sample, switch_on));

        if (sample === 1'b1) begin
            rule(previous_sample !== 1'b1, "strobe_width", "sample high for a second cycle");
            rule(sample_channel <= ZERO && position == int'(sample_channel), "strobe_channel",
                 $sformatf("sample_channel = %0d with switch_on = %b", sample_channel, switch_on));
            rule(polarity >= 0 && sample_crossed === 1'(polarity), "strobe_polarity",
                 $sformatf("sample_crossed = %b with swap_on = %b", sample_crossed, swap_on));
            rule(track_position == int'(sample_channel) && track_polarity == polarity && track_run >= SETTLE_CYCLES,
                 "track_window",
                 $sformatf("strobe of %0d with swap_on = %b after %0d tracking cycles of position %0d, polarity %0d",
                           sample_channel, swap_on, track_run, track_position, track_polarity));

            // a crossed reading only completes the straight reading of its own position
            rule(sample_crossed !== 1'b1 || (strobe_seen && !strobe_was_crossed && strobe_position == int'(sample_channel)),
                 "pair", $sformatf("crossed strobe of %0d after %s", sample_channel, last_strobe()));
            strobe_seen = 1'b1;
            strobe_was_crossed = (sample_crossed === 1'b1);
            strobe_position = sample_channel;

            if (sample_channel <= ZERO && !$isunknown(sample_crossed)) begin
                error = held - settled_output(sample_channel, sample_crossed);
                if (error < 0.0)
                    error = -error;
                if (error > worst_error)
                    worst_error = error;
                rule(error <= TOLERANCE, "sample_value",
                     $sformatf("position %0d %s sampled %0.4f V, settled output %0.4f V", sample_channel,
                               reading(sample_crossed), held,
                               settled_output(sample_channel, sample_crossed)));
            end
        end else if (!clearing) begin
            rule(sample_channel === previous_channel && sample_crossed === previous_crossed, "channel_held",
                 $sformatf("sample_channel moved from %0d to %0d, sample_crossed from %b to %b, without a strobe",
                           previous_channel, sample_channel, previous_crossed, sample_crossed));
        end

        // the strobe cycle starts the conversion, so the adc is busy in it
        if (position >= 0 && polarity >= 0 && converting === 1'b0) begin
            if (position != track_position || polarity != track_polarity)
                track_run = 0;
            track_position = position;
            track_polarity = polarity;
            track_run++;
        end else begin
            track_position = -1;
            track_polarity = -1;
            track_run = 0;
        end

        case (mode)
            AFTER_RESET: check_reset_sequence();
            FIRST_STEP: check_first_step();
            CONVERSION: check_conversion();
            STEP: check_step();
            RESYNC: resync();
        endcase

        previous_sample = sample;
        previous_crossed = sample_crossed;
        previous_channel = sample_channel;
        previous_polarity = polarity;
    endfunction

    // per-cycle rules, 1 ns after each edge; the stimulus moves 2 ns or more after an edge
    always @(posedge clk) begin
        last_edge = $realtime;
        cycle++;
        if (rst_n === 1'b1) begin
            age++;
            released = released || powered;
        end else begin
            age = 0;
            low_edges++;
        end
        #1;
        if (powered)
            check_cycle();
    end

    // every switch opens at once, zero too; at power-up zero is known only from the second edge
    always @(negedge rst_n) begin
        power_up = !powered;
        powered = 1'b1;
        reset_seen = 1'b1;
        age = 0;
        low_edges = 0;
        zero_closed = 1'b0;
        strobe_seen = 1'b0;
        #0.5;
        if (power_up)
            rule(switch_on[7:0] === 8'd0 && swap_on[1] === 1'b0, "reset_open",
                 $sformatf("switch_on = %b, swap_on = %b 0.5 ns after power-up", switch_on, swap_on));
        else
            rule(switch_on === 9'd0 && swap_on === 2'b00, "reset_open",
                 $sformatf("switch_on = %b, swap_on = %b 0.5 ns after rst_n fell", switch_on, swap_on));
    end

    // outputs known in the middle of every cycle; before the first release these are rules of the reset
    always @(negedge clk) begin
        if (released) begin
            checks++;
            unknown_outputs += unknown_bits({switch_on, swap_on, sample, sample_crossed, sample_channel}, 17);
        end else if (powered) begin
            // icarus misreads $isunknown of a concatenation that holds swap_on, so the bits are counted
            rule(low_edges == 0 ? unknown_bits({switch_on[7:0], swap_on[1]}, 9) == 0
                 : (low_edges == 1 && power_up) ? unknown_bits({switch_on[7:0], swap_on[1], sample, sample_crossed, sample_channel}, 15) == 0
                 : unknown_bits({switch_on, swap_on, sample, sample_crossed, sample_channel}, 17) == 0,
                 "reset_known", $sformatf("%0d edges in reset: switch_on = %b, swap_on = %b, sample = %b, sample_crossed = %b, sample_channel = %b",
                                          low_edges, switch_on, swap_on, sample, sample_crossed, sample_channel));
        end
    end

    // outputs move only on an edge, except the switches opening when rst_n falls
    always @(switch_on) begin
        if (powered) begin
            rule($countones(switch_on) <= 1, "one_switch", $sformatf("switch_on = %b between edges", switch_on));
            rule($realtime == last_edge
                 || (rst_n === 1'b0 && (switch_on === 9'd0 || (power_up && low_edges <= 1 && switch_on[7:0] === 8'd0))),
                 "edge_aligned", $sformatf("switch_on = %b between edges", switch_on));
        end
    end

    always @(swap_on) begin
        if (powered) begin
            rule(swap_on !== 2'b11, "swap_one", $sformatf("swap_on = %b between edges", swap_on));
            rule($realtime == last_edge
                 || (rst_n === 1'b0 && (swap_on === 2'b00 || (power_up && low_edges <= 1 && swap_on[1] === 1'b0))),
                 "edge_aligned", $sformatf("swap_on = %b between edges", swap_on));
        end
    end

    always @(sample or sample_crossed or sample_channel) begin
        if (powered)
            rule($realtime == last_edge, "edge_aligned",
                 $sformatf("sample = %b, sample_crossed = %b, sample_channel = %0d between edges", sample, sample_crossed,
                           sample_channel));
    end

endmodule
