// Trim engine testbench

`timescale 1ns / 1ps

module trim_engine_tb;

    localparam int RAIL_MV = 2900;
    localparam int RAIL_OV_MV = 3500;
    localparam int TRIP_CODE0_MV = 2702;
    localparam int TRIP_OV_CODE0_MV = 3302;
    localparam int LSB_MV = 12;
    localparam int FLAG_DELAY_NS = 1300;
    localparam int BAND_MV = 2;
    localparam int SETTLE_CYCLES = 160;
    localparam int TRIALS = 5;
    localparam int SEARCH_TIMEOUT_CYCLES = 3000;
    localparam int FLAG_SEED = 2900;
    localparam int NOISE_SEED = 3500;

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
    logic       target = 1'b0;
    logic       flag = 1'b0;
    logic       flag_ov = 1'b0;
    logic [4:0] scode;
    logic       force_mode;
    logic       done;
    logic       fail;

    // The channel under search sets the rail and takes the comparator model.
    // The other channel's flag sits at its clean level for that rail (flag
    // high at 3.50 V, flag_ov low at 2.90 V), or toggles when other_noisy is
    // set, so an engine that reads the wrong flag ends at a saturated code.
    bit          channel = 1'b0;
    bit          other_noisy = 1'b0;
    comparator_t comparator = IDEAL;
    int          offset_mv = 0;
    int unsigned flag_seed = FLAG_SEED;
    int unsigned noise_seed = NOISE_SEED;
    int unsigned flag_token = 0;
    int          random_flags = 0;
    int          late_flags = 0;
    int          chattering_flags = 0;
    int          other_toggles = 0;

    // Cycles of force after which target is inverted, in the first trial,
    // a later trial, the lower check and the upper check
    int flip_cycles[4] = '{2, SETTLE_CYCLES * 2 + 17, SETTLE_CYCLES * TRIALS + 5,
                           SETTLE_CYCLES * (TRIALS + 1) + 80};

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
        .target(target),
        .flag(flag),
        .flag_ov(flag_ov),
        .scode(scode),
        .force_mode(force_mode),
        .done(done),
        .fail(fail)
    );

    always #50 clk = ~clk;

    function automatic string channel_name(input bit searched);
        return searched ? "overvoltage" : "lockout";
    endfunction

    // Search trip of the macro stand-in, half-LSB segment shorted
    function automatic int trip_mv(input int code, input int offset);
        return (channel ? TRIP_OV_CODE0_MV : TRIP_CODE0_MV) + LSB_MV * code + offset;
    endfunction

    function automatic int margin_mv(input int code, input int offset);
        return (channel ? RAIL_OV_MV : RAIL_MV) - trip_mv(code, offset);
    endfunction

    // Pick the last code whose trip is below the rail
    function automatic int exact_code(input int offset);
        int found = 0;
        for (int code = 0; code < 32; code++)
            if (margin_mv(code, offset) > 0)
                found = code;
        return found;
    endfunction

    // Apply the check rules to a clean comparator
    function automatic bit expected_fail(input int code, input int offset);
        if (code == 0 || code == 31)
            return 1'b1;
        if (margin_mv(code - 1, offset) <= 0)
            return 1'b1;
        return code <= 29 && margin_mv(code + 2, offset) > 0;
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

    // Drive the searched channel's flag from the comparator model
    // Each code change takes a new token, and a pending decision whose token
    // is stale is dropped. Without that, a late decision for an undecided code
    // would land on the next trial, which the model must not disturb.
    task automatic set_searched_flag(input bit searched, input bit level);
        if (searched)
            flag_ov = level;
        else
            flag = level;
    endtask

    task automatic decide_flag(input int unsigned token);
        int margin;
        bit level;
        bit searched;

        searched = channel;
        margin = margin_mv(scode, offset_mv);
        case (comparator)
            STUCK_HIGH: level = 1'b1;
            STUCK_LOW:  level = 1'b0;
            INVERTED:   level = margin <= 0;
            default:    level = margin > 0;
        endcase

        if (comparator != UNDECIDED || margin > BAND_MV || margin < -BAND_MV) begin
            #(FLAG_DELAY_NS);
            if (token == flag_token)
                set_searched_flag(searched, level);
            return;
        end

        // Leave the band undecided
        case ($urandom(flag_seed) % 3)
            0: begin
                random_flags++;
                #(FLAG_DELAY_NS);
                if (token == flag_token)
                    set_searched_flag(searched, $urandom(flag_seed) % 2);
            end
            1: begin
                late_flags++;
                #(20000 + $urandom(flag_seed) % 20000);
                if (token == flag_token)
                    set_searched_flag(searched, $urandom(flag_seed) % 2);
            end
            default: begin
                chattering_flags++;
                while (token == flag_token) begin
                    #(200 + $urandom(flag_seed) % 2800);
                    if (token == flag_token)
                        set_searched_flag(searched, $urandom(flag_seed) % 2);
                end
            end
        endcase
    endtask

    always @(scode or offset_mv or comparator or channel) begin
        flag_token++;
        fork
            decide_flag(flag_token);
        join_none
    end

    // Hold the other channel's flag at its clean level
    always @(channel or other_noisy) begin
        if (!other_noisy) begin
            if (channel)
                flag = 1'b1;
            else
                flag_ov = 1'b0;
        end
    end

    // Toggle the other channel's flag at random while other_noisy is set
    always begin
        #(200 + $urandom(noise_seed) % 2800);
        if (other_noisy) begin
            other_toggles++;
            if (channel)
                flag = !flag;
            else
                flag_ov = !flag_ov;
        end
    end

    // Track cases
    task automatic begin_case(input string name);
        case_name = name;
        case_searches = 0;
        case_failures = 0;
        $display("== %s", name);
    endtask

    task automatic end_case();
        summary.push_back($sformatf("%-52s %4d searches %4d failed checks  %s", case_name,
                                    case_searches, case_failures,
                                    case_failures == 0 ? "pass" : "MISS"));
        if (case_failures != 0)
            failed_cases++;
    endtask

    task automatic report_failure(input string message);
        failures++;
        case_failures++;
        $display("MISS [%s] %s offset %0d mV: %s", case_name, channel_name(channel), offset_mv, message);
    endtask

    // Run one search and check its sequence
    // target is set together with start, and inverted while the result is
    // held, so every search also checks that target is taken at the start
    // edge. drift_mv moves the trip after drift_cycle cycles of force, to
    // disturb the check without touching the search. flip_cycle inverts
    // target after that many cycles of force, which must change nothing.
    task automatic run_search(input int offset, input int drift_mv = 0,
                              input int drift_cycle = 0, input int flip_cycle = -1);
        int cycles;
        string tail;

        offset_mv = offset;
        applied.delete();
        force_cycles = 0;

        repeat (20) @(posedge clk);
        target = channel;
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
            if (force_cycles == flip_cycle)
                target = !channel;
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

        // Hold the result while idle, with target inverted
        target = !channel;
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

    // Select a channel with a clean comparator
    task automatic use_channel(input bit searched);
        channel = searched;
        comparator = IDEAL;
        other_noisy = 1'b0;
        offset_mv = 0;
        repeat (20) @(posedge clk);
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

        for (int searched = 0; searched < 2; searched++) begin
            use_channel(searched);

            // Sweep the trip offset with a clean comparator
            begin_case({channel_name(channel), ": clean comparator, -250 to +250 mV"});
            for (int offset = -250; offset <= 250; offset++) begin
                run_search(offset);
                expect_result(exact_code(offset), expected_fail(exact_code(offset), offset));
                if (offset % 50 == 0)
                    $display("offset %0d mV: code %0d fail %0b", offset, result_code, result_fail);
            end
            end_case();

            // Check the DR5 limits
            begin_case({channel_name(channel), ": DR5 limits, +-170 pass, +-200 fail"});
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
            begin_case({channel_name(channel), ": undecided within 2 mV, -170 to +170 mV"});
            comparator = UNDECIDED;
            random_flags = 0;
            late_flags = 0;
            chattering_flags = 0;
            for (int offset = -170; offset <= 170; offset++) begin
                int margin;

                run_search(offset);
                margin = margin_mv(result_code, offset);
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
            begin_case({channel_name(channel), ": undecided, saturated ends"});
            for (int offset = 190; offset <= 250; offset += 5) begin
                run_search(-offset);
                expect_result(31, 1'b1);
                run_search(offset);
                expect_result(0, 1'b1);
            end
            end_case();

            // Fail a stuck flag
            begin_case({channel_name(channel), ": flag stuck high and stuck low"});
            comparator = STUCK_HIGH;
            run_search(0);
            expect_result(31, 1'b1);
            comparator = STUCK_LOW;
            run_search(0);
            expect_result(0, 1'b1);
            end_case();

            // Fail a flag of the wrong polarity
            begin_case({channel_name(channel), ": flag of the wrong polarity"});
            comparator = INVERTED;
            run_search(0);
            expect_result(0, 1'b1);
            end_case();

            // Move the trip between the search and the check
            begin_case({channel_name(channel), ": trip moved during the check"});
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

            // Ignore the other channel's flag while it toggles
            begin_case({channel_name(channel), ": other flag toggling, -200 to +200 mV"});
            other_noisy = 1'b1;
            other_toggles = 0;
            for (int offset = -200; offset <= 200; offset += 10) begin
                run_search(offset);
                expect_result(exact_code(offset), expected_fail(exact_code(offset), offset));
            end
            $display("other flag toggled %0d times", other_toggles);
            if (other_toggles == 0)
                report_failure("the other flag never toggled");
            other_noisy = 1'b0;
            end_case();

            // Keep the target taken at the start edge
            begin_case({channel_name(channel), ": target inverted during a search"});
            foreach (flip_cycles[index]) begin
                run_search(-37, 0, 0, flip_cycles[index]);
                expect_result(exact_code(-37), expected_fail(exact_code(-37), -37));
                run_search(41, 0, 0, flip_cycles[index]);
                expect_result(exact_code(41), expected_fail(exact_code(41), 41));
            end
            end_case();
        end

        // Ignore a second start edge during a search
        use_channel(1'b0);
        begin_case("start edge during a search");
        force_cycles = 0;
        repeat (20) @(posedge clk);
        target = 1'b0;
        start = 1'b1;
        count_force(300);
        start = 1'b0;
        target = 1'b1;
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
