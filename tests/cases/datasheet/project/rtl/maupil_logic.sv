// Logic stub for the datasheet tests

module maupil_logic #(
    parameter logic [7:0] CTRL_RESET = 8'h0d,
    parameter logic [3:0] DIV_RESET = 4'd8
) ();
endmodule
