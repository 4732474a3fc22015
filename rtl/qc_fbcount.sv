module qc_fbcount #(
  parameter int WIDTH = 10
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             rst_fb_n,
  input  logic             fb,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] sync1;
  logic [WIDTH-1:0] sync2;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] g);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = g[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i+1] ^ g[i];
    gray_to_binary = value;
  endfunction

  assign binary_next = binary + 1'b1;

  // fb domain: only the gray flops cross
  // rst_fb_n may be released without a synchroniser because fb is stopped while the logic is in
  // reset (pd and rstm are held high)
  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // two-flop synchroniser, then back to binary
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
      count <= '0;
    end else begin
      sync1 <= gray;
      sync2 <= sync1;
      count <= gray_to_binary(sync2);
    end
  end

endmodule
