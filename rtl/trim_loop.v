// ---------------------------------------------------------------------------
// trim_loop.v: trim search against the behavioural comparator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_loop;

    parameter NBITS = 9;
    parameter W     = 127;
    parameter D     = 12;

    localparam integer FULL = (1 << NBITS) - 1;
    localparam integer TEXT = 256;

    // 5 Mb/s
    localparam real HALF_PERIOD = 100.0;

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

    reg [8*TEXT-1:0] text;
    reg [8*TEXT-1:0] rest;
    integer          whole;

    // An optional integer plusarg; a present but garbled one is fatal
    task int_arg(input [8*16-1:0] name, input integer fallback, output integer value,
                 output found);
        begin
            found = $value$plusargs({name, "=%s"}, text);
            value = fallback;
            if (found) begin
                // %d also takes x and z digits
                if ($sscanf(text, "%d%s", whole, rest) != 1 || ^whole === 1'bx)
                    $fatal(1, "trim_loop: +%0s=%0s is not an integer", name, text);
                value = whole;
            end
        end
    endtask

    // Decide on CLK falling, sample on CLK rising
    task bit_period;
        begin
            clk = 1'b0;
            #(HALF_PERIOD);
            clk = 1'b1;
            #(HALF_PERIOD);
        end
    endtask

    // signed code in LSB of trim voltage; TS high is negative
    function integer signed_code(input [NBITS-1:0] magnitude, input sign);
        signed_code = sign ? -magnitude : magnitude;
    endfunction

    function [NBITS-1:0] magnitude_code(input integer value);
        magnitude_code = (value < 0) ? -value : value;
    endfunction

    function real magnitude_of(input real x);
        magnitude_of = (x < 0.0) ? -x : x;
    endfunction

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    integer windows;
    integer load_code;
    integer track_arg;
    integer decisions;
    integer code_acq;
    integer w;
    integer j;
    reg     loading;
    reg     found;
    real    ramp;
    real    sigma;
    real    residual;
    real    residual_acq;
    real    peak;

    initial begin
        clk     = 1'b1;
        rst_n   = 1'b0;
        restart = 1'b0;
        load    = 1'b0;
        track   = 1'b1;
        code_in = {(NBITS + 1){1'b0}};

        // Plusargs of the loop; the comparator reads its own
        int_arg("windows", 0, windows, found);
        if (!found)
            $fatal(1, "trim_loop: +windows= is missing");
        if (windows < 0)
            $fatal(1, "trim_loop: +windows=%0d is negative", windows);

        int_arg("load_code", 0, load_code, loading);
        if (loading && (load_code > FULL || load_code < -FULL))
            $fatal(1, "trim_loop: +load_code=%0d is outside +-%0d", load_code, FULL);

        int_arg("track", 1, track_arg, found);
        if (track_arg != 0 && track_arg != 1)
            $fatal(1, "trim_loop: +track=%0d is not 0 or 1", track_arg);

        ramp = 0.0;
        if ($value$plusargs("vos_ramp=%s", text))
            if ($sscanf(text, "%f%s", ramp, rest) != 1)
                $fatal(1, "trim_loop: +vos_ramp=%0s is not a number", text);

        // the comparator has read its plusargs at time 0
        #1;
        sigma = comparator.sigma;
        rst_n = 1'b1;
        track = track_arg[0];

        // Acquisition, or a loaded code
        decisions = 0;
        if (loading) begin
            load    = 1'b1;
            code_in = {load_code < 0, magnitude_code(load_code)};
            bit_period;
            load    = 1'b0;
        end else begin
            while (!done && decisions <= (NBITS + 1) * W) begin
                bit_period;
                decisions = decisions + 1;
            end
            if (!done)
                $fatal(1, "trim_loop: acquisition did not end in %0d decisions", decisions);
        end
        code_acq     = signed_code(t, ts);
        residual_acq = comparator.vos - comparator.trim_voltage(t, ts);

        // Tracking, with the offset ramped after acquisition
        peak = 0.0;
        for (w = 0; w < windows; w = w + 1) begin
            for (j = 0; j < W; j = j + 1) begin
                if (ramp != 0.0) comparator.vos = comparator.vos + ramp / W;
                bit_period;
            end
            residual = comparator.vos - comparator.trim_voltage(t, ts);
            if (magnitude_of(residual) > peak) peak = magnitude_of(residual);
        end
        residual = comparator.vos - comparator.trim_voltage(t, ts);

        // Figures
        $display("acquire_decisions = %0d", decisions);
        $display("code_acq = %0d", code_acq);
        $display("residual_acq = %.9e", residual_acq);
        $display("code = %0d", signed_code(t, ts));
        $display("residual = %.9e", residual);
        $display("vos = %.9e", comparator.vos);
        if (sigma > 0.0) begin
            $display("ratio_acq = %.6f", magnitude_of(residual_acq) / sigma);
            $display("ratio = %.6f", magnitude_of(residual) / sigma);
            if (windows > 0)
                $display("ratio_peak = %.6f", peak / sigma);
        end
        $finish(0);
    end

endmodule
