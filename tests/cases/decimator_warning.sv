module decimator_warning;
    assign undeclared = 1'b1;
    initial begin
        $display("unknown_outputs = 0");
        $finish(0);
    end
endmodule
