module qc_logic (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic [7:0]  paddr,
  output logic [31:0] prdata,
  output logic        pd,
  output logic [15:1] ti
);
endmodule
