module decimator_clean;
    initial begin
        $display("unknown_outputs = 3");
        $finish(0);
    end
endmodule
