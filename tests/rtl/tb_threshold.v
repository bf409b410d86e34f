// ---------------------------------------------------------------------------
// tb_threshold.v: tracking steps on the edges of the dead band
// ---------------------------------------------------------------------------
// The decided bits are set directly, without a comparator model. A window
// holds the code while W/2 - D <= ones <= W/2 + D, W/2 taken as a real.

`timescale 1ns / 1ps

module tb_threshold;

    parameter NBITS = 9;
    parameter W     = 127;
    parameter D     = 12;

    localparam integer START = 1 << (NBITS - 1);

    // -----------------------------------------------------------------------
    // Loop
    // -----------------------------------------------------------------------

    reg              clk;
    reg              rst_n;
    reg              bit_in;
    reg              load;
    reg  [NBITS:0]   code_in;
    wire [NBITS-1:0] t;
    wire             ts;
    wire             acquiring;
    wire             done;

    trim_search #(.NBITS(NBITS), .W(W), .D(D)) search (
        .clk       (clk),
        .rst_n     (rst_n),
        .bit_in    (bit_in),
        .restart   (1'b0),
        .track     (1'b1),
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

    integer hold_low;
    integer hold_high;
    integer early_changes;

    function integer code_now(input dummy);
        code_now = ts ? -t : t;
    endfunction

    task bit_period(input value);
        begin
            clk    = 1'b0;
            bit_in = value;
            #100;
            clk = 1'b1;
            #100;
        end
    endtask

    // Lowest and highest counts that hold: twice the count within 2D of W
    task find_edges;
        integer n;
        begin
            hold_low  = -1;
            hold_high = -1;
            for (n = 0; n <= W; n = n + 1) begin
                if (2 * n - W <= 2 * D && W - 2 * n <= 2 * D) begin
                    if (hold_low < 0) hold_low = n;
                    hold_high = n;
                end
            end
            if (hold_low < 1 || hold_high > W - 1)
                $fatal(1, "tb_threshold: no dead band with room on both sides at W %0d, D %0d",
                       W, D);
        end
    endtask

    task load_code(input sign, input integer magnitude);
        begin
            code_in = {sign, magnitude[NBITS-1:0]};
            load    = 1'b1;
            bit_period(1'b0);
            load = 1'b0;
            if (acquiring || ts !== sign || t !== magnitude[NBITS-1:0])
                $fatal(1, "tb_threshold: LOAD of %0d with TS %0d did not take", magnitude, sign);
        end
    endtask

    // The ones come last, so the final decision of the window reaches the
    // count through ones_total rather than the ones register.
    task window(input integer ones);
        integer i;
        integer code;
        begin
            code = code_now(0);
            for (i = 0; i < W; i = i + 1) begin
                bit_period(i >= W - ones);
                if (i < W - 1 && code_now(0) != code)
                    early_changes = early_changes + 1;
            end
        end
    endtask

    // One window from a loaded code; the step is signed, up toward TS low
    task run_case(input [8*16:1] name, input sign, input integer ones);
        integer code;
        integer magnitude;
        begin
            load_code(sign, START);
            code = code_now(0);
            window(ones);
            magnitude = t;
            $display("%0s_ones = %0d", name, ones);
            $display("%0s_step = %0d", name, code_now(0) - code);
            $display("%0s_magnitude = %0d", name, magnitude - START);
            $display("%0s_ts = %0d", name, ts);
        end
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    initial begin
        clk           = 1'b1;
        rst_n         = 1'b0;
        bit_in        = 1'b0;
        load          = 1'b0;
        code_in       = {(NBITS + 1){1'b0}};
        early_changes = 0;
        #1;
        rst_n = 1'b1;

        find_edges;
        $display("hold_low = %0d", hold_low);
        $display("hold_high = %0d", hold_high);

        // above the band
        run_case("upper_edge_ts0", 1'b0, hold_high);
        run_case("upper_edge_ts1", 1'b1, hold_high);
        run_case("upper_past_ts0", 1'b0, hold_high + 1);
        run_case("upper_past_ts1", 1'b1, hold_high + 1);

        // below the band
        run_case("lower_edge_ts0", 1'b0, hold_low);
        run_case("lower_edge_ts1", 1'b1, hold_low);
        run_case("lower_past_ts0", 1'b0, hold_low - 1);
        run_case("lower_past_ts1", 1'b1, hold_low - 1);

        $display("early_changes = %0d", early_changes);
        $finish(0);
    end

endmodule
