// ---------------------------------------------------------------------------
// tb_control.v: restart, load, freeze, zero crossing and saturation
// ---------------------------------------------------------------------------
// Runs noise silent, so every tracking window outside balance steps the
// code. Offsets are set in LSB between the steps.

`timescale 1ns / 1ps

module tb_control;

    parameter NBITS = 9;
    parameter W     = 127;
    parameter D     = 12;

    localparam integer FULL = (1 << NBITS) - 1;

    // -----------------------------------------------------------------------
    // Loop
    // -----------------------------------------------------------------------

    reg              clk;
    reg              rst_n;
    reg              restart;
    reg              track;
    reg              load;
    reg  [NBITS:0]   code_in;
    wire             decided;
    wire [NBITS-1:0] t;
    wire             ts;
    wire             acquiring;
    wire             done;

    comparator_model #(.NBITS(NBITS)) comparator (
        .decide  (!clk),
        .t       (t),
        .ts      (ts),
        .bit_out (decided)
    );

    trim_search #(.NBITS(NBITS), .W(W), .D(D)) search (
        .clk       (clk),
        .rst_n     (rst_n),
        .bit_in    (decided),
        .restart   (restart),
        .track     (track),
        .load      (load),
        .code_in   (code_in),
        .t_out     (t),
        .ts_out    (ts),
        .acquiring (acquiring),
        .done      (done)
    );

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    integer last_code;
    integer steps;
    integer bad_steps;
    integer zero_visits;
    integer decisions;

    function integer code_now(input dummy);
        code_now = ts ? -t : t;
    endfunction

    task set_offset(input real lsbs);
        comparator.vos = lsbs * comparator.lsb;
    endtask

    task bit_period;
        begin
            clk = 1'b0;
            #100;
            clk = 1'b1;
            #100;
        end
    endtask

    // Bit periods; every change of the code while tracking is counted
    task run(input integer periods);
        integer i;
        integer code;
        begin
            for (i = 0; i < periods; i = i + 1) begin
                bit_period;
                code = code_now(0);
                if (!acquiring && code != last_code) begin
                    steps = steps + 1;
                    if (code - last_code != 1 && code - last_code != -1)
                        bad_steps = bad_steps + 1;
                    if (code == 0)
                        zero_visits = zero_visits + 1;
                end
                last_code = code;
            end
        end
    endtask

    task wait_done;
        begin
            decisions = 0;
            while (!done && decisions <= (NBITS + 1) * W) begin
                bit_period;
                decisions = decisions + 1;
            end
            if (!done)
                $fatal(1, "tb_control: acquisition did not end in %0d decisions", decisions);
            last_code = code_now(0);
        end
    endtask

    task load_code(input integer value);
        begin
            code_in = {value < 0, magnitude(value)};
            load    = 1'b1;
            bit_period;
            load      = 1'b0;
            last_code = code_now(0);
        end
    endtask

    function [NBITS-1:0] magnitude(input integer value);
        magnitude = (value < 0) ? -value : value;
    endfunction

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    initial begin
        clk         = 1'b1;
        rst_n       = 1'b0;
        restart     = 1'b0;
        load        = 1'b0;
        track       = 1'b1;
        code_in     = {(NBITS + 1){1'b0}};
        steps       = 0;
        bad_steps   = 0;
        zero_visits = 0;
        last_code   = 0;
        #1;
        if (comparator.sigma != 0.0)
            $fatal(1, "tb_control: runs noise silent, +sigma=0");
        rst_n = 1'b1;

        // acquisition after reset
        set_offset(100.3);
        wait_done;
        $display("first_code = %0d", code_now(0));
        $display("first_decisions = %0d", decisions);

        // restart from a new offset
        set_offset(-200.6);
        restart = 1'b1;
        run(1);
        restart = 1'b0;
        $display("restart_acquiring = %0d", acquiring);
        $display("restart_code = %0d", code_now(0));
        wait_done;
        $display("second_code = %0d", code_now(0));
        $display("second_decisions = %0d", decisions);

        // load while tracking, then track from it
        load_code(-37);
        $display("load_code = %0d", code_now(0));
        $display("load_acquiring = %0d", acquiring);
        run(20 * W);
        $display("load_track_code = %0d", code_now(0));

        // TRACK low holds the code while the offset moves
        track = 1'b0;
        set_offset(-300.4);
        run(10 * W);
        $display("frozen_code = %0d", code_now(0));
        track = 1'b1;
        run(5 * W);
        $display("thawed_code = %0d", code_now(0));

        // load in the middle of an acquisition ends it
        restart = 1'b1;
        run(1);
        restart = 1'b0;
        run(3 * W + 40);
        load_code(25);
        $display("load_mid_code = %0d", code_now(0));
        $display("load_mid_acquiring = %0d", acquiring);
        run(W);
        $display("load_mid_step = %0d", code_now(0));

        // through zero, both ways
        steps       = 0;
        zero_visits = 0;
        load_code(4);
        set_offset(-3.5);
        run(10 * W);
        $display("down_code = %0d", code_now(0));
        $display("down_steps = %0d", steps);
        $display("down_zero_visits = %0d", zero_visits);

        steps       = 0;
        zero_visits = 0;
        load_code(-4);
        set_offset(3.5);
        run(10 * W);
        $display("up_code = %0d", code_now(0));
        $display("up_steps = %0d", steps);
        $display("up_zero_visits = %0d", zero_visits);

        // tracking into full scale
        load_code(FULL - 2);
        set_offset(FULL + 20.0);
        run(10 * W);
        $display("full_up_code = %0d", code_now(0));
        load_code(-(FULL - 2));
        set_offset(-(FULL + 20.0));
        run(10 * W);
        $display("full_down_code = %0d", code_now(0));

        $display("bad_steps = %0d", bad_steps);
        $finish(0);
    end

endmodule
