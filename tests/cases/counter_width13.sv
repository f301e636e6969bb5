// Frequency counter at a width its groups do not divide
module counter_width13;
  logic [12:0] count;

  skirl_frequency_counter #(.WIDTH(13)) counter (
    .fcount(1'b0), .rst_n(1'b0), .ref_clk(1'b0), .reset_n(1'b0), .window_start(1'b0),
    .window_count(count)
  );
endmodule
