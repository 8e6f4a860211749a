// Trim engine reset test

`timescale 1ns / 1ps

module trim_engine_reset_tb;

    localparam int RESET_CYCLES = 20;

    logic       clk = 1'b0;
    logic       reset_n = 1'bx;
    logic       start = 1'bx;
    logic       target = 1'bx;
    logic       flag = 1'bx;
    logic       flag_ov = 1'bx;
    logic [4:0] scode;
    logic       force_mode;
    logic       done;
    logic       fail;

    logic [7:0] unknown = '0;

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

    // Mark every output bit that is X or Z
    task automatic check_outputs(input string moment);
        logic [7:0] outputs;
        string names[8] = '{"fail", "done", "force", "scode0", "scode1", "scode2", "scode3", "scode4"};

        outputs = {scode, force_mode, done, fail};
        $display("%s: scode %b force %b done %b fail %b", moment, scode, force_mode, done, fail);
        for (int index = 0; index < 8; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown[index] = 1'b1;
                $display("  unknown output %s", names[index]);
            end
        end
    endtask

    initial begin
        // Assert reset between clock edges
        #120;
        reset_n = 1'b0;
        #1;
        check_outputs("1 ns into reset, before a clock edge");

        // Hold reset with the clock running
        repeat (RESET_CYCLES) @(posedge clk);
        #1;
        check_outputs($sformatf("after %0d clock cycles in reset", RESET_CYCLES));

        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0)
            $display("trim engine reset test FAILED");
        else
            $display("trim engine reset test PASSED");
        $finish;
    end

endmodule
