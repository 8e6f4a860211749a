// Trim search engine

`timescale 1ns / 1ps

// The search port is named force_mode, because force is a reserved word in
// Verilog. The macro and the wrapper still call the net force.
module trim_engine (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       target,
    input  logic       flag,
    input  logic       flag_ov,
    output logic [4:0] scode,
    output logic       force_mode,
    output logic       done,
    output logic       fail
);

    localparam int SETTLE_CYCLES = 160;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        CHECK_BELOW,
        CHECK_ABOVE
    } state_t;

    state_t     state;
    logic [7:0] count;
    logic [4:0] trial_bit;
    logic       flag_below;
    logic       settled;
    logic [4:0] kept_code;
    logic       target_kept;
    logic       selected_flag;

    logic flag_meta, flag_sync;
    logic flag_ov_meta, flag_ov_sync;
    logic target_meta, target_sync;
    logic start_meta, start_sync, start_last;
    logic start_rise;

    // Synchronise the flags, target and start
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flag_meta    <= 1'b0;
            flag_sync    <= 1'b0;
            flag_ov_meta <= 1'b0;
            flag_ov_sync <= 1'b0;
            target_meta  <= 1'b0;
            target_sync  <= 1'b0;
            start_meta   <= 1'b0;
            start_sync   <= 1'b0;
            start_last   <= 1'b0;
        end else begin
            flag_meta    <= flag;
            flag_sync    <= flag_meta;
            flag_ov_meta <= flag_ov;
            flag_ov_sync <= flag_ov_meta;
            target_meta  <= target;
            target_sync  <= target_meta;
            start_meta   <= start;
            start_sync   <= start_meta;
            start_last   <= start_sync;
        end
    end

    // A search starts on a rising edge of start, so start held high through
    // reset runs exactly one search. An edge during a search is ignored.
    assign start_rise = start_sync && !start_last;

    // Take target with the start edge and hold it to the end of the search,
    // so that a change of target during a search cannot mix the flags of the
    // two trips. It passes the same two registers as start, so the tester
    // sets it no later than start.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            target_kept <= 1'b0;
        else if (state == IDLE && start_rise)
            target_kept <= target_sync;
    end

    assign selected_flag = target_kept ? flag_ov_sync : flag_sync;

    assign settled   = (count == 8'(SETTLE_CYCLES - 1));
    assign kept_code = selected_flag ? scode : (scode & ~trial_bit);

    // Search and check
    // The check skips the result c and c + 1, because one of them lies within
    // half an LSB of the rail, where the comparator does not resolve. It
    // measures c - 1, which must pass, and c + 2, which must not.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            count      <= '0;
            trial_bit  <= '0;
            flag_below <= 1'b0;
            scode      <= '0;
            force_mode <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            count <= settled ? '0 : count + 8'd1;

            case (state)
                IDLE: begin
                    count <= '0;
                    if (start_rise) begin
                        state      <= SEARCH;
                        trial_bit  <= 5'b10000;
                        scode      <= 5'b10000;
                        force_mode <= 1'b1;
                        done       <= 1'b0;
                        fail       <= 1'b0;
                    end
                end

                // Keep the trial bit while the rail is above the trip
                // Codes 0 and 31 are the saturated ends of the search and fail
                // without a check.
                SEARCH: begin
                    if (settled) begin
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit != 5'b00001) begin
                            scode <= kept_code | (trial_bit >> 1);
                        end else if (kept_code == 5'd0 || kept_code == 5'd31) begin
                            scode      <= kept_code;
                            state      <= IDLE;
                            force_mode <= 1'b0;
                            done       <= 1'b1;
                            fail       <= 1'b1;
                        end else begin
                            scode <= kept_code - 5'd1;
                            state <= CHECK_BELOW;
                        end
                    end
                end

                // Check the code below the result, which must pass
                // A result of 30 stops here. Its upper neighbour 31 was the
                // last search trial and can sit within half an LSB of the rail.
                CHECK_BELOW: begin
                    if (settled) begin
                        flag_below <= selected_flag;
                        if (scode == 5'd29) begin
                            scode      <= 5'd30;
                            state      <= IDLE;
                            force_mode <= 1'b0;
                            done       <= 1'b1;
                            fail       <= !selected_flag;
                        end else begin
                            scode <= scode + 5'd3;
                            state <= CHECK_ABOVE;
                        end
                    end
                end

                // Check two codes above the result, which must not pass
                CHECK_ABOVE: begin
                    if (settled) begin
                        scode      <= scode - 5'd2;
                        state      <= IDLE;
                        force_mode <= 1'b0;
                        done       <= 1'b1;
                        fail       <= !flag_below || selected_flag;
                    end
                end
            endcase
        end
    end

endmodule
