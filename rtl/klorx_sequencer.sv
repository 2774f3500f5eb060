// Bring-up sequencer and the loops it runs at WCLK.
module klorx_sequencer (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               restart,

  // SETTINGS
  input  logic               prbs_mode,
  input  logic               term_override,
  input  logic               kick_override,
  input  logic               thr_override,
  input  logic               pd_override,
  input  logic [4:0]         term_value,
  input  logic [5:0]         kick_value,
  input  logic [7:0]         thr_lo_value,
  input  logic [7:0]         thr_mid_value,
  input  logic [7:0]         thr_hi_value,
  input  logic [4:0]         pd_value,
  input  logic [7:0]         min_opening,  // least plateau in DAC codes

  // ANALOG SIDE, SYNCHRONISED
  input  logic               term_cmp,
  input  logic               rail_hi,
  input  logic               rail_lo,
  input  logic               phase_smp,

  // DATA AND CHECKER
  input  logic [127:0]       word,
  output logic [5:0]         offset,
  output logic               seek,
  input  logic               seeded,
  input  logic [7:0]         errors,
  input  logic               errors_valid,

  // CONTROLS
  output logic [4:0]         term_trim,
  output logic [7:0]         thr_lo,
  output logic [7:0]         thr_mid,
  output logic [7:0]         thr_hi,
  output logic [4:0]         pd_trim,
  output logic               cp_rst,
  output logic               cp_hold,
  output logic [1:0]         kick_up,
  output logic [1:0]         kick_dn,
  output logic [5:0]         handback,
  output logic               swap_in,
  output logic               swap_out,

  // STATUS
  output logic [3:0]         phase,
  output logic               done,
  output logic               failed,
  output logic [3:0]         error_code,
  output logic               aligned,
  output logic               recentring,
  output logic [5:0]         kick_code,
  output logic [7:0]         width,        // middle plateau at the chosen detector trim
  output logic               recentred_later,
  output logic               recentred_earlier,
  output logic               realigned,
  output logic               counting      // checker errors count now
);
  // PHASES AND ERROR CODES
  localparam logic [3:0] P_RESET = 4'd0, P_TERM = 4'd1, P_INTEGRATOR = 4'd2, P_KICK = 4'd3,
                         P_RELEASE = 4'd4, P_ADAPT = 4'd5, P_TRIM = 4'd6, P_ALIGN = 4'd7,
                         P_RUN = 4'd8, E_RECENTRE = 4'd8;

  // TIMING IN WCLK PERIODS
  localparam int TERM_SETTLE   = 16;
  localparam int RESET_CYCLES  = 32;
  localparam int KICK_SETTLE   = 4;
  localparam int KICK_VOTES    = 4;
  localparam int RELEASE_WAIT  = 64;
  localparam int LOOP_SETTLE   = 4;
  localparam int LOCK_WORDS    = 16;
  localparam int CHECK_WAIT    = 6;
  localparam int CHECK_WORDS   = 8;
  localparam int KICK_MIN      = 33;
  localparam int FLIP_SPACING  = 16;   // chatter guard between the two sampler flips
  localparam logic signed [8:0] GAP = 9'sd4;  // outer thresholds kept this far outside the middle

  // TIME-OUTS IN WCLK PERIODS
  // The detector trim tracks three plateaus at 32 codes: 99 periods a code and
  // 3.3k in all with every edge in place, 7 more for each edge step.
  localparam int LIMIT_TERM = 512, LIMIT_INTEGRATOR = 256, LIMIT_KICK = 2048, LIMIT_RELEASE = 1024,
                 LIMIT_ADAPT = 4096, LIMIT_TRIM = 8192, LIMIT_ALIGN = 1024;

  typedef enum logic [4:0] {
    S_START, S_TERM_TRY, S_TERM_CHECK, S_INTEGRATOR, S_KICK_UP, S_KICK_DOWN, S_KICK_END,
    S_RELEASE, S_ADAPT_MID, S_ADAPT_LOW, S_ADAPT_HIGH, S_TRIM_SETTLE, S_TRIM_MID, S_TRIM_LOW,
    S_TRIM_HIGH, S_TRIM_PICK, S_REFINE_SETTLE, S_REFINE_MID, S_REFINE_LOW, S_REFINE_HIGH,
    S_ALIGN_SEEK, S_ALIGN_COUNT, S_RUN, S_CHECK, S_SLIP_EARLY, S_SLIP_LATE, S_ERROR
  } state_t;

  state_t            state;
  logic              entry;            // first cycle of a state
  logic [11:0]       timer;
  logic [13:0]       watchdog;
  logic [13:0]       limit;

  // results
  logic [4:0]        term_code;
  logic [2:0]        bit_index;
  logic signed [7:0] thr_lo_code, thr_mid_code, thr_hi_code;
  logic signed [4:0] pd_code;
  logic [5:0]        kick_found;

  // kick calibration
  logic [5:0]        sweep_code;
  logic [2:0]        votes;
  logic [2:0]        vote_count;
  logic              vote_state;      // settling 0, voting 1
  logic              sample_ref, decision, first_found, vote_result;
  logic [5:0]        first_flip;
  logic              calibrating_up, calibrating_down;

  // plateau engine
  logic              plateau_start, plateau_track, plateau_busy, plateau_done;
  logic [1:0]        plateau_select;
  logic signed [8:0] limit_low, limit_high, lower_in, upper_in;
  logic signed [8:0] plateau_lower, plateau_upper;
  logic signed [7:0] plateau_code;
  logic signed [8:0] edge_low  [3];
  logic signed [8:0] edge_high [3];
  logic signed [9:0] found_width;
  logic signed [7:0] found_middle;
  logic [7:0]        found_opening;    // found_width, 0 when no plateau
  logic              low_state, high_state;

  // detector trim
  logic [7:0]        smallest;         // narrowest plateau at this code
  logic [7:0]        code_smallest;
  logic [7:0]        best_width;
  logic signed [4:0] best_first, best_last;

  // alignment
  logic [4:0]        clean_words;
  logic [5:0]        home_offset;

  // recentring
  logic              recentre_enable, recentre_busy, recentre_done, recentre_failed, recentre_later;
  logic [1:0]        recentre_up, recentre_dn;
  logic [5:0]        recentre_handback;
  logic              served;

  function automatic logic signed [8:0] wide(input logic signed [7:0] value);
    return {value[7], value};
  endfunction

  // PLATEAU SEARCH
  klorx_plateau plateau (
    .clk, .rst_n, .start(plateau_start), .track(plateau_track), .hold(recentre_busy),
    .exact(state == S_TRIM_MID || state == S_TRIM_LOW || state == S_TRIM_HIGH),
    .stop(state == S_ERROR || restart),
    .select(plateau_select), .limit_low, .limit_high, .lower_in, .upper_in, .word,
    .code(plateau_code), .busy(plateau_busy), .done(plateau_done),
    .lower(plateau_lower), .upper(plateau_upper)
  );

  assign found_width   = 10'(plateau_upper) - 10'(plateau_lower) + 10'sd1;
  assign found_middle  = 8'((10'(plateau_lower) + 10'(plateau_upper)) >>> 1);
  assign found_opening = found_width > 0 ? 8'(found_width) : 8'd0;
  assign code_smallest = found_opening < smallest ? found_opening : smallest;
  assign low_state     = state == S_TRIM_LOW || state == S_REFINE_LOW;
  assign high_state    = state == S_TRIM_HIGH || state == S_REFINE_HIGH;

  // RECENTRING
  // Trips are served from the loop release on, in every phase after it.
  assign served = !(state == S_START || state == S_TERM_TRY || state == S_TERM_CHECK ||
                    state == S_INTEGRATOR || state == S_KICK_UP || state == S_KICK_DOWN ||
                    state == S_KICK_END || state == S_ERROR);
  assign recentre_enable = served;

  klorx_recentre recentre (
    .clk, .rst_n, .enable(recentre_enable), .rail_hi, .rail_lo, .kick_code,
    .kick_up(recentre_up), .kick_dn(recentre_dn), .handback(recentre_handback),
    .swap_in, .swap_out, .busy(recentre_busy), .done(recentre_done),
    .failed(recentre_failed), .later(recentre_later)
  );

  assign recentring        = recentre_busy;
  assign recentred_later   = recentre_done && recentre_later;
  assign recentred_earlier = recentre_done && !recentre_later;

  // OUTPUTS
  assign term_trim = term_override ? term_value : term_code;
  assign pd_trim   = 5'(pd_code);
  assign kick_up   = calibrating_up ? 2'b01 : recentre_up;
  assign kick_dn   = calibrating_down ? 2'b01 : recentre_dn;
  assign handback  = calibrating_up || calibrating_down ? sweep_code : recentre_handback;
  assign thr_lo    = plateau_busy && plateau_select == 2'd0 ? plateau_code : thr_lo_code;
  assign thr_mid   = plateau_busy && plateau_select == 2'd1 ? plateau_code : thr_mid_code;
  assign thr_hi    = plateau_busy && plateau_select == 2'd2 ? plateau_code : thr_hi_code;
  assign seek      = state == S_ALIGN_SEEK && !recentre_busy;
  assign counting  = aligned && prbs_mode && errors_valid;
  assign calibrating_up   = state == S_KICK_UP;
  assign calibrating_down = state == S_KICK_DOWN;

  // TIME-OUT PER PHASE
  always_comb
    case (phase)
      P_TERM:       limit = 14'(LIMIT_TERM);
      P_INTEGRATOR: limit = 14'(LIMIT_INTEGRATOR);
      P_KICK:       limit = 14'(LIMIT_KICK);
      P_RELEASE:    limit = 14'(LIMIT_RELEASE);
      P_ADAPT:      limit = 14'(LIMIT_ADAPT);
      P_TRIM:       limit = 14'(LIMIT_TRIM);
      P_ALIGN:      limit = 14'(LIMIT_ALIGN);
      default:      limit = '1;
    endcase

  // SAMPLER VOTE
  // A tie keeps the last decision.
  assign vote_result = votes > 3'(KICK_VOTES / 2) ? 1'b1 : votes < 3'(KICK_VOTES / 2) ? 1'b0 : decision;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_START;
      entry         <= 1'b1;
      phase         <= P_RESET;
      timer         <= '0;
      watchdog      <= '0;
      done          <= 1'b0;
      failed        <= 1'b0;
      error_code    <= '0;
      aligned       <= 1'b0;
      realigned     <= 1'b0;
      term_code     <= '0;
      bit_index     <= 3'd4;
      thr_lo_code   <= -8'sd128;
      thr_mid_code  <= '0;
      thr_hi_code   <= 8'sd127;
      pd_code       <= '0;
      kick_code     <= '0;
      kick_found    <= '0;
      cp_rst        <= 1'b1;
      cp_hold       <= 1'b1;
      sweep_code    <= '0;
      votes         <= '0;
      vote_count    <= '0;
      vote_state    <= 1'b0;
      sample_ref    <= 1'b0;
      decision      <= 1'b0;
      first_found   <= 1'b0;
      first_flip    <= '0;
      plateau_start <= 1'b0;
      plateau_track <= 1'b0;
      plateau_select <= 2'd1;
      limit_low     <= '0;
      limit_high    <= '0;
      lower_in      <= '0;
      upper_in      <= '0;
      for (int i = 0; i < 3; i++) begin
        edge_low[i]  <= '0;
        edge_high[i] <= '0;
      end
      smallest      <= '0;
      best_width    <= '0;
      best_first    <= '0;
      best_last     <= '0;
      width         <= '0;
      clean_words   <= '0;
      offset        <= '0;
      home_offset   <= '0;
    end else begin
      plateau_start <= 1'b0;
      realigned     <= 1'b0;
      entry         <= 1'b0;

      if (phase != P_RUN && state != S_ERROR) watchdog <= watchdog + 14'd1;

      if (restart) begin
        state        <= S_START;
        entry        <= 1'b1;
        phase        <= P_RESET;
        done         <= 1'b0;
        failed       <= 1'b0;
        error_code   <= '0;
        aligned      <= 1'b0;
        cp_rst       <= 1'b1;
        cp_hold      <= 1'b1;
        thr_lo_code  <= -8'sd128;
        thr_mid_code <= '0;
        thr_hi_code  <= 8'sd127;
        pd_code      <= '0;
      end else if (state != S_ERROR && phase != P_RUN && watchdog >= limit) begin
        state      <= S_ERROR;
        failed     <= 1'b1;
        error_code <= phase;
      end else if (recentre_done && recentre_failed) begin
        state      <= S_ERROR;
        failed     <= 1'b1;
        error_code <= E_RECENTRE;
      end else if (recentre_busy && !plateau_done) begin
        // The sweep engine discards its count by itself. A checker result taken
        // across the move is dropped. A plateau that ended as the move began is
        // taken by the case below, and a pending plateau start waits here.
        entry <= entry;
        if (state == S_ALIGN_COUNT || state == S_CHECK || state == S_SLIP_EARLY || state == S_SLIP_LATE) begin
          if (state == S_ALIGN_COUNT) state <= S_ALIGN_SEEK;
          else begin
            state  <= S_CHECK;
            offset <= home_offset;
          end
          entry <= 1'b1;
        end
        if (state == S_RELEASE || state == S_TRIM_SETTLE || state == S_REFINE_SETTLE) entry <= 1'b1;
      end else
        case (state)
          S_START: begin
            phase    <= P_TERM;
            watchdog <= '0;
            if (term_override) begin
              state <= S_INTEGRATOR;
              phase <= P_INTEGRATOR;
            end else begin
              term_code <= 5'b10000;
              bit_index <= 3'd4;
              timer     <= 12'(TERM_SETTLE);
              state     <= S_TERM_TRY;
            end
            entry <= 1'b1;
          end

          // TERMINATION TRIM
          // TERM_CMP high means the replica is above its target, so the code must rise.
          S_TERM_TRY:
            if (timer != 0) timer <= timer - 12'd1;
            else begin
              if (!term_cmp) term_code[bit_index] <= 1'b0;
              if (bit_index == 0) begin
                timer <= 12'(TERM_SETTLE);
                state <= S_TERM_CHECK;
              end else begin
                term_code[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
                timer     <= 12'(TERM_SETTLE);
              end
            end

          S_TERM_CHECK:
            if (timer != 0) timer <= timer - 12'd1;
            else if ((term_code == 5'd31 && term_cmp) || (term_code == 5'd0 && !term_cmp)) begin
              state      <= S_ERROR;
              failed     <= 1'b1;
              error_code <= P_TERM;
            end else begin
              // The search ends on the last code above target, and the next one is kept.
              if (term_cmp) term_code <= term_code + 5'd1;
              state    <= S_INTEGRATOR;
              phase    <= P_INTEGRATOR;
              watchdog <= '0;
              entry    <= 1'b1;
            end

          // INTEGRATOR RESET
          S_INTEGRATOR:
            if (entry) begin
              cp_rst  <= 1'b1;
              cp_hold <= 1'b1;
              timer   <= 12'(RESET_CYCLES);
            end else if (timer != 0) timer <= timer - 12'd1;
            else if (rail_hi || rail_lo) begin
              state      <= S_ERROR;
              failed     <= 1'b1;
              error_code <= P_INTEGRATOR;
            end else begin
              phase    <= P_KICK;
              watchdog <= '0;
              entry    <= 1'b1;
              if (kick_override) begin
                kick_code <= kick_value;
                state     <= S_KICK_END;
              end else begin
                sweep_code  <= '0;
                first_found <= 1'b0;
                vote_state  <= 1'b0;
                timer       <= 12'(KICK_SETTLE);
                state       <= S_KICK_UP;
              end
            end

          // KICK CALIBRATION
          // CP_RST stays asserted through the sweep because the integrator's own
          // leak walks a held control by tenths of a UI within the sweep.
          // With the pump held, the sampler flips every half UI of shift. Going up
          // from code 0 the first two flips are K apart. When the second lies past
          // code 63, the first flip going down is added to the first one instead.
          S_KICK_UP, S_KICK_DOWN:
            if (!vote_state) begin
              if (timer != 0) timer <= timer - 12'd1;
              else begin
                vote_state <= 1'b1;
                votes      <= '0;
                vote_count <= '0;
              end
            end else if (vote_count != 3'(KICK_VOTES)) begin
              votes      <= votes + 3'(phase_smp);
              vote_count <= vote_count + 3'd1;
            end else begin
              decision   <= vote_result;
              vote_state <= 1'b0;
              timer      <= 12'(KICK_SETTLE);
              if (state == S_KICK_DOWN) begin
                if (vote_result != sample_ref) begin
                  // Each flip is seen at the first code past it, so the sum is one code long.
                  kick_found <= 7'(first_flip) + 7'(sweep_code) > 7'd64 ? 6'd0 : first_flip + sweep_code - 6'd1;
                  state      <= S_KICK_END;
                end else if (sweep_code == 6'd63) begin
                  state      <= S_ERROR;
                  failed     <= 1'b1;
                  error_code <= P_KICK;
                end else
                  sweep_code <= sweep_code + 6'd1;
              end else if (sweep_code == 0) begin
                sample_ref <= vote_result;
                sweep_code <= 6'd1;
              end else if (first_found && vote_result == sample_ref &&
                           7'(sweep_code) >= 7'(first_flip) + 7'(FLIP_SPACING)) begin
                kick_found <= sweep_code - first_flip;
                state      <= S_KICK_END;
              end else begin
                if (!first_found && vote_result != sample_ref) begin
                  first_found <= 1'b1;
                  first_flip  <= sweep_code;
                end
                if (sweep_code != 6'd63)
                  sweep_code <= sweep_code + 6'd1;
                else if (first_found || vote_result != sample_ref) begin
                  sweep_code <= 6'd1;
                  decision   <= sample_ref;
                  state      <= S_KICK_DOWN;
                end else begin
                  state      <= S_ERROR;
                  failed     <= 1'b1;
                  error_code <= P_KICK;
                end
              end
            end

          S_KICK_END: begin
            if (!kick_override) kick_code <= kick_found;
            if (!kick_override && kick_found < 6'(KICK_MIN)) begin
              state      <= S_ERROR;
              failed     <= 1'b1;
              error_code <= P_KICK;
            end else begin
              cp_rst   <= 1'b0;
              cp_hold  <= 1'b0;
              phase    <= P_RELEASE;
              watchdog <= '0;
              state    <= S_RELEASE;
              entry    <= 1'b1;
            end
          end

          // LOOP RELEASE
          S_RELEASE:
            if (entry) timer <= 12'(RELEASE_WAIT);
            else if (timer != 0) timer <= timer - 12'd1;
            else begin
              phase    <= P_ADAPT;
              watchdog <= '0;
              entry    <= 1'b1;
              if (thr_override) begin
                thr_lo_code  <= thr_lo_value;
                thr_mid_code <= thr_mid_value;
                thr_hi_code  <= thr_hi_value;
                pd_code      <= pd_override ? pd_value : 5'sd0;
                phase        <= P_ALIGN;
                state        <= S_ALIGN_SEEK;
              end else
                state <= S_ADAPT_MID;
            end

          // THRESHOLD ADAPTATION, MIDDLE FIRST
          // A plateau narrower than min_opening is swept again until the time-out.
          S_ADAPT_MID, S_ADAPT_LOW, S_ADAPT_HIGH:
            if (entry) begin
              plateau_start  <= 1'b1;
              plateau_track  <= 1'b0;
              plateau_select <= state == S_ADAPT_LOW ? 2'd0 : state == S_ADAPT_MID ? 2'd1 : 2'd2;
              limit_low      <= state == S_ADAPT_MID ? -9'sd64 :
                                state == S_ADAPT_LOW ? -9'sd128 : wide(thr_mid_code) + GAP;
              limit_high     <= state == S_ADAPT_MID ? 9'sd63 :
                                state == S_ADAPT_LOW ? wide(thr_mid_code) - GAP : 9'sd127;
            end else if (plateau_done) begin
              if (found_width >= $signed({2'b00, min_opening})) begin
                edge_low[plateau_select]  <= plateau_lower;
                edge_high[plateau_select] <= plateau_upper;
                entry <= 1'b1;
                case (state)
                  S_ADAPT_MID: begin
                    thr_mid_code <= found_middle;
                    state        <= S_ADAPT_LOW;
                  end
                  S_ADAPT_LOW: begin
                    thr_lo_code <= found_middle;
                    state       <= S_ADAPT_HIGH;
                  end
                  default: begin
                    thr_hi_code <= found_middle;
                    watchdog    <= '0;
                    if (pd_override) begin
                      pd_code <= pd_value;
                      phase   <= P_ALIGN;
                      state   <= S_ALIGN_SEEK;
                    end else begin
                      phase      <= P_TRIM;
                      pd_code    <= -5'sd16;
                      best_width <= '0;
                      best_first <= -5'sd16;
                      best_last  <= -5'sd16;
                      state      <= S_TRIM_SETTLE;
                    end
                  end
                endcase
              end else
                entry <= 1'b1;
            end

          // DETECTOR TRIM
          // Every code is tried and the narrowest of its three plateaus is kept.
          // The middle of the codes where that is widest is chosen, because the
          // top of the curve is flat.
          S_TRIM_PICK:
            if (best_width < min_opening) begin
              state      <= S_ERROR;
              failed     <= 1'b1;
              error_code <= P_TRIM;
            end else begin
              pd_code <= 5'((6'(best_first) + 6'(best_last)) >>> 1);
              state   <= S_REFINE_SETTLE;
              entry   <= 1'b1;
            end

          S_TRIM_SETTLE, S_REFINE_SETTLE:
            if (entry) timer <= 12'(LOOP_SETTLE);
            else if (timer != 0) timer <= timer - 12'd1;
            else begin
              if (state == S_TRIM_SETTLE) state <= S_TRIM_MID;
              else                        state <= S_REFINE_MID;
              entry <= 1'b1;
            end

          S_TRIM_MID, S_TRIM_LOW, S_TRIM_HIGH, S_REFINE_MID, S_REFINE_LOW, S_REFINE_HIGH:
            if (entry) begin
              plateau_start  <= 1'b1;
              plateau_track  <= 1'b1;
              plateau_select <= low_state ? 2'd0 : high_state ? 2'd2 : 2'd1;
              lower_in       <= edge_low[low_state ? 0 : high_state ? 2 : 1];
              upper_in       <= edge_high[low_state ? 0 : high_state ? 2 : 1];
              limit_low      <= low_state ? -9'sd128 : high_state ? wide(thr_mid_code) + GAP : -9'sd64;
              limit_high     <= low_state ? wide(thr_mid_code) - GAP : high_state ? 9'sd127 : 9'sd63;
            end else if (plateau_done) begin
              entry <= 1'b1;
              if (found_width > 0) begin
                edge_low[plateau_select]  <= plateau_lower;
                edge_high[plateau_select] <= plateau_upper;
              end
              case (state)
                S_TRIM_MID: begin
                  smallest <= found_opening;
                  state    <= S_TRIM_LOW;
                end
                S_TRIM_LOW: begin
                  smallest <= code_smallest;
                  state    <= S_TRIM_HIGH;
                end
                S_TRIM_HIGH: begin
                  if (code_smallest > best_width) begin
                    best_width <= code_smallest;
                    best_first <= pd_code;
                    best_last  <= pd_code;
                  end else if (code_smallest == best_width)
                    best_last <= pd_code;
                  if (pd_code == 5'sd15) state <= S_TRIM_PICK;
                  else begin
                    pd_code <= pd_code + 5'sd1;
                    state   <= S_TRIM_SETTLE;
                  end
                end
                S_REFINE_MID, S_REFINE_LOW, S_REFINE_HIGH:
                  if (found_width < $signed({2'b00, min_opening})) begin
                    state      <= S_ERROR;
                    failed     <= 1'b1;
                    error_code <= P_TRIM;
                  end else if (state == S_REFINE_MID) begin
                    thr_mid_code <= found_middle;
                    width        <= 8'(found_width);
                    state        <= S_REFINE_LOW;
                  end else if (state == S_REFINE_LOW) begin
                    thr_lo_code <= found_middle;
                    state       <= S_REFINE_HIGH;
                  end else begin
                    thr_hi_code <= found_middle;
                    phase       <= P_ALIGN;
                    watchdog    <= '0;
                    state       <= S_ALIGN_SEEK;
                  end
                default: ;
              endcase
            end

          // WORD ALIGNMENT
          // The aligner starts mid-range so a slipped symbol can be taken back
          // either way without wrapping.
          S_ALIGN_SEEK: begin
            aligned <= 1'b0;
            if (entry) begin
              offset      <= 6'd32;
              home_offset <= 6'd32;
            end else if (seeded) begin
              clean_words <= '0;
              state       <= S_ALIGN_COUNT;
            end
          end

          S_ALIGN_COUNT:
            if (errors_valid) begin
              if (errors != 0) state <= S_ALIGN_SEEK;
              else if (clean_words == 5'(LOCK_WORDS - 1)) begin
                aligned <= 1'b1;
                done    <= 1'b1;
                phase   <= P_RUN;
                state   <= S_RUN;
              end else
                clean_words <= clean_words + 5'd1;
            end

          // RUNNING
          // After a recentring the checker may move the word only in PRBS mode.
          S_RUN:
            if (recentre_done && prbs_mode) begin
              state <= S_CHECK;
              entry <= 1'b1;
            end

          S_CHECK, S_SLIP_EARLY, S_SLIP_LATE:
            if (entry) begin
              timer       <= 12'(CHECK_WAIT);
              clean_words <= '0;
            end else if (timer != 0) timer <= timer - 12'd1;
            else if (errors_valid) begin
              if (errors == 0) begin
                if (clean_words == 5'(CHECK_WORDS - 1)) begin
                  state <= S_RUN;
                  if (state != S_CHECK) begin
                    home_offset <= offset;
                    realigned   <= 1'b1;
                  end
                end else
                  clean_words <= clean_words + 5'd1;
              end else begin
                entry <= 1'b1;
                case (state)
                  // A lost symbol is taken back one symbol earlier in the window
                  S_CHECK: begin
                    if (home_offset == 0 || home_offset == 6'd63) begin
                      aligned   <= 1'b0;
                      realigned <= 1'b1;
                      phase     <= P_ALIGN;
                      watchdog  <= '0;
                      state     <= S_ALIGN_SEEK;
                    end else begin
                      offset <= home_offset - 6'd1;
                      state  <= S_SLIP_EARLY;
                    end
                  end
                  S_SLIP_EARLY: begin
                    offset <= home_offset + 6'd1;
                    state  <= S_SLIP_LATE;
                  end
                  default: begin
                    aligned   <= 1'b0;
                    realigned <= 1'b1;
                    offset    <= home_offset;
                    phase     <= P_ALIGN;
                    watchdog  <= '0;
                    state     <= S_ALIGN_SEEK;
                  end
                endcase
              end
            end

          S_ERROR: ;

          default: state <= S_ERROR;
        endcase
    end
endmodule
