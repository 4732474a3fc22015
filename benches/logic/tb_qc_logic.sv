`timescale 1ns / 1ps

module tb_qc_logic;

  logic        refclk = 1'b0;
  logic        rst_n;
  logic        fb = 1'b0;
  logic        dec = 1'b0;
  logic        lo = 1'b0;
  logic        hi = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  wire  [31:0] prdata;
  wire         pready;
  wire         pd;
  wire         rst;
  wire         rstm;
  wire  [2:0]  b;
  wire  [3:0]  icp;
  wire  [1:0]  m;
  wire  [1:0]  presel;
  wire  [15:1] ti;
  wire  [15:1] tq;
  wire         swap;
  wire         az;
  wire  [3:0]  os;
  wire         cen_en;
  real         half_ns;

  // reference from the parameters' f_ref, no default
  initial begin
    if (!$value$plusargs("half_ns=%f", half_ns)) $fatal(1, "plusarg half_ns missing");
    forever #(half_ns) refclk = ~refclk;
  end

  qc_logic dut (.*);

endmodule
