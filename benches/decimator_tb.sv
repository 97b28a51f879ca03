// Sinc3 decimator against a direct sum over the bits of the ideal loop model

`timescale 1ns/1ps

module decimator_tb;

    localparam int  RATIO  = 512;
    localparam int  TAPS   = 3*(RATIO - 1) + 1;
    localparam real PERIOD = 1.0e9 / 150.0e3;

    // The word on valid after the edge that took bit k holds bits k-3 down to
    // k-1536, because each of the three integrators adds a register.
    localparam int LATENCY = 3;

    // stimulus, in output words
    localparam int  DC_WORDS   = 32;
    localparam int  SINE_WORDS = 416;
    localparam int  WORDS      = 3*DC_WORDS + SINE_WORDS;
    localparam int  CLOCKS     = WORDS*RATIO;
    localparam real AMPLITUDE  = 0.5;
    localparam real FREQUENCY  = 50.0;

    // A DC word counts once its window starts a word after the step, and must
    // lie within 1e-5 of full scale of (1 + u)/2. This checks the stimulus and
    // the stored bits, not the decimator.
    localparam real DC_TOLERANCE = 1.0e-5;
    localparam int  DC_MIN_WORDS = 84;

    localparam int  SHOWN = 10;

    logic        model_clk = 1'b0;
    logic        decimator_clk;
    logic        rst = 1'b1;
    logic        rst_n = 1'b0;
    real         u = 0.0;
    logic        bit_out;
    logic [27:0] data;
    logic        valid;

    bit      stored [0:CLOCKS-1];
    int      kernel [0:TAPS-1];
    int      taken = 0;
    int      word = 0;
    int      failures = 0;
    int      compared = 0;
    int      dc_words = 0;
    real     dc_error = 0.0;

    // The model changes bit_out on its rising edge, so the decimator is
    // clocked on the falling edge, half a period after the bit has settled.
    always #(PERIOD/2) model_clk = ~model_clk;
    assign decimator_clk = ~model_clk;

    modulator_model model (
        .clk(model_clk), .rst(rst), .chop(1'b0), .u(u),
        .ota1_noise(0.0), .ktc_noise(0.0), .bit_out(bit_out)
    );

    sinc3_decimator dut (
        .clk(decimator_clk), .rst_n(rst_n), .bit_in(bit_out), .data(data), .valid(valid)
    );

    function automatic real dc_level(input int segment);
        case (segment)
            0: return 0.0;
            1: return 0.25;
            default: return -0.4;
        endcase
    endfunction

    function automatic int segment_of(input int clock);
        return (clock / RATIO < 3*DC_WORDS) ? clock / (DC_WORDS*RATIO) : 3;
    endfunction

    function automatic real input_at(input int clock);
        int segment = segment_of(clock);
        if (segment < 3) return dc_level(segment);
        return AMPLITUDE * $sin(2.0*3.14159265358979 * FREQUENCY * PERIOD*1.0e-9
                                * (clock - 3*DC_WORDS*RATIO));
    endfunction

    // kernel as three boxcars convolved
    initial begin
        int triangle [0:2*RATIO-2];
        longint total;
        total = 0;
        foreach (triangle[i]) triangle[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        for (int a = 0; a < RATIO; a++)
            for (int b = 0; b < RATIO; b++)
                triangle[a + b]++;
        for (int a = 0; a < RATIO; a++)
            foreach (triangle[i])
                kernel[a + i] += triangle[i];
        foreach (kernel[i]) total += kernel[i];
        if (total != longint'(RATIO)**3)
            $fatal(1, "sinc3 kernel sums to %0d", total);
    end

    // reset, released between edges of both clocks
    initial begin
        #(10.25*PERIOD);
        rst = 1'b0;
        rst_n = 1'b1;
    end

    initial begin
        #((CLOCKS + 20)*PERIOD);
        $fatal(1, "the run did not end after %0d clocks", CLOCKS);
    end

    // store the bit the decimator takes
    always @(posedge decimator_clk) begin
        if (rst_n && taken < CLOCKS) begin
            stored[taken] = bit_out;
            taken++;
            u = (taken < CLOCKS) ? input_at(taken) : 0.0;
        end
    end

    // Words are checked half a period after the edge that registered them.
    // A word is due after every 512th bit taken, and a missing, extra or
    // unknown valid counts as a failure.
    always @(negedge decimator_clk) begin
        logic due;
        if (rst_n) begin
            due = (taken > 0 && taken % RATIO == 0);
            if (valid !== due) begin
                failures++;
                if (failures <= SHOWN)
                    $display("word %0d: valid %b after bit %0d", word, valid, taken - 1);
            end
            if (due) begin
                check_word(word, taken - 1 - LATENCY);
                word++;
            end
            if (taken == CLOCKS) finish_run();
        end
    end

    // The first words reach back before the first bit taken. The kernel spans
    // 1534 bits and the integrators add 3, so the first word with its window
    // filled is the fourth (after bit 2047), and the first 3 are skipped.
    task automatic check_word(input int number, input int newest);
        longint sum = 0;
        logic [27:0] reference;
        int oldest = newest - (TAPS - 1);
        int segment;
        real expected, error;

        if (oldest < 0) return;
        for (int j = 0; j < TAPS; j++)
            if (stored[newest - j]) sum += kernel[j];
        // The registers wrap at 2^28, so the sum is taken modulo 2^28. It peaks
        // at 2^27 (all ones), which the low 28 bits still hold.
        reference = sum[27:0];

        compared++;
        if (data !== reference) begin
            failures++;
            if (failures <= SHOWN)
                $display("word %0d: data %h, reference %h", number, data, reference);
        end

        segment = segment_of(oldest);
        if (segment < 3 && segment_of(newest) == segment
                && oldest >= segment*DC_WORDS*RATIO + RATIO) begin
            expected = (1.0 + dc_level(segment)) / 2.0;
            error = real'(sum) / real'(longint'(RATIO)**3) - expected;
            if (error < 0.0) error = -error;
            if (error > dc_error) dc_error = error;
            dc_words++;
        end
    endtask

    task automatic finish_run;
        if (dc_words < DC_MIN_WORDS || dc_error > DC_TOLERANCE)
            $fatal(1, "the bitstream does not follow the input: %0d DC words, error %g",
                   dc_words, dc_error);
        $display("failures = %0d", failures);
        $display("words_compared = %0d", compared);
        $finish(0);
    endtask

endmodule
