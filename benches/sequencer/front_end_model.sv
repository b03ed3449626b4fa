`timescale 1ns/1ps

package front_end;

    localparam int ZERO = 8;
    localparam real GAIN = 4.0;
    localparam real FULL_SCALE = 0.8;

    // 0.1% of the 1.6 V differential output span
    localparam real TOLERANCE = 1.6e-3;

    // sense points, p leg minus n leg, alternating in sign so that a scan steps by up to full scale
    function automatic real differential(int position);
        case (position)
            0: return 0.50 - 0.30;
            1: return 0.30 - 0.50;
            2: return 0.46 - 0.34;
            3: return 0.33 - 0.47;
            4: return 0.40 - 0.40;
            5: return 0.49 - 0.31;
            6: return 0.36 - 0.44;
            7: return 0.42 - 0.38;
            default: return 0.0;
        endcase
    endfunction

    function automatic real settled_output(int position, bit crossed);
        return (crossed ? -GAIN : GAIN) * differential(position);
    endfunction

    function automatic int next_position(logic scan, logic [8:0] mask, logic [3:0] channel, int current);
        if (!scan)
            return (channel > ZERO) ? ZERO : int'(channel);
        for (int distance = 1; distance <= 9; distance++) begin
            if (mask[(current + distance) % 9])
                return (current + distance) % 9;
        end
        return ZERO;
    endfunction

    function automatic bit zero_requested(logic scan, logic [8:0] mask, logic [3:0] channel);
        return scan ? (mask[ZERO] || mask == 9'd0) : (channel >= ZERO);
    endfunction

endpackage

module front_end_model #(
    parameter int CONVERT_CYCLES = 14
) (
    input  logic       clk,
    input  logic [8:0] switch_on,
    input  logic [1:0] swap_on,
    input  logic       sample,
    output logic       converting,
    output real        held
);

    import front_end::*;

    // closed-loop time constant and differential slew of the Verilog-A model at tt, from
    // `signoff sim signoff/alcentro.toml model --corner tt`: bw_model_mhz = 18.809 gives 8.46 ns,
    // and i_tail / c_c = 50.0 uA / 0.509 pF gives 98.3 V/us
    localparam real TAU_NS = 8.46;
    localparam real SLEW_V_PER_NS = 0.0983;

    // a floating sig settles to the amplifier's input through r_in (9.9 kOhm) and the 0.3 pF on it
    localparam real FLOAT_TAU_NS = 3.0;

    // the returning 1 pF steps the output by 0.77 of the difference, as the design review estimates
    localparam real KICK = 0.77;

    localparam real STEP_NS = 0.2;

    real amplifier_input = 0.0;
    real amplifier_output = 0.0;
    real follow = 1.0 - $exp(-STEP_NS / TAU_NS);
    real drift = 1.0 - $exp(-STEP_NS / FLOAT_TAU_NS);
    real total;
    real change;
    int closed;
    int remaining = 0;

    initial
        held = 0.0;

    // mux and crossing; both swap switches on short the legs
    always @(switch_on or swap_on) begin
        total = 0.0;
        closed = 0;
        for (int position = 0; position <= ZERO; position++) begin
            if (switch_on[position] === 1'b1) begin
                total += differential(position);
                closed++;
            end
        end
        if (swap_on === 2'b10)
            total = -total;
        else if (swap_on === 2'b11)
            total = 0.0;
        else if (swap_on !== 2'b01)
            closed = 0;
    end

    // amplifier
    always #(STEP_NS) begin
        if (!$isunknown(switch_on) && !$isunknown(swap_on)) begin
            if (closed == 0)
                amplifier_input -= amplifier_input * drift;
            else
                amplifier_input = total / closed;
        end
        change = (GAIN * amplifier_input - amplifier_output) * follow;
        if (change > SLEW_V_PER_NS * STEP_NS)
            change = SLEW_V_PER_NS * STEP_NS;
        else if (change < -SLEW_V_PER_NS * STEP_NS)
            change = -SLEW_V_PER_NS * STEP_NS;
        amplifier_output += change;
    end

    // adc sampling
    always @(posedge sample) begin
        if (sample === 1'b1) begin
            held = amplifier_output;
            remaining = CONVERT_CYCLES;
        end
    end

    // adc conversion; the capacitor comes back at the opposite full scale
    always @(posedge clk) begin
        if (remaining > 0) begin
            remaining--;
            if (remaining == 0)
                amplifier_output += KICK * ((held >= 0.0 ? -FULL_SCALE : FULL_SCALE) - amplifier_output);
        end
    end

    assign converting = (remaining > 0);

endmodule
