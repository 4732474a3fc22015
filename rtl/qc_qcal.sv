module qc_qcal (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        track_en,
  input  logic [1:0]  mode,
  input  logic [1:0]  hysteresis,
  input  logic        force_trim_en,
  input  logic [3:0]  force_trim,
  input  logic        dec,
  output logic [15:1] ti,
  output logic [15:1] tq,
  output logic        swap,
  output logic        az,
  output logic [3:0]  os,
  output logic        done,
  output logic        trim_error,
  output logic [1:0]  mode_applied,
  output logic [3:0]  code,
  output logic [3:0]  code_normal,
  output logic [3:0]  code_swapped,
  output logic [3:0]  os_zero,
  output logic [3:0]  os_track
);

  localparam logic [1:0] TRACK = 2'd0;
  localparam logic [1:0] BYPASS = 2'd2;

  // the comparator decision used is the one taken two reference edges after the controls change,
  // so the averagers settle for 8 ns; it reaches the logic on the third edge
  localparam logic [1:0] DECISION_WAIT = 2'd2;
  localparam int VOTES = 2;

  typedef enum logic [2:0] {
    IDLE         = 3'd0,
    ZERO         = 3'd1,
    NORMAL       = 3'd2,
    SWAPPED      = 3'd3,
    FLIP_NORMAL  = 3'd4,
    FLIP_SWAPPED = 3'd5,
    TRACKING     = 3'd6
  } state_t;

  function automatic logic [15:1] thermometer(input logic [3:0] value);
    logic [15:1] bits;
    for (int k = 1; k <= 15; k++) bits[k] = value >= 4'(k);
    thermometer = bits;
  endfunction

  function automatic logic [3:0] midpoint(input logic [3:0] low, input logic [3:0] high);
    logic [4:0] half;
    half = 5'((6'(low) + 6'(high) + 6'd2) >> 1);
    midpoint = half > 5'd15 ? 4'd15 : 4'(half);
  endfunction

  function automatic logic at_end(input logic [3:0] value);
    at_end = value == 4'd0 || value == 4'd15;
  endfunction

  state_t             state, state_n;
  logic [3:0]         code_n;
  logic [3:0]         sar, sar_n;
  logic [1:0]         position, position_n;
  logic [1:0]         wait_count, wait_n;
  logic               swap_n, az_n;
  logic [3:0]         os_n;
  logic [3:0]         code_normal_n, code_swapped_n, os_zero_n, os_track_n;
  logic [3:0]         flip_normal, flip_normal_n;
  logic               first, first_n;
  logic               phase, phase_n;
  logic signed [2:0]  votes, votes_n;
  logic               trim_error_n;
  logic               done_n;
  logic [1:0]         mode_applied_n;
  logic               busy_n;
  logic [3:0]         applied_n;
  logic [3:0]         trial;
  logic [3:0]         kept;
  logic [3:0]         next_bit;
  logic               decide;
  logic               keep;
  logic [3:0]         os_raised;
  logic [3:0]         os_lowered;
  logic [3:0]         centre;

  assign decide = wait_count == 2'd0;
  assign trial = sar | (4'b1000 >> position);
  assign next_bit = 4'b0100 >> position;
  assign os_raised = 5'(os_track) + 5'(hysteresis) > 5'd15 ? 4'd15 : os_track + 4'(hysteresis);
  assign os_lowered = os_track < 4'(hysteresis) ? 4'd0 : os_track - 4'(hysteresis);
  assign centre = midpoint(code_normal, kept);

  // a decision of 1 means the detector's positive output is above its negative: in the normal
  // polarity the spacing is too large and the code must rise; a higher offset code raises the
  // comparator's threshold
  always_comb begin
    case (state)
      NORMAL: keep = dec;
      SWAPPED: keep = !dec;
      default: keep = dec;
    endcase
    kept = keep ? trial : sar;
  end

  always_comb begin
    state_n = state;
    code_n = code;
    sar_n = sar;
    position_n = position;
    wait_n = wait_count == 2'd0 ? 2'd0 : wait_count - 1'b1;
    swap_n = swap;
    az_n = az;
    os_n = os;
    code_normal_n = code_normal;
    code_swapped_n = code_swapped;
    os_zero_n = os_zero;
    os_track_n = os_track;
    flip_normal_n = flip_normal;
    first_n = first;
    phase_n = phase;
    votes_n = votes;
    trim_error_n = trim_error;
    done_n = 1'b0;

    if (abort) begin
      state_n = IDLE;
      swap_n = 1'b0;
      az_n = 1'b0;
    end else if (start) begin
      state_n = ZERO;
      az_n = 1'b1;
      swap_n = 1'b0;
      os_n = 4'b1000;
      sar_n = '0;
      position_n = '0;
      wait_n = DECISION_WAIT;
      trim_error_n = 1'b0;
    end else begin
      case (state)

        // comparator offset with its inputs shorted
        ZERO: if (decide) begin
          wait_n = DECISION_WAIT;
          if (position == 2'd3) begin
            os_zero_n = kept;
            if (at_end(kept)) trim_error_n = 1'b1;
            state_n = NORMAL;
            az_n = 1'b0;
            os_n = kept;
            code_n = 4'b1000;
            sar_n = '0;
            position_n = '0;
          end else begin
            sar_n = kept;
            position_n = position + 1'b1;
            os_n = kept | next_bit;
          end
        end

        // one pass in each polarity
        NORMAL, SWAPPED: if (decide) begin
          wait_n = DECISION_WAIT;
          if (position == 2'd3) begin
            if (at_end(kept)) trim_error_n = 1'b1;
            sar_n = '0;
            position_n = '0;
            if (state == NORMAL) begin
              code_normal_n = kept;
              state_n = SWAPPED;
              swap_n = 1'b1;
              code_n = 4'b1000;
            end else begin
              code_swapped_n = kept;
              state_n = FLIP_NORMAL;
              swap_n = 1'b0;
              code_n = centre;
              os_n = 4'b1000;
            end
          end else begin
            sar_n = kept;
            position_n = position + 1'b1;
            code_n = kept | next_bit;
          end
        end

        // offset code at the centre code, where both polarities flip, then their midpoint
        FLIP_NORMAL, FLIP_SWAPPED: if (decide) begin
          wait_n = DECISION_WAIT;
          if (position == 2'd3) begin
            if (at_end(kept)) trim_error_n = 1'b1;
            sar_n = '0;
            position_n = '0;
            if (state == FLIP_NORMAL) begin
              flip_normal_n = kept;
              state_n = FLIP_SWAPPED;
              swap_n = 1'b1;
              os_n = 4'b1000;
            end else begin
              os_track_n = midpoint(flip_normal, kept);
              state_n = TRACKING;
              swap_n = 1'b0;
              os_n = midpoint(flip_normal, kept);
              phase_n = 1'b0;
              votes_n = '0;
              done_n = 1'b1;
            end
          end else begin
            sar_n = kept;
            position_n = position + 1'b1;
            os_n = kept | next_bit;
          end
        end

        // track: two decisions, threshold raised then lowered, move only when both agree
        TRACKING: begin
          if (!track_en || mode_applied != TRACK || force_trim_en) begin
            os_n = os_raised;
            phase_n = 1'b0;
            votes_n = '0;
            wait_n = DECISION_WAIT;
          end else if (decide) begin
            wait_n = DECISION_WAIT;
            if (!phase) begin
              first_n = dec;
              phase_n = 1'b1;
              os_n = os_lowered;
            end else begin
              phase_n = 1'b0;
              os_n = os_raised;
              if (first && dec) begin
                votes_n = votes > 0 ? votes + 1'b1 : 3'sd1;
              end else if (!first && !dec) begin
                votes_n = votes < 0 ? votes - 1'b1 : -3'sd1;
              end else begin
                votes_n = '0;
              end
              if (votes_n == 3'(VOTES)) begin
                votes_n = '0;
                if (code == 4'd15) trim_error_n = 1'b1;
                else code_n = code + 1'b1;
              end else if (votes_n == -3'(VOTES)) begin
                votes_n = '0;
                if (code == 4'd0) trim_error_n = 1'b1;
                else code_n = code - 1'b1;
              end
            end
          end
        end

        default: ;
      endcase
    end

    // mode changes wait for the running calibration
    busy_n = state_n == ZERO || state_n == NORMAL || state_n == SWAPPED
             || state_n == FLIP_NORMAL || state_n == FLIP_SWAPPED;
    mode_applied_n = busy_n ? mode_applied : mode;
    if (busy_n) applied_n = code_n;
    else if (mode_applied_n == BYPASS) applied_n = 4'd8;
    else if (force_trim_en) applied_n = force_trim;
    else applied_n = code_n;
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      code <= 4'd8;
      sar <= '0;
      position <= '0;
      wait_count <= DECISION_WAIT;
      swap <= 1'b0;
      az <= 1'b0;
      os <= 4'd8;
      code_normal <= 4'd8;
      code_swapped <= 4'd8;
      os_zero <= 4'd8;
      os_track <= 4'd8;
      flip_normal <= 4'd8;
      first <= 1'b0;
      phase <= 1'b0;
      votes <= '0;
      trim_error <= 1'b0;
      done <= 1'b0;
      mode_applied <= TRACK;
      ti <= thermometer(4'd8);
      tq <= thermometer(4'd7);
    end else begin
      state <= state_n;
      code <= code_n;
      sar <= sar_n;
      position <= position_n;
      wait_count <= wait_n;
      swap <= swap_n;
      az <= az_n;
      os <= os_n;
      code_normal <= code_normal_n;
      code_swapped <= code_swapped_n;
      os_zero <= os_zero_n;
      os_track <= os_track_n;
      flip_normal <= flip_normal_n;
      first <= first_n;
      phase <= phase_n;
      votes <= votes_n;
      trim_error <= trim_error_n;
      done <= done_n;
      mode_applied <= mode_applied_n;
      ti <= thermometer(applied_n);
      tq <= thermometer(4'd15 - applied_n);
    end
  end

endmodule
