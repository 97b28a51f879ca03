// Model run: DC or sine input from reset, bits to a file

`timescale 1ns/1ps

module model_tb #(
    parameter int CHOP_FIRST = 1
);

    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic chop = 1'b0;
    logic bit_out;
    real  u = 0.0;
    real  ota1_noise = 0.0;
    real  ktc_noise = 0.0;

    modulator_model #(.CHOP_FIRST(CHOP_FIRST)) loop (
        .clk(clk), .rst(rst), .chop(chop), .u(u),
        .ota1_noise(ota1_noise), .ktc_noise(ktc_noise), .bit_out(bit_out)
    );

    string params_path, noise_path, bits_path, signs_path;
    real   offset, amplitude, y1_peak;
    string extra;
    // Icarus reads text into packed vectors only
    logic [8*128-1:0] line;
    int    bin, samples, settle, chopped, noise_file, bits_file, signs_file, n;

    always #3333 clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_tb: no +bits=FILE");
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_tb: no +samples=N");
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("bin=%d", bin)) bin = 0;
        if (!$value$plusargs("settle=%d", settle)) settle = 0;
        if (!$value$plusargs("chop=%d", chopped)) chopped = 0;
        if (chopped != 0 && chopped != 1) $fatal(1, "model_tb: +chop must be 0 or 1");
        chop = chopped;
        if ($value$plusargs("params=%s", params_path)) loop.load(params_path);

        // noise lines are "ota1 ktc", OTA1's part and the sampling kT/C
        noise_file = 0;
        if ($value$plusargs("noise=%s", noise_path)) begin
            noise_file = $fopen(noise_path, "r");
            if (noise_file == 0) $fatal(1, "model_tb: cannot open %s", noise_path);
        end
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "model_tb: cannot open %s", bits_path);
        signs_file = 0;
        if ($value$plusargs("signs=%s", signs_path)) begin
            signs_file = $fopen(signs_path, "w");
            if (signs_file == 0) $fatal(1, "model_tb: cannot open %s", signs_path);
        end

        // rst over four rising edges, released while clk is high
        repeat (4) @(posedge clk);
        #1000 rst = 1'b0;

        // Input and noise for each update are set on the falling edge before
        // it. Each counted line holds the bit decided at an edge and the
        // chopper state of the cycle that the edge begins.
        y1_peak = 0.0;
        for (n = -settle; n < samples; n++) begin
            @(negedge clk);
            u = offset + amplitude * $sin(2.0 * PI * bin * n / samples);
            if (noise_file != 0) begin
                if ($fgets(line, noise_file) == 0)
                    $fatal(1, "model_tb: noise sequence shorter than the run");
                if ($sscanf(line, "%f %f %s", ota1_noise, ktc_noise, extra) != 2)
                    $fatal(1, "model_tb: noise line %0d is not two numbers", n + settle + 1);
            end
            @(posedge clk);
            #1;
            if (n >= 0) begin
                $fwrite(bits_file, "%0d\n", bit_out);
                if (signs_file != 0) $fwrite(signs_file, "%0d\n", $rtoi(loop.chop_sign));
                if (loop.y1 > y1_peak) y1_peak = loop.y1;
                if (-loop.y1 > y1_peak) y1_peak = -loop.y1;
            end
        end
        $fclose(bits_file);
        if (signs_file != 0) $fclose(signs_file);
        $display("y1_peak = %.6f", y1_peak);
        $finish;
    end

endmodule
