`timescale 1ns / 1ps

// d_cosim maps one node list onto each vector, highest bit first
module cuspa_ctrl_cosim #(
    parameter int RESET_SLOTS = 256
) (
    input  wire [17:0] pins_in,
    output wire [18:0] pins_out
);

    wire [13:0] count;
    wire        dac_en, int_rst, range_hi, count_valid, over_range;

    cuspa_ctrl #(.RESET_SLOTS(RESET_SLOTS)) ctrl (
        .clk        (pins_in[17]),
        .rst_n      (pins_in[16]),
        .pd         (pins_in[15]),
        .range      (pins_in[14]),
        .frame_len  (pins_in[13:0]),
        .dac_en     (dac_en),
        .int_rst    (int_rst),
        .range_hi   (range_hi),
        .count      (count),
        .count_valid(count_valid),
        .over_range (over_range)
    );

    assign pins_out = {dac_en, int_rst, range_hi, count_valid, over_range, count};

endmodule
