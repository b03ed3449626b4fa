`timescale 1ns/1ps

module alcentro_sequencer #(
    parameter int BREAK_CYCLES = 1,
    parameter int SETTLE_CYCLES = 10,
    parameter int CONVERT_CYCLES = 14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       swap,
    input  logic       scan,
    input  logic [8:0] mask,
    input  logic [3:0] channel,
    output logic [8:0] switch_on,
    output logic [1:0] swap_on,
    output logic       sample,
    output logic       sample_crossed,
    output logic [3:0] sample_channel
);

    localparam logic [3:0] ZERO = 4'd8;
    localparam logic [8:0] ZERO_ON = 9'(1) << ZERO;

    // the adc is not reset with the sequencer and finishes a conversion that a reset interrupts,
    // so no strobe comes until a whole conversion and track window have passed since release
    localparam int GUARD_CYCLES = CONVERT_CYCLES + SETTLE_CYCLES - 1;
    localparam int WIDTH = $clog2(GUARD_CYCLES + 1);
    localparam int GAP_WIDTH = $clog2(BREAK_CYCLES + 1);

    // the flip between the two readings of a pair must end inside the conversion that starts it
    if (BREAK_CYCLES < 1 || BREAK_CYCLES >= CONVERT_CYCLES) begin : break_outside_conversion
        $error("BREAK_CYCLES must lie from 1 to CONVERT_CYCLES - 1");
    end

    typedef enum logic [1:0] {
        BREAK,
        TRACK,
        CONVERT
    } phase_t;

    logic rst_meta_n;
    logic rst_sync_n;
    logic held;
    logic switch_clear_n;

    phase_t phase, phase_next;
    logic [WIDTH-1:0] count, count_next;
    logic [WIDTH-1:0] guard, guard_next;
    logic [3:0] position, position_next;
    logic requested, requested_next;
    logic pairing, pairing_next;
    logic crossed, crossed_next;
    logic [GAP_WIDTH-1:0] gap, gap_next;
    logic [3:0] chosen;
    logic [8:0] above;
    logic [8:0] pool;
    logic zero_requested;
    logic start_step;
    logic strobe;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // next position: the lowest set bit above position, else the lowest set bit
    always_comb begin
        above = mask & ~((9'(2) << position) - 9'(1));
        pool = (above != '0) ? above : mask;
        chosen = ZERO;
        if (scan) begin
            for (int index = 8; index >= 0; index--) begin
                if (pool[index])
                    chosen = 4'(index);
            end
        end else if (channel < ZERO) begin
            chosen = channel;
        end
    end

    assign zero_requested = scan ? (mask[8] || mask == '0) : (channel >= ZERO);

    // step control
    always_comb begin
        phase_next = phase;
        count_next = (count != '0) ? count - 1'b1 : count;
        guard_next = (guard != '0) ? guard - 1'b1 : guard;
        position_next = position;
        requested_next = requested;
        pairing_next = pairing;
        crossed_next = crossed;
        gap_next = (gap != '0) ? gap - 1'b1 : gap;
        start_step = 1'b0;
        strobe = 1'b0;

        case (phase)
            BREAK: begin
                if (count == '0) begin
                    phase_next = TRACK;
                    count_next = WIDTH'(SETTLE_CYCLES - 1);
                end
            end
            TRACK: begin
                // only the zero selected after reset can be unrequested, and its step reads swap here
                if (count == '0) begin
                    if (requested || zero_requested) begin
                        if (!requested)
                            pairing_next = swap;
                        requested_next = 1'b1;
                        strobe = (guard == '0);
                    end else begin
                        start_step = 1'b1;
                    end
                end
            end
            CONVERT: begin
                // a pair's crossed reading stays on the same position
                if (count == '0) begin
                    if (crossed) begin
                        phase_next = TRACK;
                        count_next = WIDTH'(SETTLE_CYCLES - 1);
                    end else begin
                        start_step = 1'b1;
                    end
                end
            end
            default: begin
                phase_next = BREAK;
                count_next = WIDTH'(BREAK_CYCLES - 1);
            end
        endcase

        if (strobe) begin
            phase_next = CONVERT;
            count_next = WIDTH'(CONVERT_CYCLES - 1);
        end

        // the flip waits for the edge after the strobe, so the swap switches never move while the
        // sampler opens
        if (sample && pairing) begin
            crossed_next = !crossed;
            gap_next = GAP_WIDTH'(BREAK_CYCLES);
        end

        // swap is read where a step starts, so a change of it never splits a pair
        if (start_step) begin
            position_next = chosen;
            requested_next = 1'b1;
            pairing_next = swap;
            if (chosen != position) begin
                phase_next = BREAK;
                count_next = WIDTH'(BREAK_CYCLES - 1);
            end else begin
                phase_next = TRACK;
                count_next = WIDTH'(SETTLE_CYCLES - 1);
            end
        end
    end

    // state and strobe, cleared by the synchronised reset; zero is on or about to close, so its
    // track window runs from here
    always_ff @(posedge clk) begin
        if (!rst_sync_n) begin
            phase <= TRACK;
            count <= WIDTH'(SETTLE_CYCLES - 1);
            guard <= WIDTH'(GUARD_CYCLES);
            position <= ZERO;
            requested <= 1'b0;
            pairing <= 1'b0;
            crossed <= 1'b0;
            gap <= '0;
            sample <= 1'b0;
            sample_crossed <= 1'b0;
            sample_channel <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            guard <= guard_next;
            position <= position_next;
            requested <= requested_next;
            pairing <= pairing_next;
            crossed <= crossed_next;
            gap <= gap_next;
            sample <= strobe;
            if (strobe) begin
                sample_channel <= position;
                sample_crossed <= crossed;
            end
        end
    end

    // sense points, opened at once by rst_n
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            switch_on[7:0] <= '0;
        else if (!rst_sync_n || phase_next == BREAK)
            switch_on[7:0] <= '0;
        else
            switch_on[7:0] <= 8'((9'(1) << position_next) & ~ZERO_ON);
    end

    // crossed, likewise
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            swap_on[1] <= 1'b0;
        else
            swap_on[1] <= rst_sync_n && gap_next == '0 && crossed_next;
    end

    // rst_n held across a rising edge
    always_ff @(posedge clk or posedge rst_n) begin
        if (rst_n)
            held <= 1'b0;
        else
            held <= 1'b1;
    end

    // zero opens at once with the others, and a held reset closes it at the next edge, a whole
    // cycle later; after release it stays as it is until the synchronised reset ends. rst_n
    // itself stays off the data input, where a release just before an edge could close zero
    // after a break shorter than a cycle, so at power-up zero is known from the second edge
    assign switch_clear_n = rst_n | held;

    always_ff @(posedge clk or negedge switch_clear_n) begin
        if (!switch_clear_n)
            switch_on[8] <= 1'b0;
        else if (held)
            switch_on[8] <= 1'b1;
        else if (rst_sync_n)
            switch_on[8] <= phase_next != BREAK && position_next == ZERO;
    end

    // straight closes with zero
    always_ff @(posedge clk or negedge switch_clear_n) begin
        if (!switch_clear_n)
            swap_on[0] <= 1'b0;
        else if (held)
            swap_on[0] <= 1'b1;
        else if (rst_sync_n)
            swap_on[0] <= gap_next == '0 && !crossed_next;
    end

endmodule
