// ---------------------------------------------------------------------------
// clock_gen.v: source CLK and SAMPLE strobe from a master clock
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module clock_gen #(
    parameter DIV         = 8,
    parameter HIGH        = DIV / 2,
    parameter SAMPLE_LEAD = 1,
    parameter PHASE       = 0
) (
    input  wire master,
    input  wire rst_n,
    output reg  clk,
    output reg  sample
);

    // -----------------------------------------------------------------------
    // Counts
    // -----------------------------------------------------------------------
    // CLK is high (latch in reset) for counts 0 to HIGH-1. SAMPLE is high for
    // one master cycle, SAMPLE_LEAD cycles before CLK rises. Reset loads the
    // count so that CLK first rises PHASE cycles after reset is released
    // (DIV cycles for PHASE 0).

    localparam integer COUNT_BITS   = (DIV > 2) ? $clog2(DIV) : 1;
    localparam integer LAST_VALUE   = DIV - 1;
    localparam integer HIGH_VALUE   = HIGH;
    localparam integer STROBE_VALUE = DIV - SAMPLE_LEAD;
    localparam integer START_VALUE  = (DIV - PHASE) % DIV;

    localparam [COUNT_BITS-1:0] LAST       = LAST_VALUE[COUNT_BITS-1:0];
    localparam [COUNT_BITS:0]   HIGH_COUNT = HIGH_VALUE[COUNT_BITS:0];
    localparam [COUNT_BITS-1:0] STROBE     = STROBE_VALUE[COUNT_BITS-1:0];
    localparam [COUNT_BITS-1:0] START      = START_VALUE[COUNT_BITS-1:0];

    // an instance of a missing module stops elaboration on bad parameters
    generate
        if (DIV < 2 || HIGH < 1 || HIGH >= DIV || SAMPLE_LEAD < 1 ||
            SAMPLE_LEAD > DIV - HIGH || PHASE < 0 || PHASE >= DIV) begin : bad_parameters
            clock_gen_parameters_out_of_range out_of_range ();
        end
    endgenerate

    // -----------------------------------------------------------------------
    // Divider
    // -----------------------------------------------------------------------

    reg  [COUNT_BITS-1:0] count;
    wire [COUNT_BITS-1:0] next = (count == LAST) ? {COUNT_BITS{1'b0}} : count + 1'b1;

    always @(posedge master or negedge rst_n) begin
        if (!rst_n) begin
            count  <= START;
            clk    <= 1'b1;
            sample <= 1'b0;
        end else begin
            count  <= next;
            clk    <= ({1'b0, next} < HIGH_COUNT);
            sample <= (next == STROBE);
        end
    end

endmodule
