// Reset test: every output of the logic must read 0 or 1 from reset on, with and without clocks
`timescale 1ps / 1ps

module logic_reset_test;

    logic ref_clock = 1'b0;
    logic reset_n;
    logic fb = 1'b0;
    logic hi = 1'b0;
    logic lo = 1'b0;
    logic write = 1'b0;
    logic clear = 1'b0;
    logic [7:0] write_data = 8'h00;
    logic [8:0] status;
    logic b0, b1, b2, b3, s0, s1, preset, fbsync, rel, slow, byp, pd, fast;

    pll_control control (.*);

    localparam int OUTPUTS = 22;
    wire [OUTPUTS-1:0] outputs = {status, fast, pd, byp, slow, rel, fbsync, preset, s1, s0, b3, b2, b1, b0};
    string names [OUTPUTS] = '{"status[8]", "status[7]", "status[6]", "status[5]", "status[4]", "status[3]",
                               "status[2]", "status[1]", "status[0]", "fast", "pd", "byp", "slow",
                               "rel", "fbsync", "preset", "s1", "s0", "b3", "b2", "b1", "b0"};
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    logic reference_running = 1'b0;
    logic feedback_running = 1'b0;

    always #2000 if (reference_running) ref_clock = ~ref_clock;
    always #1996 if (feedback_running) fb = ~fb;

    task automatic check();
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    task automatic check_cycles(int cycles);
        repeat (cycles) begin
            #4000;
            check();
        end
    endtask

    initial begin
        // reset pin driven low at power-up, no clock at all
        #10 reset_n = 1'b0;
        #100;
        check();

        // reference running, reset held
        reference_running = 1'b1;
        check_cycles(4);

        // released with no feedback clock: bias settle and a search that counts nothing
        reset_n = 1'b1;
        check_cycles(400);

        // feedback clock starts
        feedback_running = 1'b1;
        check_cycles(400);

        // reset again in the middle of a run, then released
        reset_n = 1'b0;
        #100;
        check();
        check_cycles(3);
        reset_n = 1'b1;
        check_cycles(200);

        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[OUTPUTS-1-i])
                $display("unknown output: %s", names[i]);
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset test done");
        $finish;
    end

endmodule
