module sequencer(clk, d, q);
  input clk;
  input d;
  output q;
  sky130_fd_sc_hd__dlxtp_1 hold_latch (
    .D(d),
    .GATE(clk),
    .Q(q)
  );
endmodule
