`timescale 1ns/1ps

module logic_reset_tb;

    localparam real CLK_HALF = 62.5;
    localparam int  ROUNDS = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       osc = 1'b0;
    logic [7:0] trim;
    logic       osc_en, busy, done, fail;

    integer seed = 20240611;
    integer unknown = 0;
    integer wrong_reset = 0;
    integer edges = 0;
    integer finished = 0;
    integer timeouts = 0;
    integer state_errors = 0;
    integer held_start_runs = 0;
    integer missed_starts = 0;
    logic   checking = 1'b0;
    logic   held = 1'b0;
    logic   running = 1'b1;

    wavrel_cal dut (
        .clk(clk), .rst_n(rst_n), .start(start), .osc(osc),
        .trim(trim), .osc_en(osc_en), .busy(busy), .done(done), .fail(fail)
    );

    always #(CLK_HALF) clk = ~clk;

    // osc with a random half period of 3 to 11 us, off the clock grid
    always begin
        if (running) begin
            #(3000.0 + ($unsigned($random(seed)) % 8000) + ($unsigned($random(seed)) % 1000) / 1000.0);
            osc = ~osc;
        end else begin
            #1000;
            osc = 1'b0;
        end
    end

    task automatic check(input string name, input logic [7:0] value);
        if ($isunknown(value)) begin
            unknown = unknown + 1;
            $display("%0.3f us: %s is %b", $realtime / 1000.0, name, value);
        end
    endtask

    // every output on both clock edges, from a few clocks into the first reset
    always @(clk) begin
        if (checking) begin
            edges = edges + 1;
            check("trim", trim);
            check("osc_en", {7'd0, osc_en});
            check("busy", {7'd0, busy});
            check("done", {7'd0, done});
            check("fail", {7'd0, fail});
            if (!rst_n && {trim, osc_en, busy, done, fail} !== {8'd128, 4'b0000})
                wrong_reset = wrong_reset + 1;
            if ((osc_en && !busy) || (busy && done))
                state_errors = state_errors + 1;
        end
    end

    // a start level that was high at reset release must not launch a calibration
    always @(posedge busy or posedge osc_en) begin
        if (held) begin
            held_start_runs = held_start_runs + 1;
            $display("%0.3f us: a calibration started from a start held high through reset", $realtime / 1000.0);
        end
    end

    always @(posedge done) begin
        finished = finished + 1;
        if (fail && trim === 8'd128)
            timeouts = timeouts + 1;
    end

    // start lands anywhere in the clock period, also inside the capture window
    task automatic pulse_start(input int cycles);
        @(negedge clk);
        #(($unsigned($random(seed)) % 1250) / 10.0);
        start = 1'b1;
        #(cycles * 2 * CLK_HALF);
        start = 1'b0;
    endtask

    task automatic wait_idle(input int limit);
        int count;
        count = 0;
        while (busy !== 1'b0 && count < limit) begin
            @(posedge clk);
            count = count + 1;
        end
    endtask

    task automatic expect_launch;
        int count;
        count = 0;
        while (busy !== 1'b1 && count < 8) begin
            @(posedge clk);
            count = count + 1;
        end
        if (busy !== 1'b1) begin
            missed_starts = missed_starts + 1;
            $display("%0.3f us: start rose with the block idle, but busy did not follow", $realtime / 1000.0);
        end
    endtask

    // start high through a reset and held for 40 us after the release
    task automatic release_with_start_held(input real reset_ns);
        start = 1'b1;
        rst_n = 1'b0;
        #(reset_ns);
        held = 1'b1;
        rst_n = 1'b1;
        repeat (320) @(negedge clk);
        start = 1'b0;
        repeat (8) @(negedge clk);
        held = 1'b0;
    endtask

    // the same, then a fresh pulse that must launch
    task automatic held_through_reset(input int reset_ns);
        release_with_start_held(reset_ns);
        pulse_start(2);
        expect_launch();
    endtask

    initial begin
        #(300);
        checking = 1'b1;

        // first release with start already high
        release_with_start_held(713.7);

        for (int round = 0; round < ROUNDS; round = round + 1) begin
            #(1000 + $unsigned($random(seed)) % 20000);
            running = round != 2;

            // a level held through the whole run, or a short pulse
            if (round == 5) begin
                pulse_start(40000);
            end else begin
                pulse_start(1 + $unsigned($random(seed)) % 4);
                expect_launch();
            end

            // a second start while busy, which must be ignored
            #(50000 + $unsigned($random(seed)) % 200000);
            pulse_start(1);

            // reset in the middle of the search, once with start held high through it
            if (round == 4) begin
                #(300000 + $unsigned($random(seed)) % 1000000);
                held_through_reset(200 + $unsigned($random(seed)) % 2000);
            end
            if (round == 3 || round == 6) begin
                #(400000 + $unsigned($random(seed)) % 1500000);
                rst_n = 1'b0;
                #(200 + $unsigned($random(seed)) % 2000);
                rst_n = 1'b1;
            end

            wait_idle(80000);
            running = 1'b1;
        end

        #(20000);
        $display("edges_checked = %0d", edges);
        $display("calibrations_finished = %0d", finished);
        $display("timeouts = %0d", timeouts);
        $display("reset_value_errors = %0d", wrong_reset);
        $display("state_errors = %0d", state_errors);
        $display("held_start_runs = %0d", held_start_runs);
        $display("missed_starts = %0d", missed_starts);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
