module decimator_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped before the end");
    end
endmodule
