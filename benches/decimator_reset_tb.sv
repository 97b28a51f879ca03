// Sinc3 decimator outputs after a reset with unknown inputs

`timescale 1ns/1ps

module decimator_reset_tb;

    localparam real PERIOD  = 1.0e9 / 150.0e3;
    localparam int  UNKNOWN = 8;
    localparam int  HELD    = 8;
    localparam int  WORDS   = 8;
    localparam int  CHECKED = WORDS*512 + 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        bit_in = 1'bx;
    logic [27:0] data;
    logic        valid;

    logic [15:0] lfsr = 16'hace1;
    logic        counting = 1'b0;
    logic        released = 1'b0;
    int          unknown = 0;
    int          pulses = 0;
    int          nonzero = 0;

    always #(PERIOD/2) clk = ~clk;

    sinc3_decimator dut (
        .clk(clk), .rst_n(rst_n), .bit_in(bit_in), .data(data), .valid(valid)
    );

    // Every input but clk is x before reset, and bit_in stays x while reset is
    // asserted. Outputs are counted from the assertion on, because the reset
    // is asynchronous and must clear them at once.
    // Note that Icarus takes the else branch while rst_n is x, so a register
    // written on every clock (valid) turns known before reset, and a missing
    // reset of such a register is not seen here.
    initial begin
        repeat (UNKNOWN) @(posedge clk);
        #(PERIOD/4);
        rst_n = 1'b0;
        counting = 1'b1;
        repeat (HELD) @(posedge clk);
        #(PERIOD/4);
        rst_n = 1'b1;
        bit_in = lfsr[0];
        released = 1'b1;
        repeat (CHECKED) @(posedge clk);
        #(PERIOD/4);

        if (pulses != WORDS || nonzero == 0)
            $fatal(1, "%0d valid pulses and %0d nonzero words, expected %0d pulses",
                   pulses, nonzero, WORDS);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

    // bit stream from a 16-bit LFSR with a fixed seed
    always @(negedge clk) begin
        if (released) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            bit_in = lfsr[0];
        end
    end

    // outputs sampled half a period after each rising edge
    always @(negedge clk) begin
        if (counting) begin
            if ($isunknown({data, valid})) unknown++;
            if (valid === 1'b1) begin
                pulses++;
                if (data !== '0) nonzero++;
            end
        end
    end

endmodule
