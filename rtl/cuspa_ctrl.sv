module cuspa_ctrl #(
    parameter int RESET_SLOTS = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [13:0] frame_len,
    input  logic        range,
    output logic        dac_en,
    output logic        int_rst,
    output logic        range_hi,
    output logic [13:0] count,
    output logic        count_valid,
    output logic        over_range
);

    localparam int SETTLE_BITS = $clog2(RESET_SLOTS + 1);
    localparam int RUN_LIMIT = 32;

    logic [SETTLE_BITS-1:0] settle;
    logic [13:0]            length_meta;
    logic [13:0]            length_sync;
    logic [13:0]            length_last;
    logic [13:0]            length_set;
    logic                   range_meta;
    logic                   range_sync;
    logic                   range_last;
    logic                   range_set;
    logic [13:0]            length;
    logic [13:0]            slot;
    logic [13:0]            tally;
    logic [5:0]             run;
    logic                   run_seen;
    logic                   last_over;

    logic        range_change;
    logic        drop;
    logic        reset_end;
    logic [13:0] total;
    logic        frame_end;
    logic        frame_start;
    logic        full;
    logic [5:0]  run_next;
    logic        run_over;
    logic        over;

    // a change of the synchronized range drops the frame in progress at once and runs the reset sequence again
    assign range_change = range_set != range_hi;
    assign drop         = range_change && !int_rst;

    // length stays 0 through reset and while idle, so no frame can end then
    assign reset_end   = int_rst && settle == SETTLE_BITS'(RESET_SLOTS) && !range_change;
    assign total       = tally + 14'(dac_en);
    assign frame_end   = length != 0 && slot == length - 14'd1;
    assign frame_start = int_rst ? reset_end : length == 0 || frame_end;
    assign full        = total == length;

    // Over range: a frame is flagged when it is full, or when it holds a run of RUN_LIMIT packets, which
    // no input below about 1.2 uA gives. The run counts across frame boundaries.
    assign run_next = !dac_en ? '0 : run == 6'(RUN_LIMIT) ? run : run + 6'd1;
    assign run_over = run_next == 6'(RUN_LIMIT);
    assign over     = full || run_seen || run_over;

    // pd is sampled on the rising edge, while the phase detector still holds the decision that the race in
    // the second half of the last slot made. A decision taken during reset, or on the edge that drops a frame
    // for a new range, is dropped, so the first packet can come no earlier than slot 1 of frame 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dac_en <= 1'b0;
        else
            dac_en <= pd && !int_rst && !range_change;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run      <= '0;
            run_seen <= 1'b0;
        end else begin
            run      <= run_next;
            run_seen <= !frame_start && (run_seen || run_over);
        end
    end

    // frame_len synchronizer
    // the pins are asynchronous to clk, and the bits of one change can land on either side of an edge, so one
    // sample can hold a mix of the old and the new length. after two flops per bit a value is taken only when
    // two consecutive samples agree, and a mix, which lasts one sample, never is. a length sampled at two
    // consecutive edges is used by frame starts from the fourth edge after the first.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            length_meta <= '0;
            length_sync <= '0;
            length_last <= '0;
            length_set  <= '0;
        end else begin
            length_meta <= frame_len;
            length_sync <= length_meta;
            length_last <= length_sync;
            if (length_sync == length_last)
                length_set <= length_sync;
        end
    end

    // range synchronizer, built as the one for frame_len
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            range_last <= 1'b0;
            range_set  <= 1'b0;
        end else begin
            range_meta <= range;
            range_sync <= range_meta;
            range_last <= range_sync;
            if (range_sync == range_last)
                range_set <= range_sync;
        end
    end

    // integrator reset
    // range_hi is loaded at the end of the first reset slot, one edge after INT_RST rises, so the analog blocks
    // switch with the integrator already in reset. A change that reaches the synchronizer later in the reset
    // starts the count again, so INT_RST always stays high for RESET_SLOTS slots after range_hi last moved.
    // After rst_n the synchronizer delivers a high range on the fourth edge, which makes that first reset five
    // slots longer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            int_rst  <= 1'b1;
            settle   <= '0;
            range_hi <= 1'b0;
        end else if (drop) begin
            int_rst <= 1'b1;
            settle  <= '0;
        end else if (int_rst) begin
            if (settle == '0) begin
                range_hi <= range_set;
                settle   <= SETTLE_BITS'(1);
            end else if (range_change) begin
                settle <= '0;
            end else if (reset_end) begin
                int_rst <= 1'b0;
            end else begin
                settle <= settle + 1'b1;
            end
        end
    end

    // the synchronized length is taken at every frame start, and on every slot while the length in use is 0,
    // so an idle counter picks up a new length as soon as it has passed the synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            length <= '0;
            slot   <= '0;
            tally  <= '0;
        end else if (drop) begin
            length <= '0;
            slot   <= '0;
            tally  <= '0;
        end else if (frame_start) begin
            length <= length_set;
            slot   <= '0;
            tally  <= '0;
        end else if (!int_rst) begin
            slot  <= slot + 14'd1;
            tally <= total;
        end
    end

    // frame result
    // a frame that ends on the edge of a drop is whole and is reported. The reset clears the flag carried into
    // the next frame, as rst_n does, because it also clears the charge left on the photodiode by an over-range.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count       <= '0;
            count_valid <= 1'b0;
            over_range  <= 1'b0;
            last_over   <= 1'b0;
        end else begin
            count_valid <= frame_end;
            if (frame_end) begin
                count      <= total;
                over_range <= over || last_over;
                last_over  <= over;
            end else if (int_rst) begin
                last_over <= 1'b0;
            end
        end
    end

endmodule
