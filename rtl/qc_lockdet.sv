module qc_lockdet #(
  parameter int WIDTH = 10,
  parameter int WINDOW = 32,
  parameter int TOLERANCE = 1,
  parameter int GOOD_TO_LOCK = 3,
  parameter int BAD_TO_LOSE = 2,
  parameter int OUTSIDE_TO_LOSE = 8
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic [WIDTH-1:0] count,
  input  logic             lo,
  input  logic             hi,
  output logic             locked
);

  logic [$clog2(WINDOW)-1:0] cycle;
  logic [WIDTH-1:0]          start;
  logic [WIDTH-1:0]          edges;
  logic                      outside;
  logic                      good;
  logic [2:0]                good_run;
  logic [2:0]                bad_run;
  logic [3:0]                outside_run;

  assign edges = count - start;
  assign good = edges >= WIDTH'(WINDOW - TOLERANCE) && edges <= WIDTH'(WINDOW + TOLERANCE)
                && !outside && !lo && !hi;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      start <= '0;
      outside <= 1'b0;
      good_run <= '0;
      bad_run <= '0;
      outside_run <= '0;
      locked <= 1'b0;
    end else if (!enable) begin
      cycle <= '0;
      start <= count;
      outside <= 1'b0;
      good_run <= '0;
      bad_run <= '0;
      outside_run <= '0;
      locked <= 1'b0;
    end else begin
      cycle <= cycle + 1'b1;
      if (lo || hi) outside <= 1'b1;

      // vctrl held outside the window drops lock at once, whatever the counts say
      if (!lo && !hi) outside_run <= '0;
      else if (outside_run != 4'(OUTSIDE_TO_LOSE)) outside_run <= outside_run + 1'b1;
      if (locked && outside_run == 4'(OUTSIDE_TO_LOSE - 1) && (lo || hi)) locked <= 1'b0;

      // window end
      if (cycle == $clog2(WINDOW)'(WINDOW - 1)) begin
        start <= count;
        outside <= 1'b0;
        if (good) begin
          bad_run <= '0;
          if (!locked) begin
            if (good_run == 3'(GOOD_TO_LOCK - 1)) begin
              locked <= 1'b1;
              good_run <= '0;
            end else begin
              good_run <= good_run + 1'b1;
            end
          end
        end else begin
          good_run <= '0;
          if (locked) begin
            if (bad_run == 3'(BAD_TO_LOSE - 1)) begin
              locked <= 1'b0;
              bad_run <= '0;
            end else begin
              bad_run <= bad_run + 1'b1;
            end
          end
        end
      end
    end
  end

endmodule
