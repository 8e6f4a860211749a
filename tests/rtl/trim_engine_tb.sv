// Trim engine testbench

`timescale 1ns / 1ps

module trim_engine_tb;

    localparam int RAIL_MV = 2900;
    localparam int FLAG_DELAY_NS = 1300;
    localparam int SEARCH_TIMEOUT_CYCLES = 4000;

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       start = 1'b0;
    logic       flag;
    logic [4:0] scode;
    logic       force_mode;
    logic       done;
    logic       fail;

    int offset_mv = 0;
    bit inverted = 1'b0;
    int failures = 0;
    int searches = 0;

    trim_engine dut (
        .clk(clk),
        .reset_n(reset_n),
        .start(start),
        .flag(flag),
        .scode(scode),
        .force_mode(force_mode),
        .done(done),
        .fail(fail)
    );

    always #50 clk = ~clk;

    // Search trip of the macro stand-in, half-LSB segment shorted
    function automatic int trip_mv(input int code, input int offset);
        return 2702 + 12 * code + offset;
    endfunction

    // Decide after the macro's own delay
    always @(scode or offset_mv or inverted)
        flag <= #(FLAG_DELAY_NS) (trip_mv(scode, offset_mv) < RAIL_MV) ^ inverted;

    // Record a failure
    task automatic report_failure(input string message);
        failures++;
        $display("FAIL offset %0d mV: %s", offset_mv, message);
    endtask

    // Run one search and compare with the expected code
    task automatic run_search(input int offset);
        int expected_code;
        bit expected_fail;
        int cycles;

        offset_mv = offset;
        expected_code = 0;
        for (int code = 0; code < 32; code++)
            if (trip_mv(code, offset) < RAIL_MV)
                expected_code = code;
        expected_fail = (trip_mv(0, offset) >= RAIL_MV) || (expected_code == 31);

        repeat (20) @(posedge clk);
        start = 1'b1;
        cycles = 0;
        while (!force_mode && cycles < 10) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (!force_mode || done || fail)
            report_failure("search did not start");

        // Keep force high and done low until the result
        while (force_mode && cycles < SEARCH_TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles++;
            if (force_mode == done)
                report_failure("force and done overlap");
        end
        start = 1'b0;
        searches++;

        if (cycles >= SEARCH_TIMEOUT_CYCLES)
            report_failure("search did not finish");
        else if (scode !== 5'(expected_code) || fail !== expected_fail)
            report_failure($sformatf("code %0d fail %0b, expected code %0d fail %0b",
                                     scode, fail, expected_code, expected_fail));

        // Hold the result while idle
        repeat (200) @(posedge clk);
        #1;
        if (scode !== 5'(expected_code) || !done || force_mode)
            report_failure("result not held after the search");
    endtask

    initial begin
        // Check the outputs in reset
        #330;
        if ({scode, force_mode, done, fail} !== 8'b0)
            report_failure($sformatf("outputs %b in reset", {scode, force_mode, done, fail}));
        reset_n = 1'b1;
        repeat (10) @(posedge clk);
        #1;
        if ({scode, force_mode, done, fail} !== 8'b0)
            report_failure("outputs changed without start");

        // Sweep the trip offset
        $display("sweeping the trip offset from -250 to +250 mV");
        for (int offset = -250; offset <= 250; offset++) begin
            run_search(offset);
            if (offset % 50 == 0)
                $display("offset %0d mV: code %0d fail %0b", offset, scode, fail);
        end

        // Ignore a second start edge during a search
        $display("checking a start edge during a search");
        offset_mv = 0;
        start = 1'b1;
        repeat (300) @(posedge clk);
        start = 1'b0;
        repeat (10) @(posedge clk);
        start = 1'b1;
        repeat (2000) @(posedge clk);
        #1;
        if (!done || force_mode || scode !== 5'd16 || fail)
            report_failure("second start edge disturbed the search");
        start = 1'b0;

        // Fail a flag of the wrong polarity
        $display("checking a flag of the wrong polarity");
        inverted = 1'b1;
        repeat (20) @(posedge clk);
        start = 1'b1;
        repeat (2400) @(posedge clk);
        #1;
        if (!done || force_mode || !fail)
            report_failure("wrong flag polarity passed the check");
        start = 1'b0;
        inverted = 1'b0;

        // Clear the result on reset
        reset_n = 1'b0;
        #1;
        if ({scode, force_mode, done, fail} !== 8'b0)
            report_failure("reset did not clear the outputs");

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "trim engine test failed");
        $finish;
    end

endmodule
