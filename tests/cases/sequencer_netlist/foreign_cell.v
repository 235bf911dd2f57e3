module sequencer(clk, d, q);
  input clk;
  input d;
  output q;
  my_flop state (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
endmodule
