module qc_seq #(
  parameter int WIDTH = 10
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] count,
  input  logic             locked,
  input  logic             restart,
  input  logic             force_band_en,
  input  logic [2:0]       force_band,
  input  logic             force_pump_en,
  input  logic [3:0]       force_pump,
  input  logic             cal_done,
  output logic             pd,
  output logic             rst,
  output logic             rstm,
  output logic [2:0]       b,
  output logic [3:0]       icp,
  output logic [1:0]       presel,
  output logic             lock_en,
  output logic             lock,
  output logic             lock_lost,
  output logic             cen_en,
  output logic             cal_start,
  output logic             cal_abort,
  output logic             track_en,
  output logic             ready,
  output logic             cal_error,
  output logic             retried,
  output logic [3:0]       state_code,
  output logic [2:0]       band,
  output logic [3:0]       pump_code,
  output logic [5:0]       far_delta,
  output logic [7:0]       count_mid,
  output logic [7:0]       count_far
);

  // cycles of the 250 MHz reference
  localparam int BIAS_CYCLES = 64;    // vpre_mid up, and vcen behind it from 0 V
  localparam int BAND_SETTLE = 6;     // output flop, ring and three cycles of synchroniser
  localparam int PRESET_SETTLE = 32;  // under the 5 mV settling at ss_hot, far count a few mV short
  localparam int WINDOW = 64;
  localparam int LOCK_TIMEOUT = 256;
  localparam int RELOCK_TIMEOUT = 256;
  // vcen is tied back to vpre_mid once cen_en falls; no band window opens before it is there
  localparam int CEN_SETTLE = 64;

  localparam logic [1:0] PRESET_NONE = 2'b00;
  localparam logic [1:0] PRESET_LO = 2'b01;
  localparam logic [1:0] PRESET_MID = 2'b10;
  localparam logic [1:0] PRESET_HI = 2'b11;

  typedef enum logic [3:0] {
    BIAS      = 4'd0,
    CENTRE    = 4'd1,
    SEARCH    = 4'd2,
    NEIGHBOUR = 4'd3,
    FAR       = 4'd4,
    PARK      = 4'd5,
    ACQUIRE   = 4'd6,
    CALIBRATE = 4'd7,
    READY     = 4'd8,
    RELOCK    = 4'd9,
    FAILED    = 4'd10
  } state_t;

`include "qc_pump_table.svh"

  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] c);
    distance = c >= WIDTH'(WINDOW) ? c - WIDTH'(WINDOW) : WIDTH'(WINDOW) - c;
  endfunction

  function automatic logic [7:0] saturate(input logic [WIDTH-1:0] c);
    saturate = c > WIDTH'(255) ? 8'd255 : c[7:0];
  endfunction

  state_t           state;
  logic [8:0]       timer;
  logic [WIDTH-1:0] start;
  logic [WIDTH-1:0] edges;
  logic             window_end;
  logic [1:0]       step;
  logic [2:0]       result;
  logic             last_kept;
  logic [WIDTH-1:0] count_low;
  logic [WIDTH-1:0] count_high;
  logic [WIDTH-1:0] count_at_mid;
  logic [WIDTH-1:0] span;
  logic [2:0]       other;
  logic [2:0]       searched;
  logic             keep_neighbour;
  logic [WIDTH-1:0] chosen_count;
  logic             calibrated;
  logic [6:0]       cen_wait;

  assign edges = count - start;

  // the search's own band and the neighbour just counted
  assign searched = last_kept ? result : result + 1'b1;
  assign keep_neighbour = force_band_en || (last_kept ? distance(edges) < distance(count_low)
                                                      : distance(edges) <= distance(count_high));
  assign chosen_count = keep_neighbour ? edges : last_kept ? count_low : count_high;
  assign window_end = timer == 9'd0;
  assign span = edges >= count_at_mid ? edges - count_at_mid : count_at_mid - edges;
  // the first lock window opens once /M's first edge has crossed the synchroniser
  assign lock_en = (state == ACQUIRE && timer < 9'(LOCK_TIMEOUT - 4)) || state == CALIBRATE
                   || state == READY || state == RELOCK;
  assign lock = lock_en && locked;
  assign track_en = state == READY && locked;
  assign ready = state == READY;
  assign state_code = state;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      timer <= 9'(BIAS_CYCLES - 1);
      start <= '0;
      step <= '0;
      result <= '0;
      last_kept <= 1'b0;
      count_low <= '0;
      count_high <= '0;
      count_at_mid <= '0;
      other <= '0;
      calibrated <= 1'b0;
      pd <= 1'b1;
      rst <= 1'b1;
      rstm <= 1'b1;
      presel <= PRESET_MID;
      band <= 3'd4;
      pump_code <= 4'd8;
      far_delta <= '0;
      count_mid <= '0;
      count_far <= '0;
      cal_start <= 1'b0;
      cal_abort <= 1'b0;
      cal_error <= 1'b0;
      retried <= 1'b0;
      lock_lost <= 1'b0;
      cen_en <= 1'b0;
      cen_wait <= 7'(CEN_SETTLE - 1);
    end else begin
      cal_start <= 1'b0;
      cal_abort <= 1'b0;
      lock_lost <= 1'b0;
      if (timer != 9'd0) timer <= timer - 1'b1;
      if (timer == 9'(WINDOW)) start <= count;
      if (cen_wait != 7'd0) cen_wait <= cen_wait - 1'b1;

      // a new M or a restart runs the search again from the mid preset
      if (restart && state != BIAS) begin
        state <= CENTRE;
        timer <= 9'(PRESET_SETTLE - 1);
        rst <= 1'b1;
        rstm <= 1'b0;
        presel <= PRESET_MID;
        cal_error <= 1'b0;
        retried <= 1'b0;
        calibrated <= 1'b0;
        cal_abort <= 1'b1;
        cen_en <= 1'b0;
        if (cen_en) cen_wait <= 7'(CEN_SETTLE - 1);
      end else begin
        case (state)

          // bias settle with the ring running at the mid preset, /M held
          BIAS: begin
            pd <= 1'b0;
            if (timer == 9'd0) begin
              rstm <= 1'b0;
              state <= CENTRE;
              timer <= 9'(BAND_SETTLE - 1);
            end
          end

          CENTRE: begin
            if (timer == 9'd0 && cen_wait == 7'd0) begin
              step <= '0;
              result <= '0;
              if (force_band_en) begin
                band <= force_band;
                other <= force_band;
                state <= NEIGHBOUR;
              end else begin
                band <= 3'd4;
                state <= SEARCH;
              end
              timer <= 9'(BAND_SETTLE + WINDOW);
            end
          end

          // successive approximation from the msb, band 0 slowest
          SEARCH: begin
            if (window_end) begin
              if (edges < WIDTH'(WINDOW)) begin
                result <= band;
                last_kept <= 1'b1;
                count_low <= edges;
              end else begin
                last_kept <= 1'b0;
                count_high <= edges;
              end
              if (step == 2'd2) begin
                state <= NEIGHBOUR;
                if (edges < WIDTH'(WINDOW)) begin
                  other <= band == 3'd7 ? 3'd6 : band + 1'b1;
                  band <= band == 3'd7 ? 3'd6 : band + 1'b1;
                end else begin
                  other <= band - 1'b1;
                  band <= band - 1'b1;
                end
              end else begin
                step <= step + 1'b1;
                band <= (edges < WIDTH'(WINDOW) ? band : result) | (3'd2 >> step);
              end
              timer <= 9'(BAND_SETTLE + WINDOW);
            end
          end

          // the neighbour not yet counted; keep the count nearer the target
          NEIGHBOUR: begin
            if (window_end) begin
              count_at_mid <= chosen_count;
              presel <= chosen_count < WIDTH'(WINDOW) ? PRESET_HI : PRESET_LO;
              if (!keep_neighbour) band <= searched;
              else if (!force_band_en) other <= searched;
              state <= FAR;
              timer <= 9'(PRESET_SETTLE + WINDOW);
            end
          end

          // far preset: range check and gain
          FAR: begin
            if (window_end) begin
              count_mid <= saturate(count_at_mid);
              count_far <= saturate(edges);
              far_delta <= span > WIDTH'(63) ? 6'd63 : span[5:0];
              pump_code <= pump_code_of(span > WIDTH'(63) ? 6'd63 : span[5:0]);
              presel <= PRESET_MID;
              rstm <= 1'b1;
              if ((band == 3'd7 && presel == PRESET_HI && edges < WIDTH'(WINDOW)) ||
                  (band == 3'd0 && presel == PRESET_LO && edges > WIDTH'(WINDOW))) begin
                cal_error <= 1'b1;
                state <= FAILED;
              end else begin
                state <= PARK;
                timer <= 9'(PRESET_SETTLE - 1);
              end
            end
          end

          // vctrl back to mid with /M held, then one edge releases pfd, preset and /M
          PARK: begin
            if (timer == 9'd0) begin
              rst <= 1'b0;
              rstm <= 1'b0;
              presel <= PRESET_NONE;
              state <= ACQUIRE;
              timer <= 9'(LOCK_TIMEOUT - 1);
            end
          end

          ACQUIRE: begin
            if (locked) begin
              state <= CALIBRATE;
              cal_start <= 1'b1;
              cen_en <= 1'b1;
            end else if (timer == 9'd0) begin
              rst <= 1'b1;
              rstm <= 1'b1;
              presel <= PRESET_MID;
              if (retried) begin
                cal_error <= 1'b1;
                state <= FAILED;
              end else begin
                retried <= 1'b1;
                band <= other;
                other <= band;
                state <= PARK;
                timer <= 9'(PRESET_SETTLE - 1);
              end
            end
          end

          CALIBRATE: begin
            if (!locked) begin
              cal_abort <= 1'b1;
              lock_lost <= 1'b1;
              cen_en <= 1'b0;
              cen_wait <= 7'(CEN_SETTLE - 1);
              state <= RELOCK;
              timer <= 9'(RELOCK_TIMEOUT - 1);
            end else if (cal_done) begin
              calibrated <= 1'b1;
              state <= READY;
            end
          end

          READY: begin
            if (!locked) begin
              lock_lost <= 1'b1;
              cen_en <= 1'b0;
              cen_wait <= 7'(CEN_SETTLE - 1);
              state <= RELOCK;
              timer <= 9'(RELOCK_TIMEOUT - 1);
            end
          end

          // the loop gets one timeout to recover by itself, then the search runs again
          RELOCK: begin
            if (locked && calibrated) begin
              state <= READY;
              cen_en <= 1'b1;
            end else if (locked) begin
              state <= CALIBRATE;
              cal_start <= 1'b1;
              cen_en <= 1'b1;
            end else if (timer == 9'd0) begin
              state <= CENTRE;
              timer <= 9'(PRESET_SETTLE - 1);
              rst <= 1'b1;
              presel <= PRESET_MID;
              retried <= 1'b0;
              calibrated <= 1'b0;
            end
          end

          // no lock is claimed until a restart
          FAILED: begin
            cen_en <= 1'b0;
            rst <= 1'b1;
            rstm <= 1'b1;
            presel <= PRESET_MID;
          end

          default: state <= FAILED;
        endcase
      end
    end
  end

  // band and pump outputs, forced codes override
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      b <= 3'd4;
      icp <= 4'd8;
    end else begin
      b <= force_band_en ? force_band : band;
      icp <= force_pump_en ? force_pump : pump_code;
    end
  end

endmodule
