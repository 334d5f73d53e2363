// Start-up sequencer, calibration and lock supervision of the sampling clock.
module pll_ctrl (
  input  logic       ref_clk,   // the ref net, renamed because ref is a SystemVerilog keyword
  input  logic       ref_late,  // ref through the 1 ns window delay
  input  logic       rst_n,
  input  logic       fb,
  input  logic       fb_late,   // fb through the matched 1 ns delay
  output logic [2:0] band,
  output logic [3:0] trim,
  output logic       vco_en,
  output logic       loop_en,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       locked,
  output logic       cal_fail
);

  // TIMING, IN REF CYCLES
  localparam int RAIL_WAIT   = 180;
  localparam int VCO_WAIT    = 64;
  localparam int SETTLE      = 12;               // 8 to settle and 4 for the synchroniser
  localparam int WINDOW      = 128;
  localparam int MEASURE     = SETTLE + WINDOW;
  localparam int LOCK_LIMIT  = 8 * WINDOW;
  localparam int LOCK_HOLD   = 4096;
  localparam int WATCHDOG    = 64;               // fb cycles
  localparam int TRIM_OFFSET = 3;

  localparam logic [9:0] TARGET = 10'd128;

  // REGISTER ADDRESSES
  localparam logic [3:0] A_CTRL    = 4'h0;
  localparam logic [3:0] A_BAND    = 4'h1;
  localparam logic [3:0] A_TRIM    = 4'h2;
  localparam logic [3:0] A_COUNT   = 4'h3;
  localparam logic [3:0] A_STATUS  = 4'h4;
  localparam logic [3:0] A_CAUSE   = 4'h5;
  localparam logic [3:0] A_CALTOL  = 4'h6;
  localparam logic [3:0] A_LOCKTOL = 4'h7;
  localparam logic [3:0] A_SLIPS   = 4'h8;

  // FAILURE CAUSES
  localparam logic [2:0] C_NONE     = 3'd0;
  localparam logic [2:0] C_ORDER    = 3'd1;
  localparam logic [2:0] C_TRIM     = 3'd2;
  localparam logic [2:0] C_CALTOL   = 3'd3;
  localparam logic [2:0] C_TIME_OUT = 3'd4;
  localparam logic [2:0] C_LOSS     = 3'd5;

  typedef enum logic [3:0] {
    S_IDLE      = 4'd0,
    S_RAIL      = 4'd1,
    S_TRIM      = 4'd2,
    S_VCO       = 4'd3,
    S_BAND      = 4'd4,
    S_NEIGHBOUR = 4'd5,
    S_SELECT    = 4'd6,
    S_CHECK     = 4'd7,
    S_LOOP      = 4'd8,
    S_LOCKED    = 4'd9,
    S_FAIL      = 4'd10
  } state_t;

  // RESET SYNCHRONISERS
  logic [1:0] ref_reset_sync, fb_reset_sync;
  logic       ref_rst_n, fb_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= '0;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign fb_rst_n  = fb_reset_sync[1];

  // FB COUNTER, FB DOMAIN
  logic [9:0] fb_count, fb_count_next, fb_gray;

  assign fb_count_next = fb_count + 10'd1;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end

  // GRAY SYNCHRONISER
  logic [9:0] gray_meta, gray_sync, fb_seen, fb_seen_last, count_start, count;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta    <= '0;
      gray_sync    <= '0;
      fb_seen_last <= '0;
    end else begin
      gray_meta    <= fb_gray;
      gray_sync    <= gray_meta;
      fb_seen_last <= fb_seen;
    end

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  assign fb_seen = gray_to_binary(gray_sync);

  assign count = fb_seen - count_start;

  // WATCHDOG, FB DOMAIN
  // A request and acknowledge pair carries the ref edges into the fb domain. A plain toggle can alias when fb runs
  // at an even fraction of ref and look like a lost reference.
  logic       ref_request, ack_meta, ack_sync;
  logic       request_meta, request_sync, fb_ack;
  logic [6:0] watchdog_count;
  logic       ref_lost;                       // fb domain

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ack_meta    <= 1'b0;
      ack_sync    <= 1'b0;
      ref_request <= 1'b0;
    end else begin
      ack_meta <= fb_ack;
      ack_sync <= ack_meta;
      if (ack_sync == ref_request) ref_request <= ~ref_request;
    end

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      request_meta   <= 1'b0;
      request_sync   <= 1'b0;
      fb_ack         <= 1'b0;
      watchdog_count <= '0;
      ref_lost       <= 1'b0;
    end else begin
      request_meta <= ref_request;
      request_sync <= request_meta;
      fb_ack       <= request_sync;
      if (request_sync != fb_ack) begin
        watchdog_count <= '0;
        ref_lost       <= 1'b0;
      end else if (watchdog_count == 7'(WATCHDOG - 1)) begin
        ref_lost <= 1'b1;
      end else begin
        watchdog_count <= watchdog_count + 7'd1;
      end
    end

  // The ref domain has no clock while the reference is away, so ref_lost sets this pair asynchronously, and the
  // first ref edge back already sees it. The pair has no reset because it flushes in the two edges that the ref
  // reset synchroniser takes.
  logic [1:0] lost_sync;
  logic       lost;

  always_ff @(posedge ref_clk or posedge ref_lost)
    if (ref_lost) lost_sync <= 2'b11;
    else          lost_sync <= {lost_sync[0], 1'b0};

  assign lost = lost_sync[1];

  // PHASE WINDOW
  // fb sampled 1 ns after ref, and ref sampled 1 ns after fb. Both high means the rising edges are within 1 ns.
  logic fb_not_late, fb_not_early;
  logic [1:0] not_late_sync, not_early_sync;
  logic in_window;

  always_ff @(posedge ref_late or negedge rst_n)
    if (!rst_n) fb_not_late <= 1'b0;
    else        fb_not_late <= fb;

  always_ff @(posedge fb_late or negedge rst_n)
    if (!rst_n) fb_not_early <= 1'b0;
    else        fb_not_early <= ref_clk;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      not_late_sync  <= '0;
      not_early_sync <= '0;
    end else begin
      not_late_sync  <= {not_late_sync[0], fb_not_late};
      not_early_sync <= {not_early_sync[0], fb_not_early};
    end

  assign in_window = not_late_sync[1] & not_early_sync[1];

  // SLIP TRACKING
  // The running difference of fb and ref edges. The synchroniser can place an fb edge that is close to ref in either
  // cycle, so a locked loop reads within one count of zero.
  logic signed [7:0] slip, slip_next;
  logic signed [10:0] slip_sum;
  logic slip_small;

  assign slip_sum   = 11'(slip) + 11'(signed'({1'b0, fb_seen - fb_seen_last})) - 11'sd1;
  assign slip_next  = (slip_sum > 11'sd127) ? 8'sd127 : (slip_sum < -11'sd127) ? -8'sd127 : 8'(slip_sum);
  assign slip_small = (slip_next <= 8'sd1) && (slip_next >= -8'sd1);

  // REGISTERS
  logic       enable, manual;
  logic [2:0] manual_band;
  logic [3:0] manual_trim;
  logic [7:0] caltol, locktol, last_count, slip_events;
  logic       ref_lost_seen, slip_seen;
  logic [2:0] cause;
  logic [1:0] failed_runs;
  logic       restart;
  state_t     state;
  logic [2:0] band_q;
  logic [3:0] trim_q;
  logic       vco_en_q, loop_en_q, locked_q, cal_fail_q;

  assign restart = reg_we && reg_addr == A_CTRL && reg_wdata[2];

  always_comb begin
    case (reg_addr)
      A_CTRL:    reg_rdata = {6'd0, manual, enable};
      A_BAND:    reg_rdata = {1'b0, manual_band, 1'b0, band_q};
      A_TRIM:    reg_rdata = {manual_trim, trim_q};
      A_COUNT:   reg_rdata = last_count;
      A_STATUS:  reg_rdata = {slip_seen, ref_lost_seen, cal_fail_q, locked, state};
      A_CAUSE:   reg_rdata = {2'd0, failed_runs, 1'b0, cause};
      A_CALTOL:  reg_rdata = caltol;
      A_LOCKTOL: reg_rdata = locktol;
      A_SLIPS:   reg_rdata = slip_events;
      default:   reg_rdata = 8'd0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      enable      <= 1'b1;
      manual      <= 1'b0;
      manual_band <= 3'd3;
      manual_trim <= 4'd8;
      caltol      <= 8'd3;
      locktol     <= 8'd2;
    end else if (reg_we) begin
      case (reg_addr)
        A_CTRL:    {manual, enable} <= reg_wdata[1:0];
        A_BAND:    manual_band <= reg_wdata[6:4];
        A_TRIM:    manual_trim <= reg_wdata[7:4];
        A_CALTOL:  caltol <= reg_wdata;
        A_LOCKTOL: locktol <= reg_wdata;
        default: ;
      endcase
    end

  // SEQUENCER
  logic [12:0] timer;
  logic [7:0]  streak;
  logic [6:0]  clean;                          // consecutive cycles inside the phase window, modulo 128
  logic [1:0]  search_bit;
  logic [3:0]  search_code, trim_cal;
  logic [2:0]  found_band;
  logic [9:0]  chosen_count;
  logic        measure_done;
  logic        band_keep, trim_keep;
  logic [3:0]  trim_next, trim_offset;
  logic [2:0]  band_next;
  logic [9:0]  check_change, chosen_distance;
  logic [7:0]  slip_size;
  logic signed [7:0] slip_leaked;

  function automatic logic [9:0] distance(input logic [9:0] value);
    return (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  assign measure_done = timer == 13'(MEASURE - 1);

  assign trim_keep = count <= TARGET;
  assign trim_next = trim_keep ? trim_q : search_code;
  assign band_keep = count >= TARGET;
  assign band_next = band_keep ? band_q : search_code[2:0];

  assign trim_offset     = (trim_cal < 4'd8) ? trim_cal + 4'(TRIM_OFFSET) : trim_cal - 4'(TRIM_OFFSET);
  assign check_change    = (count > chosen_count) ? count - chosen_count : chosen_count - count;
  assign chosen_distance = distance(chosen_count);

  assign slip_size   = slip_next[7] ? 8'(-slip_next) : 8'(slip_next);
  assign slip_leaked = (slip_next == '0) ? slip_next : slip_next[7] ? slip_next + 8'sd1 : slip_next - 8'sd1;

  // BAND COUNTS
  // Every band count is kept, so the pair around the target and the chosen band's neighbours are counted only
  // where the search did not already visit them.
  logic [9:0] band_count [8];
  logic [7:0] band_seen;
  logic [2:0] pair_low, pair_high, chosen, other, wanted;
  logic [9:0] low_distance, high_distance, chosen_now;
  logic       other_exists, need_count;

  assign pair_low      = (found_band == 3'd7) ? 3'd6 : found_band;
  assign pair_high     = pair_low + 3'd1;
  assign low_distance  = distance(band_count[pair_low]);
  assign high_distance = distance(band_count[pair_high]);
  assign chosen        = (high_distance < low_distance) ? pair_high : pair_low;
  assign chosen_now    = band_count[chosen];
  assign other         = (chosen == pair_low) ? pair_low - 3'd1 : pair_high + 3'd1;
  assign other_exists  = (chosen == pair_low) ? pair_low != 3'd0 : pair_high != 3'd7;
  assign wanted        = !band_seen[pair_low] ? pair_low : !band_seen[pair_high] ? pair_high : other;
  assign need_count    = !band_seen[pair_low] || !band_seen[pair_high] || (other_exists && !band_seen[other]);

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band_seen <= '0;
      for (int i = 0; i < 8; i++) band_count[i] <= '0;
    end else if (state == S_TRIM) begin
      band_seen <= '0;
    end else if (measure_done && (state == S_BAND || state == S_NEIGHBOUR)) begin
      band_seen[band_q]  <= 1'b1;
      band_count[band_q] <= count;
    end

  // BAND ORDER AND SPREAD
  // The first eight cycles of the trim-offset check step through the table in code order. Every counted band must
  // read less than the counted band below it, not only the chosen band's neighbours, because an inversion further
  // away can still steer the search onto a band that needs vctrl outside its range.
  logic [2:0] scan_band;
  logic [9:0] scan_count, scan_last, count_high, count_low;
  logic       scan_valid, scan_started, order_ok, band_flat;

  assign scan_band  = timer[2:0];
  assign scan_valid = state == S_CHECK && timer < 13'd8 && band_seen[scan_band];
  assign scan_count = band_count[scan_band];
  assign band_flat  = count_high - count_low <= 10'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      scan_started <= 1'b0;
      scan_last    <= '0;
      order_ok     <= 1'b0;
      count_high   <= '0;
      count_low    <= '0;
    end else if (state == S_SELECT) begin
      scan_started <= 1'b0;
      order_ok     <= 1'b1;
    end else if (scan_valid) begin
      scan_started <= 1'b1;
      scan_last    <= scan_count;
      if (scan_started && scan_count >= scan_last) order_ok <= 1'b0;
      if (!scan_started || scan_count > count_high) count_high <= scan_count;
      if (!scan_started || scan_count < count_low) count_low <= scan_count;
    end

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state         <= S_IDLE;
      timer         <= '0;
      streak        <= '0;
      slip          <= '0;
      search_bit    <= '0;
      search_code   <= '0;
      trim_cal      <= 4'd8;
      clean         <= '0;
      found_band    <= '0;
      chosen_count  <= '0;
      count_start   <= '0;
      band_q        <= 3'd4;
      trim_q        <= 4'd8;
      vco_en_q      <= 1'b0;
      loop_en_q     <= 1'b0;
      locked_q      <= 1'b0;
      cal_fail_q    <= 1'b0;
      cause         <= C_NONE;
      failed_runs   <= '0;
      last_count    <= '0;
      slip_events   <= '0;
      ref_lost_seen <= 1'b0;
      slip_seen     <= 1'b0;
    end else begin
      timer <= timer + 13'd1;
      if (timer == 13'(SETTLE - 1)) count_start <= fb_seen;

      // Status flags clear by writing one
      if (reg_we && reg_addr == A_STATUS) begin
        if (reg_wdata[6]) ref_lost_seen <= 1'b0;
        if (reg_wdata[7]) slip_seen <= 1'b0;
      end
      if (lost) ref_lost_seen <= 1'b1;

      // Calibration counts
      if (measure_done && (state == S_TRIM || state == S_BAND || state == S_NEIGHBOUR || state == S_CHECK))
        last_count <= (count > 10'd255) ? 8'd255 : count[7:0];

      if (!enable) begin
        state     <= S_IDLE;
        vco_en_q  <= 1'b0;
        loop_en_q <= 1'b0;
        locked_q  <= 1'b0;
      end else if (restart || (lost && state != S_IDLE && state != S_RAIL && state != S_FAIL)) begin
        state     <= S_RAIL;
        timer     <= 13'(RAIL_WAIT - 1);
        vco_en_q  <= 1'b0;
        loop_en_q <= 1'b0;
        locked_q  <= 1'b0;
        if (restart) begin
          cal_fail_q  <= 1'b0;
          cause       <= C_NONE;
          failed_runs <= '0;
        end
      end else begin
        case (state)
          S_IDLE: begin
            state <= S_RAIL;
            timer <= '0;
          end

          // Bias and rail. Reruns enter on the last cycle of the wait.
          S_RAIL:
            if (timer == 13'(RAIL_WAIT - 1)) begin
              timer <= '0;
              if (manual) begin
                trim_q   <= manual_trim;
                band_q   <= manual_band;
                vco_en_q <= 1'b1;
                state    <= S_VCO;
              end else begin
                search_bit  <= 2'd3;
                search_code <= '0;
                trim_q      <= 4'b1000;
                state       <= S_TRIM;
              end
            end

          // Ring trim, VCO off
          S_TRIM:
            if (measure_done) begin
              timer <= '0;
              if (search_bit == 2'd0) begin
                trim_q      <= trim_next;
                trim_cal    <= trim_next;
                band_q      <= 3'b100;
                search_bit  <= 2'd2;
                search_code <= '0;
                vco_en_q    <= 1'b1;
                state       <= S_VCO;
              end else begin
                search_code <= trim_next;
                trim_q      <= trim_next | (4'd1 << (search_bit - 2'd1));
                search_bit  <= search_bit - 2'd1;
              end
            end

          // VCO start
          S_VCO:
            if (timer == 13'(VCO_WAIT - 1)) begin
              timer <= '0;
              if (manual) begin
                loop_en_q <= 1'b1;
                streak    <= '0;
                slip      <= '0;
                state     <= S_LOOP;
              end else begin
                state <= S_BAND;
              end
            end

          // Band search
          S_BAND:
            if (measure_done) begin
              timer <= '0;
              if (search_bit == 2'd0) begin
                found_band <= band_next;
                state      <= S_SELECT;
              end else begin
                search_code <= {1'b0, band_next};
                band_q      <= band_next | (3'd1 << (search_bit - 2'd1));
                search_bit  <= search_bit - 2'd1;
              end
            end

          // Pair around the target and the far neighbour of the chosen band, where not yet counted
          S_NEIGHBOUR:
            if (measure_done) state <= S_SELECT;

          // Band choice, or the next count it needs
          S_SELECT: begin
            timer <= '0;
            if (need_count) begin
              band_q <= wanted;
              state  <= S_NEIGHBOUR;
            end else begin
              chosen_count <= chosen_now;
              band_q       <= chosen;
              trim_q       <= trim_offset;
              state        <= S_CHECK;
            end
          end

          // Trim-offset check. A locked ring keeps the count, and quantisation allows one count of change. A ring
          // that does not follow the VCO also breaks the band order, so it is judged first. Band counts that all lie
          // within one count come from a ring that follows neither the VCO nor the trim.
          S_CHECK:
            if (measure_done) begin
              timer <= '0;
              if (check_change > 10'd1 || count == '0 || band_flat) begin
                cause      <= C_TRIM;
                cal_fail_q <= 1'b1;
                vco_en_q   <= 1'b0;
                state      <= S_FAIL;
              end else if (!order_ok) begin
                cause      <= C_ORDER;
                cal_fail_q <= 1'b1;
                vco_en_q   <= 1'b0;
                state      <= S_FAIL;
              end else if (chosen_distance > {2'd0, caltol}) begin
                cause      <= C_CALTOL;
                cal_fail_q <= 1'b1;
                vco_en_q   <= 1'b0;
                state      <= S_FAIL;
              end else begin
                trim_q    <= trim_cal;
                loop_en_q <= 1'b1;
                streak    <= '0;
                slip      <= '0;
                state     <= S_LOOP;
              end
            end

          // Acquisition
          S_LOOP: begin
            if (in_window && slip_small) begin
              slip   <= slip_next;
              streak <= streak + 8'd1;
            end else begin
              slip   <= '0;
              streak <= '0;
            end

            if (in_window && slip_small && streak == 8'(WINDOW - 1)) begin
              locked_q <= 1'b1;
              slip     <= '0;
              streak   <= '0;
              clean    <= '0;
              timer    <= '0;
              state    <= S_LOCKED;
            end else if (timer == 13'(LOCK_LIMIT - 1)) begin
              timer     <= '0;
              loop_en_q <= 1'b0;
              vco_en_q  <= 1'b0;
              if (failed_runs != 2'd0) begin
                cause      <= C_TIME_OUT;
                cal_fail_q <= 1'b1;
                state      <= S_FAIL;
              end else begin
                failed_runs <= 2'd1;
                timer       <= 13'(RAIL_WAIT - 1);
                state       <= S_RAIL;
              end
            end
          end

          // Lock. Loss is a slip of LOCKTOL cycles or a whole window outside the phase window. The slip steps back
          // toward zero after each window spent wholly inside the phase window, so that isolated extra or missing
          // fb edges do not add up over a long run. A loop that really slips cannot stay inside for a window.
          S_LOCKED: begin
            slip   <= (in_window && clean == 7'(WINDOW - 1)) ? slip_leaked : slip_next;
            clean  <= in_window ? clean + 7'd1 : 7'd0;
            streak <= in_window ? 8'd0 : streak + 8'd1;
            if (timer == 13'(LOCK_HOLD - 1)) failed_runs <= '0;
            if (timer == 13'(LOCK_HOLD)) timer <= timer;

            if (slip_size >= locktol || (!in_window && streak == 8'(WINDOW - 1))) begin
              locked_q    <= 1'b0;
              loop_en_q   <= 1'b0;
              vco_en_q    <= 1'b0;
              slip_seen   <= 1'b1;
              slip_events <= (slip_events == 8'hff) ? slip_events : slip_events + 8'd1;
              timer       <= '0;
              if (timer < 13'(LOCK_HOLD) && failed_runs != 2'd0) begin
                cause      <= C_LOSS;
                cal_fail_q <= 1'b1;
                state      <= S_FAIL;
              end else begin
                if (timer < 13'(LOCK_HOLD)) failed_runs <= 2'd1;
                timer <= 13'(RAIL_WAIT - 1);
                state <= S_RAIL;
              end
            end
          end

          // Held until restart or reset
          S_FAIL: begin
            vco_en_q  <= 1'b0;
            loop_en_q <= 1'b0;
            locked_q  <= 1'b0;
          end

          default: state <= S_IDLE;
        endcase
      end
    end

  // OUTPUTS
  // The watchdog gates locked and loop_en directly, because the ref domain cannot act while the reference is away.
  assign band     = band_q;
  assign trim     = trim_q;
  assign vco_en   = vco_en_q;
  assign loop_en  = loop_en_q & ~ref_lost;
  assign locked   = locked_q & ~ref_lost;
  assign cal_fail = cal_fail_q;

endmodule
