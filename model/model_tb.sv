// Model run: DC or sine input from reset, bits to a file

`timescale 1ns/1ps

module model_tb;

    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic bit_out;
    real  u = 0.0;
    real  noise = 0.0;

    modulator_model loop (.clk(clk), .rst(rst), .u(u), .noise(noise), .bit_out(bit_out));

    string params_path, noise_path, bits_path;
    real   offset, amplitude;
    int    bin, samples, settle, noise_file, bits_file, n;

    always #3333 clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_tb: no +bits=FILE");
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_tb: no +samples=N");
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("bin=%d", bin)) bin = 0;
        if (!$value$plusargs("settle=%d", settle)) settle = 0;
        if ($value$plusargs("params=%s", params_path)) loop.load(params_path);
        noise_file = 0;
        if ($value$plusargs("noise=%s", noise_path)) begin
            noise_file = $fopen(noise_path, "r");
            if (noise_file == 0) $fatal(1, "model_tb: cannot open %s", noise_path);
        end
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "model_tb: cannot open %s", bits_path);

        // rst over four rising edges, released while clk is high
        repeat (4) @(posedge clk);
        #1000 rst = 1'b0;

        // Input and noise for each update are set on the falling edge before it.
        for (n = -settle; n < samples; n++) begin
            @(negedge clk);
            u = offset + amplitude * $sin(2.0 * PI * bin * n / samples);
            if (noise_file != 0)
                if ($fscanf(noise_file, "%f", noise) != 1)
                    $fatal(1, "model_tb: noise sequence shorter than the run");
            @(posedge clk);
            #1;
            if (n >= 0) $fwrite(bits_file, "%0d\n", bit_out);
        end
        $fclose(bits_file);
        $finish;
    end

endmodule
