// ---------------------------------------------------------------------------
// trim_search.v: offset trim acquisition and tracking loop
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_search #(
    parameter NBITS = 9,
    parameter W     = 127,
    parameter D     = 12
) (
    input  wire             clk,
    input  wire             rst_n,
    input  wire             bit_in,
    input  wire             restart,
    input  wire             track,
    input  wire             load,
    input  wire [NBITS:0]   code_in,    // {TS, T}
    output reg  [NBITS-1:0] t_out,
    output reg              ts_out,     // high steers the trim current into OUTP
    output wire             acquiring,
    output reg              done
);

    // -----------------------------------------------------------------------
    // Window thresholds
    // -----------------------------------------------------------------------
    // Thresholds on the ones count of a window. With an even W a tie counts
    // as a zeros window.

    localparam integer COUNT_BITS = $clog2(W + 1);
    localparam integer LAST_VALUE = W - 1;
    localparam integer HALF_VALUE = W / 2;
    localparam integer UP_VALUE   = (W + 2 * D) / 2;
    localparam integer DOWN_VALUE = (W - 2 * D + 1) / 2;

    localparam [COUNT_BITS-1:0] LAST       = LAST_VALUE[COUNT_BITS-1:0];
    localparam [COUNT_BITS:0]   HALF       = HALF_VALUE[COUNT_BITS:0];
    localparam [COUNT_BITS:0]   UP_ABOVE   = UP_VALUE[COUNT_BITS:0];
    localparam [COUNT_BITS:0]   DOWN_BELOW = DOWN_VALUE[COUNT_BITS:0];

    localparam [NBITS-1:0] FULL = {NBITS{1'b1}};
    localparam [NBITS-1:0] TOP  = {1'b1, {(NBITS - 1){1'b0}}};

    // an instance of a missing module stops elaboration on bad parameters
    generate
        if (NBITS < 2 || W < 1 || D < 0 || 2 * D >= W) begin : bad_parameters
            trim_search_parameters_out_of_range out_of_range ();
        end
    endgenerate

    localparam [1:0] SIGN  = 2'd0,
                     MAG   = 2'd1,
                     TRACK = 2'd2;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------

    reg [1:0]       state;
    reg [NBITS-1:0] trial;
    reg [COUNT_BITS-1:0] count;
    reg [COUNT_BITS-1:0] ones;

    wire [COUNT_BITS:0] ones_total = {1'b0, ones} + {{COUNT_BITS{1'b0}}, bit_in};
    wire                window_end = (count == LAST);
    wire                more_ones  = (ones_total > HALF);
    wire                step_up    = (ones_total > UP_ABOVE);
    wire                step_down  = (ones_total < DOWN_BELOW);

    // Steps up move the code toward TS low, steps down toward TS high. A step
    // away from zero on the present side grows the magnitude.
    wire away = (step_up && !ts_out) || (step_down && ts_out);

    // a trial bit is kept while the window still reads the sign side
    wire keep = (more_ones == !ts_out);
    wire [NBITS-1:0] t_kept = keep ? t_out : (t_out & ~trial);

    assign acquiring = (state != TRACK);

    // -----------------------------------------------------------------------
    // Loop
    // -----------------------------------------------------------------------

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= SIGN;
            trial  <= {NBITS{1'b0}};
            count  <= {COUNT_BITS{1'b0}};
            ones   <= {COUNT_BITS{1'b0}};
            t_out  <= {NBITS{1'b0}};
            ts_out <= 1'b0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;

            if (load) begin
                // load wins over restart
                state  <= TRACK;
                count  <= {COUNT_BITS{1'b0}};
                ones   <= {COUNT_BITS{1'b0}};
                ts_out <= code_in[NBITS];
                t_out  <= code_in[NBITS-1:0];
            end else if (restart) begin
                state  <= SIGN;
                trial  <= {NBITS{1'b0}};
                count  <= {COUNT_BITS{1'b0}};
                ones   <= {COUNT_BITS{1'b0}};
                t_out  <= {NBITS{1'b0}};
                ts_out <= 1'b0;
            end else if (!window_end) begin
                count <= count + 1'b1;
                ones  <= ones_total[COUNT_BITS-1:0];
            end else begin
                count <= {COUNT_BITS{1'b0}};
                ones  <= {COUNT_BITS{1'b0}};

                case (state)
                    // sign window at code zero
                    SIGN: begin
                        ts_out <= !more_ones;
                        t_out  <= TOP;
                        trial  <= TOP;
                        state  <= MAG;
                    end

                    // magnitude, MSB first
                    MAG: begin
                        if (trial[0]) begin
                            t_out <= t_kept;
                            state <= TRACK;
                            done  <= 1'b1;
                        end else begin
                            t_out <= t_kept | (trial >> 1);
                            trial <= trial >> 1;
                        end
                    end

                    // one LSB toward balance outside the dead band
                    default: begin
                        if (track && (step_up || step_down)) begin
                            if (away) begin
                                if (t_out != FULL) t_out <= t_out + 1'b1;
                            end else if (t_out == {NBITS{1'b0}}) begin
                                ts_out <= !ts_out;
                                t_out  <= {{(NBITS - 1){1'b0}}, 1'b1};
                            end else begin
                                t_out <= t_out - 1'b1;
                                if (t_out == {{(NBITS - 1){1'b0}}, 1'b1}) ts_out <= 1'b0;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
