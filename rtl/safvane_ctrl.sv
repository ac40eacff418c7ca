// Start-up sequencer, lock detector and register block of the Safvane multiplying DLL, all on REFCLK.
// After a cold start we let the bias settle, then search the band (nearest 8*N at the mid preset) and the
// preset by counting line cycles over windows of 8 and 16 reference cycles, trim the pump current from two
// 32-cycle counts 4 codes either side of the searched preset, and start injection aligned to REFCLK's falling
// edge. LOCK follows 32 clean cycles of the PFD's window flags, and four flagged cycles in a row drop it.
// Bypass is a state of its own that freezes the codes and holds the detector in reset.

module safvane_ctrl (
  input  logic       refclk,
  input  logic       rst_n,

  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  output logic [7:0] rdata,

  output logic       pd,
  output logic [3:0] band,
  output logic [4:0] icp,
  output logic [4:0] vpre,
  output logic       vpre_en,
  output logic       inj_en,
  output logic       pd_en,
  output logic       n6,
  output logic       bypass,
  output logic       cnt_en,
  output logic       cnt_clr,
  input  logic [8:0] cnt,
  input  logic       lead,
  input  logic       lag,

  output logic       lock,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    SETTLE  = 4'd1,
    BAND    = 4'd2,
    PRESET  = 4'd3,
    TRIM    = 4'd4,
    RESTORE = 4'd5,
    TRACK   = 4'd6,
    LOCKED  = 4'd7,
    BYPASS  = 4'd8,
    FAILED  = 4'd9
  } state_t;

  localparam logic [4:0] PRESET_MID      = 5'd16;
  localparam logic [4:0] TRIM_STEP       = 5'd4;
  localparam logic [5:0] BAND_WINDOW     = 6'd8;
  localparam logic [5:0] PRESET_WINDOW   = 6'd16;
  localparam logic [5:0] TRIM_WINDOW     = 6'd32;
  localparam logic [5:0] RESTORE_CYCLES  = 6'd7;
  localparam logic [5:0] LOCK_CYCLES     = 6'd32;
  localparam logic [2:0] LOSS_FLAGS      = 3'd4;
  localparam logic [1:0] TRACK_WAIT      = 2'd3;

  localparam logic [3:0] ADDR_CONTROL    = 4'd0;
  localparam logic [3:0] ADDR_STATUS     = 4'd1;
  localparam logic [3:0] ADDR_BAND       = 4'd2;
  localparam logic [3:0] ADDR_ICP        = 4'd3;
  localparam logic [3:0] ADDR_PRESET     = 4'd4;
  localparam logic [3:0] ADDR_COUNT      = 4'd5;
  localparam logic [3:0] ADDR_COUNT_HIGH = 4'd6;
  localparam logic [3:0] ADDR_TRIM       = 4'd7;
  localparam logic [3:0] ADDR_SETTLE     = 4'd8;

  // Registers written by the bus
  logic [7:0] control;
  logic [3:0] band_set;
  logic [4:0] icp_set;
  logic [4:0] preset_set;
  logic [7:0] trim_target;
  logic [7:0] settle_time;

  wire enable         = control[0];
  wire mode_request   = control[1];
  wire bypass_request = control[2];
  wire clear_loss     = wr && addr == ADDR_STATUS && wdata[1];

  // Control as the sequencer sees it
  logic mode_n6;
  logic auto_relock;
  logic band_override;
  logic preset_override;
  logic icp_override;

  state_t     state;
  logic       loss;
  logic       warm;
  logic       inject_request;
  logic [8:0] last_count;
  logic [8:0] cnt_held;

  logic [9:0] settle_left;
  logic [5:0] slot;
  logic [3:0] band_bit;
  logic [3:0] band_result;
  logic [4:0] preset_bit;
  logic [4:0] preset_result;
  logic [4:0] preset_valid;
  logic       check_top;
  logic       stepped_up;
  logic       stepped_down;
  logic       trim_step;
  logic [8:0] count_low;

  logic [10:0] remainder;
  logic [15:0] divisor;
  logic [5:0]  quotient;
  logic        saturated;
  logic        trim_valid;

  logic [5:0] clean;
  logic [2:0] flag_run;
  logic [1:0] track_wait;

  logic lead_meta, lead_sync, lag_meta, lag_sync;

  // Search targets
  wire [8:0]  band_target   = mode_n6 ? 9'd48 : 9'd64;
  wire [8:0]  preset_target = mode_n6 ? 9'd96 : 9'd128;
  wire [10:0] trim_product  = mode_n6 ? ({3'd0, trim_target} << 2) + ({3'd0, trim_target} << 1)
                                      : {3'd0, trim_target} << 3;
  wire        flag          = lead_sync || lag_sync;
  wire [5:0]  window        = state == BAND ? BAND_WINDOW : state == TRIM ? TRIM_WINDOW : PRESET_WINDOW;
  wire        cnt_capture   = slot == window + 6'd3;
  wire        window_done   = slot == window + 6'd4;

  // Lower trim code, 4 below the searched preset and held where both trim codes fit in 0 to 31
  function automatic logic [4:0] trim_low(input logic [4:0] searched);
    if (searched < TRIM_STEP)
      return 5'd0;
    else if (searched > 5'd31 - TRIM_STEP)
      return 5'd31 - (TRIM_STEP << 1);
    else
      return searched - TRIM_STEP;
  endfunction

  // Register bus
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      control     <= 8'h09;
      band_set    <= 4'd8;
      icp_set     <= 5'd15;
      preset_set  <= PRESET_MID;
      trim_target <= 8'd154;
      settle_time <= 8'd75;
      rdata       <= 8'h00;
    end else begin
      if (wr) begin
        case (addr)
          ADDR_CONTROL: control     <= {1'b0, wdata[6:0]};
          ADDR_BAND:    band_set    <= wdata[3:0];
          ADDR_ICP:     icp_set     <= wdata[4:0];
          ADDR_PRESET:  preset_set  <= wdata[4:0];
          ADDR_TRIM:    trim_target <= wdata;
          ADDR_SETTLE:  settle_time <= wdata;
          default: ;
        endcase
      end

      case (addr)
        ADDR_CONTROL:    rdata <= control;
        ADDR_STATUS:     rdata <= {state, 1'b0, cal_fail, loss, lock};
        ADDR_BAND:       rdata <= {4'd0, band};
        ADDR_ICP:        rdata <= {3'd0, icp};
        ADDR_PRESET:     rdata <= {3'd0, vpre};
        ADDR_COUNT:      rdata <= last_count[7:0];
        ADDR_COUNT_HIGH: rdata <= {7'd0, last_count[8]};
        ADDR_TRIM:       rdata <= trim_target;
        ADDR_SETTLE:     rdata <= settle_time;
        default:         rdata <= 8'h00;
      endcase
    end
  end

  // LEAD and LAG are set by the PFD within a few hundred picoseconds of REFCLK's rising edge, so they pass
  // two flops before any decision. CNT can still ripple up to about 9 ns after the edge that lowers CNT_EN
  // (one slow FB period and the ripple), so it goes straight into cnt_held a reference period later and the
  // decisions use cnt_held one cycle after that.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      lead_meta <= 1'b0;
      lead_sync <= 1'b0;
      lag_meta  <= 1'b0;
      lag_sync  <= 1'b0;
    end else begin
      lead_meta <= lead;
      lead_sync <= lead_meta;
      lag_meta  <= lag;
      lag_sync  <= lag_meta;
    end
  end

  // Aligned start of injection
  // INJ_EN is launched on the falling edge so that the select counter's first SEL comes while REF is low and
  // the ring waits for the next REF edge. PD_EN follows one reference cycle later, so the pump stays off at
  // the first injection. Both fall together when injection stops.
  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      inj_en <= 1'b0;
      pd_en  <= 1'b0;
    end else begin
      inj_en <= inject_request;
      pd_en  <= inject_request && inj_en;
    end
  end

  // Sequencer
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      mode_n6         <= 1'b0;
      auto_relock     <= 1'b1;
      band_override   <= 1'b0;
      preset_override <= 1'b0;
      icp_override    <= 1'b0;
      pd              <= 1'b1;
      band            <= 4'd8;
      icp             <= 5'd15;
      vpre            <= PRESET_MID;
      vpre_en         <= 1'b1;
      n6              <= 1'b0;
      bypass          <= 1'b0;
      cnt_en          <= 1'b0;
      cnt_clr         <= 1'b1;
      lock            <= 1'b0;
      cal_fail        <= 1'b0;
      loss            <= 1'b0;
      warm            <= 1'b0;
      inject_request  <= 1'b0;
      last_count      <= 9'd0;
      cnt_held        <= 9'd0;
      settle_left     <= 10'd0;
      slot            <= 6'd0;
      band_bit        <= 4'd0;
      band_result     <= 4'd0;
      preset_bit      <= 5'd0;
      preset_result   <= 5'd0;
      preset_valid    <= PRESET_MID;
      check_top       <= 1'b0;
      stepped_up      <= 1'b0;
      stepped_down    <= 1'b0;
      trim_step       <= 1'b0;
      count_low       <= 9'd0;
      remainder       <= 11'd0;
      divisor         <= 16'd0;
      quotient        <= 6'd0;
      saturated       <= 1'b0;
      trim_valid      <= 1'b0;
      clean           <= 6'd0;
      flag_run        <= 3'd0;
      track_wait      <= 2'd0;
    end else begin
      state_t      target;
      logic        restart;
      logic        resting;
      logic [3:0]  band_found;
      logic        band_slow;
      logic [9:0]  bracket_sum;
      logic [4:0]  preset_found;
      logic        finish_preset;
      logic [9:0]  delta;
      logic [6:0]  rounded;

      target        = state;
      restart       = 1'b0;
      finish_preset = 1'b0;
      preset_found  = preset_result;
      resting       = state == IDLE || state == TRACK || state == LOCKED || state == BYPASS || state == FAILED;

      if (clear_loss)
        loss <= 1'b0;

      // Count windows
      if (state == BAND || state == PRESET || state == TRIM) begin
        slot <= slot + 6'd1;
        if (slot == 6'd2) begin
          cnt_clr <= 1'b0;
          cnt_en  <= 1'b1;
        end
        if (slot == window + 6'd2)
          cnt_en <= 1'b0;
        if (cnt_capture)
          cnt_held <= cnt;
        if (window_done) begin
          slot       <= 6'd0;
          cnt_clr    <= 1'b1;
          last_count <= cnt_held;
        end
      end

      case (state)
        IDLE:
          if (enable)
            target = SETTLE;

        SETTLE:
          if (settle_left == 10'd0)
            target = BAND;
          else
            settle_left <= settle_left - 10'd1;

        // Band search, nearest 8*N at the mid preset
        // The successive approximation ends on the highest band counting at most 8*N, and the band above it
        // was always probed on the way, so the last counts on either side of the target are that pair. A side
        // never counted keeps 511, which leaves the lower band (band 15 at the top, band 0 unprobed at the bottom).
        // The pair is held in count_low and remainder, which the trim and the divider only use later. Two
        // registers of its own cost 18 flops, and with them INJ_EN missed its output budget at the slow corner.
        BAND:
          if (band_override) begin
            band   <= band_set;
            target = PRESET;
          end else if (window_done) begin
            band_slow   = cnt_held <= band_target;
            band_found  = band_slow ? band : band_result;
            band_result <= band_found;
            if (band_slow)
              count_low <= cnt_held;
            else
              remainder <= {2'b00, cnt_held};
            if (band_bit == 4'b0001) begin
              bracket_sum = band_slow ? {1'b0, cnt_held} + {1'b0, remainder[8:0]}
                                      : {1'b0, count_low} + {1'b0, cnt_held};
              band   <= bracket_sum <= {band_target, 1'b0} ? band_found + 4'd1 : band_found;
              target = PRESET;
            end else begin
              band_bit <= band_bit >> 1;
              band     <= band_found | (band_bit >> 1);
            end
          end

        // Preset search, lowest code whose count is above the target
        PRESET:
          if (preset_override) begin
            preset_found  = preset_set;
            finish_preset = 1'b1;
          end else if (window_done && !check_top) begin
            preset_found  = cnt_held > preset_target ? preset_result : preset_result + preset_bit;
            preset_result <= preset_found;
            if (preset_bit != 5'b00001) begin
              preset_bit <= preset_bit >> 1;
              vpre       <= preset_found + (preset_bit >> 1) - 5'd1;
            end else if (preset_found == 5'd31) begin
              // every code below the top was slow, and the top itself has not been counted yet
              check_top <= 1'b1;
              vpre      <= 5'd31;
            end else if (preset_found == 5'd0 && band == 4'd0) begin
              target = FAILED;
            end else if (preset_found == 5'd0 && !band_override && !stepped_up) begin
              band         <= band - 4'd1;
              stepped_down <= 1'b1;
              restart      = 1'b1;
            end else begin
              finish_preset = 1'b1;
            end
          end else if (window_done) begin
            if (cnt_held >= preset_target || (band_override && band != 4'd15)) begin
              preset_found  = 5'd31;
              finish_preset = 1'b1;
            end else if (band == 4'd15) begin
              target = FAILED;
            end else if (stepped_down) begin
              // a gap between this band and the one above, which was counted fast at code 0
              band          <= band + 4'd1;
              preset_found  = 5'd0;
              finish_preset = 1'b1;
            end else begin
              band       <= band + 4'd1;
              stepped_up <= 1'b1;
              restart    = 1'b1;
            end
          end

        // Line gain from the counts 4 codes below and above the searched preset
        TRIM:
          if (icp_override) begin
            icp    <= icp_set;
            target = RESTORE;
          end else if (window_done && !trim_step) begin
            count_low <= cnt_held;
            trim_step <= 1'b1;
            vpre      <= vpre + (TRIM_STEP << 1);
          end else if (window_done) begin
            delta      = {1'b0, cnt_held} - {1'b0, count_low};
            saturated  <= delta[9] || delta == 10'd0 || {5'd0, trim_product} >= {delta[8:0], 7'd0};
            remainder  <= trim_product;
            divisor    <= {1'b0, delta[8:0], 6'd0};
            quotient   <= 6'd0;
            trim_valid <= 1'b1;
            target     = RESTORE;
          end

        // Restore the searched preset while the divider runs
        RESTORE: begin
          slot <= slot + 6'd1;
          if (slot < 6'd6) begin
            if ({5'd0, remainder} >= divisor) begin
              remainder <= remainder - divisor[10:0];
              quotient  <= {quotient[4:0], 1'b1};
            end else begin
              quotient  <= {quotient[4:0], 1'b0};
            end
            divisor <= divisor >> 1;
          end
          if (slot == RESTORE_CYCLES - 6'd1) begin
            if (trim_valid) begin
              rounded = saturated ? 7'd32 : ({1'b0, quotient} + 7'd1) >> 1;
              icp <= rounded == 7'd0 ? 5'd1 : rounded > 7'd31 ? 5'd31 : rounded[4:0];
            end
            target = TRACK;
          end
        end

        // Lock detector
        TRACK:
          if (track_wait != TRACK_WAIT)
            track_wait <= track_wait + 2'd1;
          else if (flag)
            clean <= 6'd0;
          else if (clean == LOCK_CYCLES - 6'd1)
            target = LOCKED;
          else
            clean <= clean + 6'd1;

        LOCKED:
          if (!flag) begin
            flag_run <= 3'd0;
          end else if (flag_run == LOSS_FLAGS - 3'd1) begin
            loss <= 1'b1;
            if (auto_relock)
              target = BAND;
            else
              target = TRACK;
          end else begin
            flag_run <= flag_run + 3'd1;
          end

        BYPASS:
          if (!bypass_request && !enable)
            target = IDLE;
          else if (!bypass_request && warm)
            target = BAND;
          else if (!bypass_request)
            target = SETTLE;

        default: ;
      endcase

      if (finish_preset) begin
        vpre         <= trim_low(preset_found);
        preset_valid <= preset_found;
        target       = TRIM;
      end

      // Bypass and power-down act at once, from any state
      if (bypass_request)
        target = BYPASS;
      else if (!enable)
        target = IDLE;

      // A mode change reruns the search at the next state boundary
      if (mode_request != mode_n6 && (resting || target != state || restart) &&
          target != IDLE && target != SETTLE && target != BYPASS) begin
        restart = 1'b1;
        target  = BAND;
      end

      // Control written mid-sequence takes effect here
      if (resting || target != state || restart) begin
        mode_n6         <= mode_request;
        auto_relock     <= control[3];
        band_override   <= control[4];
        preset_override <= control[5];
        icp_override    <= control[6];
      end

      if ((state == TRACK || state == LOCKED) && icp_override)
        icp <= icp_set;

      if (!inject_request && !inj_en)
        n6 <= mode_n6;

      // Entry into a state
      if (target != state || restart) begin
        case (target)
          IDLE: begin
            warm    <= 1'b0;
            vpre    <= PRESET_MID;
            cnt_en  <= 1'b0;
            cnt_clr <= 1'b1;
          end

          SETTLE: begin
            settle_left <= {settle_time, 2'b00};
            vpre        <= PRESET_MID;
          end

          BAND: begin
            if (state == SETTLE)
              warm <= 1'b1;
            slot         <= 6'd0;
            cnt_en       <= 1'b0;
            cnt_clr      <= 1'b1;
            band_bit     <= 4'b1000;
            band_result  <= 4'd0;
            count_low    <= 9'h1ff;
            remainder    <= 11'h1ff;
            band         <= 4'b1000;
            vpre         <= PRESET_MID;
            cal_fail     <= 1'b0;
            stepped_up   <= 1'b0;
            stepped_down <= 1'b0;
          end

          PRESET: begin
            slot          <= 6'd0;
            cnt_en        <= 1'b0;
            cnt_clr       <= 1'b1;
            preset_bit    <= 5'b10000;
            preset_result <= 5'd0;
            check_top     <= 1'b0;
            vpre          <= 5'd15;
          end

          TRIM: begin
            slot      <= 6'd0;
            cnt_en    <= 1'b0;
            cnt_clr   <= 1'b1;
            trim_step  <= 1'b0;
            trim_valid <= 1'b0;
          end

          RESTORE: begin
            slot    <= 6'd0;
            cnt_en  <= 1'b0;
            cnt_clr <= 1'b1;
            vpre    <= preset_valid;
          end

          TRACK: begin
            clean      <= 6'd0;
            track_wait <= 2'd0;
          end

          LOCKED:
            flag_run <= 3'd0;

          BYPASS: begin
            cnt_en  <= 1'b0;
            cnt_clr <= 1'b1;
            vpre    <= preset_valid;
            clean   <= 6'd0;
          end

          FAILED: begin
            cnt_en   <= 1'b0;
            cnt_clr  <= 1'b1;
            cal_fail <= 1'b1;
          end

          default: ;
        endcase
      end

      state          <= target;
      pd             <= target == IDLE;
      bypass         <= target == BYPASS;
      lock           <= target == LOCKED;
      inject_request <= target == TRACK || target == LOCKED;
      vpre_en        <= !(target == TRACK || target == LOCKED);
    end
  end

endmodule
