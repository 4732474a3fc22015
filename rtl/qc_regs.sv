module qc_regs (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  input  logic        lock,
  input  logic        cal_error,
  input  logic        trim_error,
  input  logic        ready,
  input  logic        lock_lost,
  input  logic        retried,
  input  logic        cen_en,
  input  logic [3:0]  state_code,
  input  logic [2:0]  band,
  input  logic [7:0]  count_mid,
  input  logic [7:0]  count_far,
  input  logic [3:0]  pump_code,
  input  logic [5:0]  far_delta,
  input  logic [3:0]  code,
  input  logic [3:0]  os_track,
  input  logic [3:0]  code_normal,
  input  logic [3:0]  code_swapped,
  input  logic [3:0]  os_zero,
  input  logic [1:0]  mode_applied,
  output logic [1:0]  mode,
  output logic [1:0]  hysteresis,
  output logic [1:0]  m,
  output logic        restart,
  output logic        force_band_en,
  output logic [2:0]  force_band,
  output logic        force_pump_en,
  output logic [3:0]  force_pump,
  output logic        force_trim_en,
  output logic [3:0]  force_trim
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] DIVIDER = 8'h04;
  localparam logic [7:0] STATUS = 8'h08;
  localparam logic [7:0] BAND = 8'h0c;
  localparam logic [7:0] PUMP = 8'h10;
  localparam logic [7:0] TRIM = 8'h14;
  localparam logic [7:0] FORCE = 8'h18;

  logic        write;
  logic        bad_write;
  logic        lost;
  logic [31:0] read_value;

  assign write = psel && penable && pwrite;
  assign pready = 1'b1;

  always_comb begin
    case (paddr)
      CONTROL: read_value = {18'd0, mode_applied, 6'd0, hysteresis, 2'd0, mode};
      DIVIDER: read_value = {27'd0, 5'd13 + 5'(m)};
      STATUS:  read_value = {20'd0, state_code, cen_en, retried, lost, bad_write, ready, trim_error, cal_error, lock};
      BAND:    read_value = {8'd0, count_far, count_mid, 5'd0, band};
      PUMP:    read_value = {18'd0, far_delta, 4'd0, pump_code};
      TRIM:    read_value = {12'd0, os_zero, code_swapped, code_normal, os_track, code};
      FORCE:   read_value = {5'd0, force_trim_en, force_pump_en, force_band_en, 4'd0, force_trim,
                             4'd0, force_pump, 5'd0, force_band};
      default: read_value = '0;
    endcase
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      prdata <= '0;
      mode <= 2'd0;
      hysteresis <= 2'd1;
      m <= 2'd3;
      restart <= 1'b0;
      force_band_en <= 1'b0;
      force_band <= 3'd4;
      force_pump_en <= 1'b0;
      force_pump <= 4'd8;
      force_trim_en <= 1'b0;
      force_trim <= 4'd8;
      bad_write <= 1'b0;
      lost <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (lock_lost) lost <= 1'b1;

      // read data is taken in the setup phase
      if (psel && !penable && !pwrite) prdata <= read_value;

      // a value out of range keeps the old one and flags the write
      if (write) begin
        case (paddr)
          CONTROL: begin
            if (pwdata[1:0] == 2'd3) begin
              bad_write <= 1'b1;
            end else begin
              mode <= pwdata[1:0];
              hysteresis <= pwdata[5:4];
              restart <= pwdata[8];
            end
          end
          DIVIDER: begin
            if (pwdata < 32'd13 || pwdata > 32'd16) begin
              bad_write <= 1'b1;
            end else if (pwdata[4:0] - 5'd13 != 5'(m)) begin
              m <= 2'(pwdata[4:0] - 5'd13);
              restart <= 1'b1;
            end
          end
          STATUS: begin
            if (pwdata[4]) bad_write <= 1'b0;
            if (pwdata[5]) lost <= 1'b0;
          end
          FORCE: begin
            if (pwdata[7:0] > 8'd7 || pwdata[15:8] > 8'd15 || pwdata[23:16] > 8'd15) begin
              bad_write <= 1'b1;
            end else begin
              force_band <= pwdata[2:0];
              force_pump <= pwdata[11:8];
              force_trim <= pwdata[19:16];
              force_band_en <= pwdata[24];
              force_pump_en <= pwdata[25];
              force_trim_en <= pwdata[26];
            end
          end
          default: bad_write <= 1'b1;
        endcase
      end
    end
  end

endmodule
