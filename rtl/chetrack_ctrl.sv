`timescale 1ns / 1ps

module chetrack_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  // register port
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  output logic [31:0] rdata,
  // to the dac
  output logic [3:0]  band,
  output logic [11:0] fine_m,
  output logic [11:0] fine_r,
  output logic [15:0] dac_m,
  output logic [15:0] dac_r,
  output logic        ld,
  // analog controls
  output logic        en_bias,
  output logic        en_main,
  output logic        en_rep,
  output logic        en_mux,
  output logic        sel,
  output logic        en_pre,
  output logic        en_out,
  output logic        inj_en,
  output logic [1:0]  pw,
  // bench observation
  output logic        win,
  output logic [15:0] count,
  output logic        count_done
);

  // reset release synchroniser
  logic rst_meta_n, rst_sync_n;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end

  // registers
  logic [5:0]         n_mult;
  logic               enable, manual, preset_load, periodic_en, track_now, fault;
  logic [3:0]         preset_band;
  logic [11:0]        preset_fine_m, preset_fine_r, settle;
  logic signed [12:0] offset;
  logic [11:0]        win8;
  logic [19:0]        period;
  logic               busy, step_done;
  logic [15:0]        last_count;
  logic [1:0]         last_sign;

  regs u_regs (
    .clk           (ref_clk),
    .rst_n         (rst_sync_n),
    .we            (we),
    .addr          (addr),
    .wdata         (wdata),
    .rdata         (rdata),
    .last_count    (last_count),
    .last_sign     (last_sign),
    .busy          (busy),
    .win           (win),
    .fault_in      (1'b0),
    .band          (band),
    .fine_m        (fine_m),
    .fine_r        (fine_r),
    .n_mult        (n_mult),
    .enable        (enable),
    .manual        (manual),
    .preset_load   (preset_load),
    .preset_band   (preset_band),
    .preset_fine_m (preset_fine_m),
    .preset_fine_r (preset_fine_r),
    .offset        (offset),
    .en_bias       (en_bias),
    .en_main       (en_main),
    .en_out        (en_out),
    .inj_en        (inj_en),
    .pw            (pw),
    .win8          (win8),
    .settle        (settle),
    .periodic_en   (periodic_en),
    .track_now     (track_now),
    .period        (period),
    .fault         (fault)
  );

  // code registers and tracking step
  fll u_fll (
    .clk           (ref_clk),
    .rst_n         (rst_sync_n),
    .n_mult        (n_mult),
    .win8          (win8),
    .settle        (settle),
    .period        (period),
    .periodic_en   (periodic_en && enable),
    .track_now     (track_now),
    .offset        (offset),
    .preset_load   (preset_load),
    .preset_band   (preset_band),
    .preset_fine_m (preset_fine_m),
    .preset_fine_r (preset_fine_r),
    .count         (count),
    .count_done    (count_done),
    .win           (win),
    .band          (band),
    .fine_m        (fine_m),
    .fine_r        (fine_r),
    .ld            (ld),
    .en_rep        (en_rep),
    .en_mux        (en_mux),
    .en_pre        (en_pre),
    .sel           (sel),
    .busy          (busy),
    .last_count    (last_count),
    .last_sign     (last_sign),
    .step_done     (step_done)
  );

  // dac lines, retimed
  dac_code u_dac (
    .clk    (ref_clk),
    .rst_n  (rst_sync_n),
    .fine_m (fine_m),
    .fine_r (fine_r),
    .dac_m  (dac_m),
    .dac_r  (dac_r)
  );

  // div_clk counter
  freq_counter u_cnt (
    .ref_clk (ref_clk),
    .rst_n   (rst_sync_n),
    .div_clk (div_clk),
    .win     (win),
    .count   (count),
    .done    (count_done)
  );

  logic unused;
  assign unused = manual ^ fault ^ step_done;

endmodule
