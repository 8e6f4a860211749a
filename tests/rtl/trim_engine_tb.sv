// Trim engine testbench

`timescale 1ns / 1ps

module trim_engine_tb;

    localparam int RAIL_MV = 2900;
    localparam int LSB_MV = 12;
    localparam int FLAG_DELAY_NS = 1300;
    localparam int BAND_MV = 2;
    localparam int SETTLE_CYCLES = 160;
    localparam int TRIALS = 5;
    localparam int SEARCH_TIMEOUT_CYCLES = 3000;
    localparam int FLAG_SEED = 2900;

    typedef enum {
        IDEAL,
        UNDECIDED,
        STUCK_HIGH,
        STUCK_LOW,
        INVERTED
    } comparator_t;

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       start = 1'b0;
    logic       flag = 1'b0;
    logic [4:0] scode;
    logic       force_mode;
    logic       done;
    logic       fail;

    comparator_t comparator = IDEAL;
    int          offset_mv = 0;
    int unsigned flag_seed = FLAG_SEED;
    int unsigned flag_token = 0;
    int          random_flags = 0;
    int          late_flags = 0;
    int          chattering_flags = 0;

    int result_code;
    bit result_fail;
    int force_cycles;
    int applied[$];

    string case_name;
    int    case_searches;
    int    case_failures;
    string summary[$];
    int    failed_cases = 0;
    int    failures = 0;
    int    searches = 0;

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
        return 2702 + LSB_MV * code + offset;
    endfunction

    // Pick the last code whose trip is below the rail
    function automatic int exact_code(input int offset);
        int found = 0;
        for (int code = 0; code < 32; code++)
            if (trip_mv(code, offset) < RAIL_MV)
                found = code;
        return found;
    endfunction

    // Apply the check rules to a clean comparator
    function automatic bit expected_fail(input int code, input int offset);
        if (code == 0 || code == 31)
            return 1'b1;
        if (trip_mv(code - 1, offset) >= RAIL_MV)
            return 1'b1;
        return code <= 29 && trip_mv(code + 2, offset) < RAIL_MV;
    endfunction

    // List the codes applied after the trials
    function automatic string expected_tail(input int code);
        if (code == 0)
            return " 0";
        if (code == 31)
            return "";
        if (code == 30)
            return " 29 30";
        return $sformatf(" %0d %0d %0d", code - 1, code + 2, code);
    endfunction

    function automatic int check_count(input int code);
        if (code == 0 || code == 31)
            return 0;
        return code == 30 ? 1 : 2;
    endfunction

    // Drive flag from the comparator model
    // Each code change takes a new token, and a pending decision whose token
    // is stale is dropped. Without that, a late decision for an undecided code
    // would land on the next trial, which the model must not disturb.
    task automatic decide_flag(input int unsigned token);
        int margin;
        bit level;

        margin = RAIL_MV - trip_mv(scode, offset_mv);
        case (comparator)
            STUCK_HIGH: level = 1'b1;
            STUCK_LOW:  level = 1'b0;
            INVERTED:   level = margin <= 0;
            default:    level = margin > 0;
        endcase

        if (comparator != UNDECIDED || margin > BAND_MV || margin < -BAND_MV) begin
            #(FLAG_DELAY_NS);
            if (token == flag_token)
                flag = level;
            return;
        end

        // Leave the band undecided
        case ($urandom(flag_seed) % 3)
            0: begin
                random_flags++;
                #(FLAG_DELAY_NS);
                if (token == flag_token)
                    flag = $urandom(flag_seed) % 2;
            end
            1: begin
                late_flags++;
                #(20000 + $urandom(flag_seed) % 20000);
                if (token == flag_token)
                    flag = $urandom(flag_seed) % 2;
            end
            default: begin
                chattering_flags++;
                while (token == flag_token) begin
                    #(200 + $urandom(flag_seed) % 2800);
                    if (token == flag_token)
                        flag = $urandom(flag_seed) % 2;
                end
            end
        endcase
    endtask

    always @(scode or offset_mv or comparator) begin
        flag_token++;
        fork
            decide_flag(flag_token);
        join_none
    end

    // Track cases
    task automatic begin_case(input string name);
        case_name = name;
        case_searches = 0;
        case_failures = 0;
        $display("== %s", name);
    endtask

    task automatic end_case();
        summary.push_back($sformatf("%-38s %4d searches %4d failed checks  %s", case_name,
                                    case_searches, case_failures,
                                    case_failures == 0 ? "pass" : "MISS"));
        if (case_failures != 0)
            failed_cases++;
    endtask

    task automatic report_failure(input string message);
        failures++;
        case_failures++;
        $display("MISS [%s] offset %0d mV: %s", case_name, offset_mv, message);
    endtask

    // Run one search and check its sequence
    // drift_mv moves the trip after drift_cycle cycles of force, to disturb
    // the check without touching the search.
    task automatic run_search(input int offset, input int drift_mv = 0,
                              input int drift_cycle = 0);
        int cycles;
        string tail;

        offset_mv = offset;
        applied.delete();
        force_cycles = 0;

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

        // Record each code applied while force is high
        while (force_mode && cycles < SEARCH_TIMEOUT_CYCLES) begin
            if (applied.size() == 0 || applied[$] != scode)
                applied.push_back(scode);
            if (drift_mv != 0 && force_cycles == drift_cycle)
                offset_mv = offset + drift_mv;
            @(posedge clk);
            #1;
            cycles++;
            force_cycles++;
            if (force_mode == done)
                report_failure("force and done overlap");
        end
        start = 1'b0;
        searches++;
        case_searches++;
        result_code = scode;
        result_fail = fail;
        if (applied[$] != scode)
            applied.push_back(scode);

        if (cycles >= SEARCH_TIMEOUT_CYCLES) begin
            report_failure("search did not finish");
            return;
        end

        // Compare the checked codes and the time under force
        tail = "";
        for (int index = TRIALS; index < applied.size(); index++)
            tail = {tail, $sformatf(" %0d", applied[index])};
        if (applied.size() < TRIALS || tail != expected_tail(result_code))
            report_failure($sformatf("code %0d applied%s after the trials, expected%s",
                                     result_code, tail, expected_tail(result_code)));
        if (force_cycles != SETTLE_CYCLES * (TRIALS + check_count(result_code)))
            report_failure($sformatf("force high for %0d cycles at code %0d",
                                     force_cycles, result_code));

        // Hold the result while idle
        repeat (200) @(posedge clk);
        #1;
        if (scode !== 5'(result_code) || fail !== result_fail || !done || force_mode)
            report_failure("result not held after the search");
    endtask

    task automatic count_force(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (force_mode)
                force_cycles++;
        end
    endtask

    task automatic expect_result(input int code, input bit code_fail);
        if (result_code != code || result_fail != code_fail)
            report_failure($sformatf("code %0d fail %0b, expected code %0d fail %0b",
                                     result_code, result_fail, code, code_fail));
    endtask

    initial begin
        // Check the outputs in reset
        begin_case("outputs in reset");
        #330;
        if ({scode, force_mode, done, fail} !== 8'b0)
            report_failure($sformatf("outputs %b in reset", {scode, force_mode, done, fail}));
        reset_n = 1'b1;
        repeat (10) @(posedge clk);
        #1;
        if ({scode, force_mode, done, fail} !== 8'b0)
            report_failure("outputs changed without start");
        end_case();

        // Sweep the trip offset with a clean comparator
        begin_case("clean comparator, -250 to +250 mV");
        for (int offset = -250; offset <= 250; offset++) begin
            run_search(offset);
            expect_result(exact_code(offset), expected_fail(exact_code(offset), offset));
            if (offset % 50 == 0)
                $display("offset %0d mV: code %0d fail %0b", offset, result_code, result_fail);
        end
        end_case();

        // Check the DR5 limits
        begin_case("DR5 limits, +-170 pass, +-200 fail");
        run_search(-200);
        expect_result(31, 1'b1);
        run_search(200);
        expect_result(0, 1'b1);
        run_search(-170);
        expect_result(30, 1'b0);
        run_search(170);
        expect_result(2, 1'b0);
        end_case();

        // Sweep with a comparator that does not resolve near balance
        begin_case("undecided within 2 mV, -170 to +170 mV");
        comparator = UNDECIDED;
        for (int offset = -170; offset <= 170; offset++) begin
            int margin;

            run_search(offset);
            margin = RAIL_MV - trip_mv(result_code, offset);
            if (!done || result_fail || margin > LSB_MV + BAND_MV || margin < -LSB_MV - BAND_MV)
                report_failure($sformatf("code %0d fail %0b, trip %0d mV from the rail",
                                         result_code, result_fail, -margin));
            if (result_code != exact_code(offset))
                $display("offset %0d mV: code %0d, one from %0d, passed",
                         offset, result_code, exact_code(offset));
            else if (offset % 50 == 0)
                $display("offset %0d mV: code %0d fail %0b", offset, result_code, result_fail);
        end
        $display("undecided decisions: %0d random, %0d late, %0d chattering",
                 random_flags, late_flags, chattering_flags);
        if (random_flags == 0 || late_flags == 0 || chattering_flags == 0)
            report_failure("the band was not exercised in every mode");
        end_case();

        // Fail the saturated ends with the same comparator
        begin_case("undecided, saturated ends");
        for (int offset = 190; offset <= 250; offset += 5) begin
            run_search(-offset);
            expect_result(31, 1'b1);
            run_search(offset);
            expect_result(0, 1'b1);
        end
        end_case();

        // Fail a stuck flag
        begin_case("flag stuck high and stuck low");
        comparator = STUCK_HIGH;
        run_search(0);
        expect_result(31, 1'b1);
        comparator = STUCK_LOW;
        run_search(0);
        expect_result(0, 1'b1);
        end_case();

        // Fail a flag of the wrong polarity
        begin_case("flag of the wrong polarity");
        comparator = INVERTED;
        run_search(0);
        expect_result(0, 1'b1);
        end_case();

        // Move the trip between the search and the check
        begin_case("trip moved during the check");
        comparator = IDEAL;
        run_search(0, 30, SETTLE_CYCLES * TRIALS);
        expect_result(16, 1'b1);
        run_search(0, -40, SETTLE_CYCLES * TRIALS);
        expect_result(16, 1'b1);
        run_search(-170, 20, SETTLE_CYCLES * TRIALS);
        expect_result(30, 1'b1);
        run_search(0, 30, SETTLE_CYCLES * (TRIALS + 2));
        expect_result(16, 1'b0);
        end_case();

        // Ignore a second start edge during a search
        begin_case("start edge during a search");
        offset_mv = 0;
        force_cycles = 0;
        repeat (20) @(posedge clk);
        start = 1'b1;
        count_force(300);
        start = 1'b0;
        count_force(10);
        start = 1'b1;
        case_searches++;
        searches++;
        count_force(2100);
        if (!done || force_mode || scode !== 5'd16 || fail)
            report_failure("second start edge disturbed the search");
        if (force_cycles != SETTLE_CYCLES * (TRIALS + 2))
            report_failure($sformatf("force high for %0d cycles", force_cycles));
        start = 1'b0;
        end_case();

        // Clear the result on reset
        begin_case("reset after a search");
        reset_n = 1'b0;
        #1;
        if ({scode, force_mode, done, fail} !== 8'b0)
            report_failure("reset did not clear the outputs");
        end_case();

        // Print the summary
        $display("");
        $display("summary");
        foreach (summary[index])
            $display("  %s", summary[index]);
        $display("searches = %0d", searches);
        $display("failed checks = %0d", failures);
        if (failures != 0)
            $fatal(1, "trim engine test FAILED in %0d of %0d cases", failed_cases, summary.size());
        $display("trim engine test PASSED, %0d cases", summary.size());
        $finish;
    end

endmodule
