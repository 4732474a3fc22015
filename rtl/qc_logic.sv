module qc_logic (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        dec,
  input  logic        lo,
  input  logic        hi,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pd,
  output logic        rst,
  output logic        rstm,
  output logic [2:0]  b,
  output logic [3:0]  icp,
  output logic [1:0]  m,
  output logic [1:0]  presel,
  output logic [15:1] ti,
  output logic [15:1] tq,
  output logic        swap,
  output logic        az,
  output logic [3:0]  os,
  output logic        cen_en
);

  localparam int WIDTH = 10;

  logic             rst_meta;
  logic             rst_sync_n;
  logic [WIDTH-1:0] count;
  logic             lock_en;
  logic             locked;
  logic             lock;
  logic             lock_lost;
  logic             restart;
  logic             force_band_en;
  logic [2:0]       force_band;
  logic             force_pump_en;
  logic [3:0]       force_pump;
  logic             force_trim_en;
  logic [3:0]       force_trim;
  logic             cal_start;
  logic             cal_abort;
  logic             cal_done;
  logic             track_en;
  logic             ready;
  logic             cal_error;
  logic             trim_error;
  logic             retried;
  logic [3:0]       state_code;
  logic [2:0]       band;
  logic [3:0]       pump_code;
  logic [5:0]       far_delta;
  logic [7:0]       count_mid;
  logic [7:0]       count_far;
  logic [1:0]       mode;
  logic [1:0]       mode_applied;
  logic [1:0]       hysteresis;
  logic [3:0]       code;
  logic [3:0]       code_normal;
  logic [3:0]       code_swapped;
  logic [3:0]       os_zero;
  logic [3:0]       os_track;

  // reset asserted at once, released on the reference
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  qc_fbcount #(.WIDTH(WIDTH)) fbcount (
    .refclk, .rst_n(rst_sync_n), .rst_fb_n(rst_n), .fb, .count
  );

  qc_lockdet #(.WIDTH(WIDTH)) lockdet (
    .refclk, .rst_n(rst_sync_n), .enable(lock_en), .count, .lo, .hi, .locked
  );

  qc_seq #(.WIDTH(WIDTH)) seq (
    .refclk, .rst_n(rst_sync_n), .count, .locked, .restart,
    .force_band_en, .force_band, .force_pump_en, .force_pump, .cal_done,
    .pd, .rst, .rstm, .b, .icp, .presel, .lock_en, .lock, .lock_lost, .cen_en, .cal_start, .cal_abort,
    .track_en, .ready, .cal_error, .retried, .state_code, .band, .pump_code, .far_delta,
    .count_mid, .count_far
  );

  qc_qcal qcal (
    .refclk, .rst_n(rst_sync_n), .start(cal_start), .abort(cal_abort), .track_en, .mode,
    .hysteresis, .force_trim_en, .force_trim, .dec, .ti, .tq, .swap, .az, .os,
    .done(cal_done), .trim_error, .mode_applied, .code, .code_normal,
    .code_swapped, .os_zero, .os_track
  );

  qc_regs regs (
    .refclk, .rst_n(rst_sync_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .lock, .cal_error, .trim_error, .ready, .lock_lost, .retried, .cen_en, .state_code, .band,
    .count_mid, .count_far, .pump_code, .far_delta, .code, .os_track, .code_normal, .code_swapped,
    .os_zero, .mode_applied, .mode, .hysteresis, .m, .restart, .force_band_en, .force_band,
    .force_pump_en, .force_pump, .force_trim_en, .force_trim
  );

endmodule
