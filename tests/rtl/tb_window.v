// ---------------------------------------------------------------------------
// tb_window.v: decision windows at a fixed offset and code zero
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_window;

    parameter NBITS = 9;
    parameter W     = 127;

    reg  decide;
    wire decided;

    comparator_model #(.NBITS(NBITS)) comparator (
        .decide  (decide),
        .t       ({NBITS{1'b0}}),
        .ts      (1'b0),
        .bit_out (decided)
    );

    reg [8*64-1:0] text;
    reg [8*64-1:0] rest;
    integer        windows;
    integer        ones;
    integer        window_ones;
    integer        one_windows;
    integer        m;
    integer        k;

    initial begin
        decide = 1'b0;
        if (!$value$plusargs("windows=%s", text))
            $fatal(1, "tb_window: +windows= is missing");
        if ($sscanf(text, "%d%s", windows, rest) != 1 || ^windows === 1'bx || windows < 1)
            $fatal(1, "tb_window: +windows=%0s is not a count", text);
        #1;

        ones        = 0;
        one_windows = 0;
        for (m = 0; m < windows; m = m + 1) begin
            window_ones = 0;
            for (k = 0; k < W; k = k + 1) begin
                decide = 1'b1;
                #1;
                window_ones = window_ones + decided;
                decide = 1'b0;
                #1;
            end
            ones = ones + window_ones;
            if (2 * window_ones > W) one_windows = one_windows + 1;
        end

        $display("windows = %0d", windows);
        $display("decisions = %0d", windows * W);
        $display("ones = %0d", ones);
        $display("one_windows = %0d", one_windows);
        $finish(0);
    end

endmodule
