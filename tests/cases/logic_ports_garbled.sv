module qc_logic (
  input  logic        refclk,
  input  logic        rst_n,
  output reg          pd, ti
);
endmodule
