// Trim search engine

`timescale 1ns / 1ps

// The search port is named force_mode, because force is a reserved word in
// Verilog. The macro and the wrapper still call the net force.
module trim_engine (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       flag,
    output logic [4:0] scode,
    output logic       force_mode,
    output logic       done,
    output logic       fail
);

    localparam int SETTLE_CYCLES = 160;

    // The check re-measures codes whose trip can lie within the search's own
    // resolution, where the comparator slews for tens of microseconds, so it
    // waits four times as long.
    localparam int CHECK_CYCLES = 640;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        CHECK_AT,
        CHECK_ABOVE
    } state_t;

    state_t     state;
    logic [9:0] count;
    logic [4:0] trial_bit;
    logic       flag_at;
    logic       settled;
    logic [4:0] kept_code;

    logic flag_meta, flag_sync;
    logic start_meta, start_sync, start_last;
    logic start_rise;

    // Synchronise flag and start
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flag_meta  <= 1'b0;
            flag_sync  <= 1'b0;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            flag_meta  <= flag;
            flag_sync  <= flag_meta;
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    // A search starts on a rising edge of start, so start held high through
    // reset runs exactly one search. An edge during a search is ignored.
    assign start_rise = start_sync && !start_last;

    assign settled   = (state == CHECK_AT || state == CHECK_ABOVE)
                     ? (count == 10'(CHECK_CYCLES - 1))
                     : (count == 10'(SETTLE_CYCLES - 1));
    assign kept_code = flag_sync ? scode : (scode & ~trial_bit);

    // Search and check
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            count      <= '0;
            trial_bit  <= '0;
            flag_at    <= 1'b0;
            scode      <= '0;
            force_mode <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            count <= settled ? '0 : count + 10'd1;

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
                SEARCH: begin
                    if (settled) begin
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit == 5'b00001) begin
                            scode <= kept_code;
                            state <= CHECK_AT;
                        end else begin
                            scode <= kept_code | (trial_bit >> 1);
                        end
                    end
                end

                // Check the result, which must pass
                CHECK_AT: begin
                    if (settled) begin
                        flag_at <= flag_sync;
                        if (scode == 5'd31) begin
                            state      <= IDLE;
                            force_mode <= 1'b0;
                            done       <= 1'b1;
                            fail       <= 1'b1;
                        end else begin
                            scode <= scode + 5'd1;
                            state <= CHECK_ABOVE;
                        end
                    end
                end

                // Check the next code up, which must fail
                CHECK_ABOVE: begin
                    if (settled) begin
                        scode      <= scode - 5'd1;
                        state      <= IDLE;
                        force_mode <= 1'b0;
                        done       <= 1'b1;
                        fail       <= !flag_at || flag_sync;
                    end
                end
            endcase
        end
    end

endmodule
