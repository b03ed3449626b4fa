`timescale 1ns/1ps

// the sequencer and the ADC's conversion timer, as one d_cosim instance: Icarus runs once a process
module front_logic #(
    parameter int CONVERT_CYCLES = 14
) (
    input  logic [16:0] in,
    output logic [18:0] out
);

    logic clk, rst_n, swap, scan, sample, sample_crossed;
    logic [8:0] mask, switch_on;
    logic [1:0] swap_on;
    logic [3:0] channel, sample_channel;
    // the ADC is not reset by the sequencer's reset
    logic [3:0] remaining = '0;
    logic converting, busy;

    assign {clk, rst_n, swap, scan, mask, channel} = in;

    alcentro_sequencer sequencer (
        .clk, .rst_n, .swap, .scan, .mask, .channel,
        .switch_on, .swap_on, .sample, .sample_crossed, .sample_channel
    );

    // the ADC samples at the strobe's rising edge and keeps its capacitors off the output
    // for CONVERT_CYCLES cycles from it
    always_ff @(posedge clk)
        if (sample)
            remaining <= 4'(CONVERT_CYCLES - 1);
        else if (remaining != 0)
            remaining <= remaining - 4'd1;

    // an unknown strobe before the first clock edge takes no sample
    assign converting = (sample === 1'b1) || (remaining != 0);

    // the conversion uses the capacitors from the second to the last but one cycle, so the held
    // sample stands alone for the rest of the strobe cycle and no reset switch meets a sampling switch
    assign busy = remaining > 4'd1;

    assign out = {switch_on, swap_on, sample, sample_crossed, sample_channel, converting, busy};

endmodule
