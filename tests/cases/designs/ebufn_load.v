// ----------------------------------------------------------------------
// ebufn_load.v  Three-state and plain buffer on output ports
// ----------------------------------------------------------------------

module ebufn_load (data, enable_bar, tristate_out, buffer_out);
  input  data;
  input  enable_bar;
  output tristate_out;
  output buffer_out;

  sky130_fd_sc_hd__ebufn_4 tristate (.A(data), .TE_B(enable_bar), .Z(tristate_out));
  sky130_fd_sc_hd__buf_8   buffer   (.A(data), .X(buffer_out));
endmodule
