module decimator_syntax_error;
    logic a
    initial $finish(0);
endmodule
