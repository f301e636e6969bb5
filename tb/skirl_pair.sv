// Two start-up logic instances on one release
`timescale 1ps/1fs

module skirl_pair (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic        a_psel,
  input  logic        a_penable,
  input  logic        a_pwrite,
  input  logic [4:0]  a_paddr,
  input  logic [31:0] a_pwdata,
  output logic [31:0] a_prdata,
  output logic        a_pready,
  output logic        a_pslverr,
  input  logic        a_fcount,
  input  logic        a_fdiv,
  output logic        a_ready,
  output logic        a_enable,
  output logic        a_cal,
  output logic        a_precharge,
  output logic [2:0]  a_regcode,
  output logic [2:0]  a_fine,
  output logic [2:0]  a_band,
  output logic [3:0]  a_trim,
  output logic [1:0]  a_na,
  output logic [1:0]  a_nb,
  output logic        a_div_rst_n,

  input  logic        b_psel,
  input  logic        b_penable,
  input  logic        b_pwrite,
  input  logic [4:0]  b_paddr,
  input  logic [31:0] b_pwdata,
  output logic [31:0] b_prdata,
  output logic        b_pready,
  output logic        b_pslverr,
  input  logic        b_fcount,
  input  logic        b_fdiv,
  output logic        b_ready,
  output logic        b_enable,
  output logic        b_cal,
  output logic        b_precharge,
  output logic [2:0]  b_regcode,
  output logic [2:0]  b_fine,
  output logic [2:0]  b_band,
  output logic [3:0]  b_trim,
  output logic [1:0]  b_na,
  output logic [1:0]  b_nb,
  output logic        b_div_rst_n
);

  logic sync;

  // Delay the AND by its gate and wires, which keeps it outside the synchronisers' aperture
  assign #200 sync = a_ready & b_ready;

  skirl_logic a (
    .ref_clk, .rst_n,
    .psel(a_psel), .penable(a_penable), .pwrite(a_pwrite), .paddr(a_paddr), .pwdata(a_pwdata),
    .prdata(a_prdata), .pready(a_pready), .pslverr(a_pslverr),
    .fcount(a_fcount), .fdiv(a_fdiv), .sync_in(sync), .ready(a_ready),
    .enable(a_enable), .cal(a_cal), .precharge(a_precharge), .regcode(a_regcode), .fine(a_fine),
    .band(a_band), .trim(a_trim), .na(a_na), .nb(a_nb), .div_rst_n(a_div_rst_n)
  );

  skirl_logic b (
    .ref_clk, .rst_n,
    .psel(b_psel), .penable(b_penable), .pwrite(b_pwrite), .paddr(b_paddr), .pwdata(b_pwdata),
    .prdata(b_prdata), .pready(b_pready), .pslverr(b_pslverr),
    .fcount(b_fcount), .fdiv(b_fdiv), .sync_in(sync), .ready(b_ready),
    .enable(b_enable), .cal(b_cal), .precharge(b_precharge), .regcode(b_regcode), .fine(b_fine),
    .band(b_band), .trim(b_trim), .na(b_na), .nb(b_nb), .div_rst_n(b_div_rst_n)
  );

endmodule
