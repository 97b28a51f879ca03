// Sinc3 decimator by 512 for the modulator's bitstream, in Hogenauer form.
// Three integrators run at the clock rate on the bit taken as 0 or 1, and
// every 512th clock three combs difference the last integrator's value
// against the one taken 512 clocks before. All registers are 28 bits wide
// and wrap, which the combs undo, so a steady stream of ones gives 2^27.

module sinc3_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [27:0] data,
    output logic        valid
);

    logic [27:0] integrator1, integrator2, integrator3;
    logic [27:0] comb1_delay, comb2_delay, comb3_delay;
    logic [27:0] comb1, comb2, comb3;
    logic [8:0]  phase;

    // integrators at the clock rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {27'd0, bit_in};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // combs at the output rate
    assign comb1 = integrator3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            phase <= phase + 9'd1;
            valid <= 1'b0;
            if (phase == 9'd511) begin
                comb1_delay <= integrator3;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                data        <= comb3;
                valid       <= 1'b1;
            end
        end
    end

endmodule
