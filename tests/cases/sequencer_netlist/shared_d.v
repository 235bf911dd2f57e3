module sequencer(clk, d, q, r);
  input clk;
  input d;
  output q;
  output r;
  sky130_fd_sc_hd__dfxtp_1 first (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
  sky130_fd_sc_hd__dfxtp_1 second (
    .CLK(clk),
    .D(d),
    .Q(r)
  );
endmodule
