// ---------------------------------------------------------------------------
// comparator_model.v: behavioural noisy comparator with trim DAC
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module comparator_model #(
    parameter NBITS = 9
) (
    input  wire             decide,
    input  wire [NBITS-1:0] t,
    input  wire             ts,
    output reg              bit_out
);

    localparam integer NOISE_SCALE = 1000000;
    localparam integer TEXT        = 1024;

    real    vos;
    real    sigma;
    real    lsb;
    real    weight [0:NBITS-1];
    integer seed;
    reg     ready;

    // -----------------------------------------------------------------------
    // Parsing
    // -----------------------------------------------------------------------

    reg [8*TEXT-1:0] text;
    reg [8*TEXT-1:0] rest;
    reg [8*TEXT-1:0] path;
    real             number;
    integer          whole;

    // A plusarg as one real and nothing after it
    task real_arg(input [8*32-1:0] name, output real value);
        begin
            if (!$value$plusargs({name, "=%s"}, text))
                $fatal(1, "comparator_model: +%0s= is missing", name);
            if ($sscanf(text, "%f%s", number, rest) != 1)
                $fatal(1, "comparator_model: +%0s=%0s is not a number", name, text);
            value = number;
        end
    endtask

    function real trim_voltage(input [NBITS-1:0] code, input sign);
        integer k;
        real    sum;
        begin
            sum = 0.0;
            for (k = 0; k < NBITS; k = k + 1)
                if (code[k]) sum = sum + weight[k];
            trim_voltage = sign ? -sum : sum;
        end
    endfunction

    // -----------------------------------------------------------------------
    // Configuration
    // -----------------------------------------------------------------------

    integer fd;
    integer line;
    integer k;

    initial begin
        ready   = 1'b0;
        bit_out = 1'b0;

        real_arg("vos", vos);
        real_arg("sigma", sigma);
        if (sigma < 0.0)
            $fatal(1, "comparator_model: +sigma=%g is negative", sigma);

        if (!$value$plusargs("seed=%s", text))
            $fatal(1, "comparator_model: +seed= is missing");
        // %d also takes x and z digits
        if ($sscanf(text, "%d%s", whole, rest) != 1 || ^whole === 1'bx)
            $fatal(1, "comparator_model: +seed=%0s is not an integer", text);
        seed = whole;

        // DAC weights
        if ($value$plusargs("weights=%s", path)) begin
            if ($test$plusargs("lsb="))
                $fatal(1, "comparator_model: give +lsb= or +weights=, not both");
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "comparator_model: weights file '%0s' cannot be read", path);
            line = 0;
            while ($fgets(text, fd) > 0) begin
                line = line + 1;
                if (line > NBITS)
                    $fatal(1, "comparator_model: weights file '%0s' has more than %0d lines",
                           path, NBITS);
                if ($sscanf(text, "%f%s", number, rest) != 1)
                    $fatal(1, "comparator_model: weights file '%0s' line %0d is not a number",
                           path, line);
                if (number < 0.0)
                    $fatal(1, "comparator_model: weights file '%0s' line %0d is negative",
                           path, line);
                weight[line - 1] = number;
            end
            $fclose(fd);
            if (line != NBITS)
                $fatal(1, "comparator_model: weights file '%0s' has %0d lines, not %0d",
                       path, line, NBITS);
            lsb = weight[0];
        end else begin
            real_arg("lsb", lsb);
            if (lsb <= 0.0)
                $fatal(1, "comparator_model: +lsb=%g is not positive", lsb);
            for (k = 0; k < NBITS; k = k + 1)
                weight[k] = lsb * (2.0 ** k);
        end

        ready = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Decision
    // -----------------------------------------------------------------------
    // The DAC voltage is summed again only when the code has changed. With
    // sigma zero a residual of exactly zero decides 0.

    reg [NBITS-1:0] summed_t;
    reg             summed_ts;
    real            vtrim;
    real            residual;
    real            noise;

    always @(posedge decide) begin
        if (!ready)
            $fatal(1, "comparator_model: decision before configuration");
        if (t !== summed_t || ts !== summed_ts) begin
            vtrim     = trim_voltage(t, ts);
            summed_t  = t;
            summed_ts = ts;
        end
        residual = vos - vtrim;
        if (sigma == 0.0) begin
            bit_out <= (residual > 0.0);
        end else begin
            noise   = $dist_normal(seed, 0, NOISE_SCALE);
            bit_out <= (residual + sigma * noise / NOISE_SCALE > 0.0);
        end
    end

endmodule
