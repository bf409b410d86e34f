// ---------------------------------------------------------------------------
// tb_clock_gen.v: four clock_gen phases measured in master cycles
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// ---------------------------------------------------------------------------
// Probe of one generator
// ---------------------------------------------------------------------------
// Edges are counted in master cycles from the release of reset. Rising CLK
// starts a period; the other edges are measured from the last CLK rise.

module clock_probe #(
    parameter INDEX = 0
) (
    input wire master,
    input wire rst_n,
    input wire clk,
    input wire sample
);

    integer edges;
    integer first_rise;
    integer last_rise;
    integer last_sample_rise;
    integer period_min, period_max;
    integer high_min, high_max;
    integer lead_min, lead_max;
    integer width_min, width_max;
    integer samples;
    integer rises;
    reg     clk_was;
    reg     sample_was;

    task clear;
        begin
            edges            = 0;
            first_rise       = -1;
            last_rise        = -1;
            last_sample_rise = -1;
            period_min = 1 << 30;  period_max = -1;
            high_min   = 1 << 30;  high_max   = -1;
            lead_min   = 1 << 30;  lead_max   = -1;
            width_min  = 1 << 30;  width_max  = -1;
            samples    = 0;
            rises      = 0;
            clk_was    = clk;
            sample_was = sample;
        end
    endtask

    task low(inout integer held, input integer value);
        if (value < held) held = value;
    endtask

    task high(inout integer held, input integer value);
        if (value > held) held = value;
    endtask

    // outputs settle after the rising master edge
    always @(negedge master) if (rst_n) begin
        edges = edges + 1;

        if (clk && !clk_was) begin
            if (first_rise < 0) first_rise = edges;
            if (last_rise >= 0) begin
                low(period_min, edges - last_rise);
                high(period_max, edges - last_rise);
            end
            if (last_sample_rise >= 0) begin
                low(lead_min, edges - last_sample_rise);
                high(lead_max, edges - last_sample_rise);
            end
            last_rise = edges;
            rises     = rises + 1;
        end

        if (!clk && clk_was && last_rise >= 0) begin
            low(high_min, edges - last_rise);
            high(high_max, edges - last_rise);
        end

        if (sample && !sample_was) begin
            last_sample_rise = edges;
            samples          = samples + 1;
        end

        if (!sample && sample_was && last_sample_rise >= 0) begin
            low(width_min, edges - last_sample_rise);
            high(width_max, edges - last_sample_rise);
        end

        clk_was    = clk;
        sample_was = sample;
    end

    task report;
        begin
            $display("first_rise_%0d = %0d", INDEX, first_rise);
            $display("rises_%0d = %0d", INDEX, rises);
            $display("samples_%0d = %0d", INDEX, samples);
            $display("period_min_%0d = %0d", INDEX, period_min);
            $display("period_max_%0d = %0d", INDEX, period_max);
            $display("high_min_%0d = %0d", INDEX, high_min);
            $display("high_max_%0d = %0d", INDEX, high_max);
            $display("lead_min_%0d = %0d", INDEX, lead_min);
            $display("lead_max_%0d = %0d", INDEX, lead_max);
            $display("width_min_%0d = %0d", INDEX, width_min);
            $display("width_max_%0d = %0d", INDEX, width_max);
        end
    endtask

endmodule

// ---------------------------------------------------------------------------
// Testbench
// ---------------------------------------------------------------------------

module tb_clock_gen;

    parameter DIV         = 8;
    parameter HIGH        = 4;
    parameter SAMPLE_LEAD = 1;
    parameter PERIODS     = 12;

    reg        master;
    reg        rst_n;
    wire [3:0] clk;
    wire [3:0] sample;

    genvar p;
    generate
        for (p = 0; p < 4; p = p + 1) begin : phase
            clock_gen #(
                .DIV         (DIV),
                .HIGH        (HIGH),
                .SAMPLE_LEAD (SAMPLE_LEAD),
                .PHASE       (p * DIV / 4)
            ) generator (
                .master (master),
                .rst_n  (rst_n),
                .clk    (clk[p]),
                .sample (sample[p])
            );

            clock_probe #(.INDEX(p)) probe (
                .master (master),
                .rst_n  (rst_n),
                .clk    (clk[p]),
                .sample (sample[p])
            );
        end
    endgenerate

    task master_cycles(input integer count);
        integer i;
        for (i = 0; i < count; i = i + 1) begin
            #5 master = 1'b1;
            #5 master = 1'b0;
        end
    endtask

    task clear_probes;
        begin
            phase[0].probe.clear;
            phase[1].probe.clear;
            phase[2].probe.clear;
            phase[3].probe.clear;
        end
    endtask

    initial begin
        master = 1'b0;
        rst_n  = 1'b0;

        // held in reset with the master clock running
        master_cycles(3 * DIV);
        $display("reset_clk = %0d", &clk);
        $display("reset_sample = %0d", |sample);

        // free run; reset is released between master edges
        #2;
        clear_probes;
        rst_n = 1'b1;
        #3;
        master_cycles(PERIODS * DIV);
        #1;
        phase[0].probe.report;
        phase[1].probe.report;
        phase[2].probe.report;
        phase[3].probe.report;

        // asynchronous reset in the low phase of phase 0, between master edges
        while (clk[0] !== 1'b0) master_cycles(1);
        #2 rst_n = 1'b0;
        #1;
        $display("async_clk = %0d", &clk);
        $display("async_sample = %0d", |sample);
        #2;
        master_cycles(2);
        #2;
        clear_probes;
        rst_n = 1'b1;
        #3;
        master_cycles(2 * DIV);
        #1;
        $display("again_first_rise_0 = %0d", phase[0].probe.first_rise);
        $display("again_first_rise_1 = %0d", phase[1].probe.first_rise);
        $finish(0);
    end

endmodule
