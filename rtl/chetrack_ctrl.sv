`timescale 1ns / 1ps

module chetrack_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  // apb slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // dac lines
  output logic [3:0]  band,
  output logic [15:0] dac_m,
  output logic [15:0] dac_r,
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
  // status
  output logic        lock,
  output logic        fault,
  // observation
  output logic [11:0] fine_m,
  output logic [11:0] fine_r,
  output logic        win,
  output logic [15:0] count,
  output logic        count_done
);

  localparam logic [2:0] P_OFF = 3'd0, P_SETTLE = 3'd1, P_SEARCH = 3'd2, P_TRIM = 3'd3,
                         P_LOCK = 3'd4, P_TRACK = 3'd5, P_HALT = 3'd6;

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

  assign pready  = 1'b1;
  assign pslverr = 1'b0;

  // registers
  logic [5:0]         n;
  logic               enable, restart, manual, preset_load, offset_we, entry;
  logic               periodic_off, lock_count_off, track_now;
  logic [3:0]         preset_band;
  logic [11:0]        preset_fine_m, preset_fine_r, win8, settle;
  logic signed [16:0] offset_wd, offset;
  logic [13:0]        bias_settle;
  logic [17:0]        period;
  logic               lol_set, busy;
  logic [4:0]         cause_set;
  logic [3:0]         status_phase;

  regs u_regs (
    .clk            (ref_clk),
    .rst_n          (rst_sync_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .lock           (lock),
    .lol_set        (lol_set),
    .cause_set      (cause_set),
    .phase          (status_phase),
    .busy           (busy),
    .band           (band),
    .fine_m         (fine_m),
    .fine_r         (fine_r),
    .offset         (offset),
    .n              (n),
    .enable         (enable),
    .pw             (pw),
    .restart        (restart),
    .manual         (manual),
    .preset_load    (preset_load),
    .preset_band    (preset_band),
    .preset_fine_m  (preset_fine_m),
    .preset_fine_r  (preset_fine_r),
    .offset_we      (offset_we),
    .offset_wd      (offset_wd),
    .win8           (win8),
    .settle         (settle),
    .entry          (entry),
    .periodic_off   (periodic_off),
    .lock_count_off (lock_count_off),
    .track_now      (track_now),
    .bias_settle    (bias_settle),
    .period         (period),
    .fault          (fault)
  );

  // sequencer
  logic [2:0]         phase;
  logic               abort, lock_entry, tracking_next, seq_inj;
  logic               search_go, search_done, search_fail;
  logic               trim_go, trim_done, trim_fail;
  logic signed [16:0] trim_offset;
  logic               track_rep_d, track_path_d;

  seq u_seq (
    .clk          (ref_clk),
    .rst_n        (rst_sync_n),
    .enable       (enable),
    .restart      (restart),
    .manual       (manual),
    .entry        (entry),
    .bias_settle  (bias_settle),
    .offset_we    (offset_we),
    .offset_wd    (offset_wd),
    .search_go    (search_go),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .trim_go      (trim_go),
    .trim_done    (trim_done),
    .trim_fail    (trim_fail),
    .trim_offset  (trim_offset),
    .track_rep_d  (track_rep_d),
    .track_path_d (track_path_d),
    .phase        (phase),
    .abort        (abort),
    .lock_entry   (lock_entry),
    .tracking_next (tracking_next),
    .offset       (offset),
    .en_bias      (en_bias),
    .en_main      (en_main),
    .en_out       (en_out),
    .en_rep       (en_rep),
    .en_mux       (en_mux),
    .en_pre       (en_pre),
    .inj_en       (seq_inj)
  );

  // count service
  logic        req, req_ring, req_inj;
  logic [11:0] req_settle, req_len8;
  logic        win_ring, win_inj, win_active;
  logic        done, slow, fast, zero, full;

  window u_window (
    .clk        (ref_clk),
    .rst_n      (rst_sync_n),
    .abort      (abort),
    .set        (req),
    .set_ring   (req_ring),
    .set_inj    (req_inj),
    .set_settle (req_settle),
    .set_len8   (req_len8),
    .n          (n),
    .count      (count),
    .count_done (count_done),
    .win        (win),
    .ring       (win_ring),
    .inj        (win_inj),
    .active     (win_active),
    .done       (done),
    .slow       (slow),
    .fast       (fast),
    .zero       (zero),
    .full       (full)
  );

  assign sel    = win_ring;
  assign inj_en = win_active ? win_inj : seq_inj;

  freq_counter u_counter (
    .ref_clk (ref_clk),
    .rst_n   (rst_sync_n),
    .div_clk (div_clk),
    .win     (win),
    .count   (count),
    .done    (count_done)
  );

  // band and fine search on the main
  logic               s_req, s_set_band, s_set_word, s_point, s_fine;
  logic [11:0]        s_len8, s_settle, s_word_d, s_word;
  logic [3:0]         s_band_d;
  logic [2:0]         s_step;
  logic signed [11:0] s_offcentre;

  search u_search (
    .clk       (ref_clk),
    .rst_n     (rst_sync_n),
    .go        (search_go),
    .abort     (abort),
    .request   (s_req),
    .len8      (s_len8),
    .settle    (s_settle),
    .done      (done),
    .slow      (slow),
    .fast      (fast),
    .zero      (zero),
    .full      (full),
    .set_band  (s_set_band),
    .set_word  (s_set_word),
    .band_d    (s_band_d),
    .word_d    (s_word_d),
    .point     (s_point),
    .step      (s_step),
    .offcentre (s_offcentre),
    .finished  (search_done),
    .fail      (search_fail),
    .fine      (s_fine),
    .word      (s_word)
  );

  // counts per lsb
  logic               f_solve, f_convert, f_ready, f_ok;
  logic signed [16:0] f_counts;
  logic signed [22:0] f_lsb16;

  fit u_fit (
    .clk     (ref_clk),
    .rst_n   (rst_sync_n),
    .clear   (search_go),
    .point   (s_point),
    .step    (s_step),
    .word    (s_offcentre),
    .count   (count),
    .compute   (f_solve),
    .convert (f_convert),
    .counts  (f_counts),
    .ready   (f_ready),
    .ok      (f_ok),
    .lsb16   (f_lsb16)
  );

  // trim: the main's final count, the replica's search and final count, the offset
  logic        t_req, t_ring, t_set_m, t_set_r, t_off_target;
  logic [11:0] t_len8, t_settle, t_fine_m_d, t_fine_r_d;
  logic [1:0]  t_stage;

  trim u_trim (
    .clk            (ref_clk),
    .rst_n          (rst_sync_n),
    .go             (trim_go),
    .abort          (abort),
    .n              (n),
    .replica_settle (settle),
    .main_word      (s_word),
    .request        (t_req),
    .ring           (t_ring),
    .len8           (t_len8),
    .settle         (t_settle),
    .done           (done),
    .slow           (slow),
    .zero           (zero),
    .full           (full),
    .count          (count),
    .compute          (f_solve),
    .convert        (f_convert),
    .counts         (f_counts),
    .fit_ready      (f_ready),
    .fit_ok         (f_ok),
    .lsb16          (f_lsb16),
    .set_m          (t_set_m),
    .set_r          (t_set_r),
    .fine_m_d       (t_fine_m_d),
    .fine_r_d       (t_fine_r_d),
    .finished       (trim_done),
    .fail           (trim_fail),
    .off_target     (t_off_target),
    .stage          (t_stage),
    .offset         (trim_offset)
  );

  // tracking
  logic        k_req, k_ring, k_set, k_judge, k_end_hit, k_end_fault, k_busy;
  logic [11:0] k_len8, k_settle, k_fine_m_d, k_fine_r_d;

  track u_track (
    .clk            (ref_clk),
    .rst_n          (rst_sync_n),
    .active         (phase == P_TRACK),
    .active_next    (tracking_next),
    .abort          (abort),
    .entry          (lock_entry),
    .period         (period),
    .periodic_off   (periodic_off),
    .track_now      (track_now),
    .win8           (win8),
    .settle         (settle),
    .lock_count_off (lock_count_off),
    .offset         (offset),
    .fine_r         (fine_r),
    .request        (k_req),
    .ring           (k_ring),
    .len8           (k_len8),
    .settle_out     (k_settle),
    .done           (done),
    .slow           (slow),
    .fast           (fast),
    .zero           (zero),
    .full           (full),
    .set_words      (k_set),
    .fine_m_d       (k_fine_m_d),
    .fine_r_d       (k_fine_r_d),
    .rep_d          (track_rep_d),
    .path_d         (track_path_d),
    .judge          (k_judge),
    .end_hit        (k_end_hit),
    .end_fault      (k_end_fault),
    .busy           (k_busy)
  );

  lock_det u_lock (
    .clk     (ref_clk),
    .rst_n   (rst_sync_n),
    .active  (phase == P_TRACK),
    .entry   (lock_entry),
    .n       (n),
    .judge   (k_judge),
    .count   (count),
    .end_hit (k_end_hit),
    .lock    (lock),
    .lol_set (lol_set)
  );

  // one requester a phase
  always_comb begin
    req        = s_req || t_req || k_req;
    req_ring   = 1'b0;
    req_inj    = 1'b0;
    req_len8   = s_len8;
    req_settle = s_settle;
    if (t_req) begin
      req_ring   = t_ring;
      req_len8   = t_len8;
      req_settle = t_settle;
    end else if (k_req) begin
      req_ring   = k_ring;
      req_inj    = 1'b1;
      req_len8   = k_len8;
      req_settle = k_settle;
    end
  end

  // code writes: the preset, the search, the trim, the tracking step
  logic        set_band, set_m, set_r;
  logic [3:0]  band_d;
  logic [11:0] fine_m_d, fine_r_d;

  always_comb begin
    set_band = preset_load || s_set_band;
    set_m    = preset_load || s_set_word || t_set_m || k_set;
    set_r    = preset_load || t_set_r || k_set;
    band_d   = preset_load ? preset_band : s_band_d;
    fine_m_d = preset_load ? preset_fine_m : s_set_word ? s_word_d : t_set_m ? t_fine_m_d : k_fine_m_d;
    fine_r_d = preset_load ? preset_fine_r : t_set_r ? t_fine_r_d : k_fine_r_d;
  end

  codes u_codes (
    .clk      (ref_clk),
    .rst_n    (rst_sync_n),
    .set_band (set_band),
    .set_m    (set_m),
    .set_r    (set_r),
    .band_d   (band_d),
    .fine_m_d (fine_m_d),
    .fine_r_d (fine_r_d),
    .band     (band),
    .dac_m    (dac_m),
    .dac_r    (dac_r),
    .fine_m   (fine_m),
    .fine_r   (fine_r)
  );

  // status
  assign cause_set = {k_end_fault, done && full, done && zero, t_off_target, 1'b0};
  assign busy      = (phase != P_OFF && phase != P_TRACK && phase != P_HALT) || k_busy;

  always_comb
    case (phase)
      P_OFF:    status_phase = 4'd0;
      P_SETTLE: status_phase = 4'd1;
      P_SEARCH: status_phase = s_fine ? 4'd3 : 4'd2;
      P_TRIM:   status_phase = 4'd4 + 4'(t_stage);
      P_LOCK:   status_phase = 4'd7;
      P_TRACK:  status_phase = 4'd8;
      default:  status_phase = 4'd9;
    endcase

endmodule
