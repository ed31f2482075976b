// ============================================================================
// dll_ctrl.sv   Search, tracking and standby controller
// ============================================================================

module dll_ctrl (
  input  logic        ctl_clk,
  input  logic        rst_n,
  input  logic        pd_q,
  input  logic        standby,
  input  logic        reg_ovr,
  input  logic [3:0]  reg_coarse,
  input  logic [4:0]  reg_fine,
  input  logic [4:0]  reg_k,
  input  logic        reg_restart,
  output logic [10:0] mt,
  output logic [4:0]  mf,
  output logic        m_apply,
  output logic [10:0] st,
  output logic [4:0]  sf,
  output logic        s_apply,
  output logic        lock,
  output logic        lost,
  output logic        oor,
  output logic [3:0]  rb_coarse,
  output logic [4:0]  rb_fine,
  output logic [2:0]  rb_state
);

  typedef enum logic [2:0] {
    SETTLE   = 3'd0,
    COARSE   = 3'd1,
    FINE     = 3'd2,
    TRACK    = 3'd3,
    STANDBY  = 3'd4,
    RESUME   = 3'd5,
    OVERRIDE = 3'd6,
    FAILED   = 3'd7
  } state_t;

  localparam logic [3:0]  COARSE_MAX = 4'd11;
  localparam logic [4:0]  FINE_MAX   = 5'd31;
  localparam logic [4:0]  FINE_MSB   = 5'b10000;
  localparam logic [4:0]  K_RESET    = 5'd18;
  // run counts the updates after the first in one direction, so lock
  // clears on the third and lost rises on the sixteenth
  localparam logic [3:0]  RUN_UNLOCK = 4'd2;
  localparam logic [3:0]  RUN_LOST   = 4'd15;
  localparam logic [17:0] SYNC_RESET = {13'd0, K_RESET};

  // ==========================================================================
  // Input synchronisers
  // ==========================================================================

  // Register buses are synchronised bit by bit. They are static while in
  // use, so a code written on the fly may show a mixed value for one cycle.
  logic [17:0] sync_meta;
  logic [17:0] sync_out;
  logic        restart_last;
  logic        ovr_last;

  logic       pd_s;
  logic       standby_s;
  logic       ovr_s;
  logic       restart_s;
  logic [3:0] coarse_s;
  logic [4:0] fine_s;
  logic [4:0] k_s;
  logic       restart_rise;
  logic       ovr_fall;

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_meta    <= SYNC_RESET;
      sync_out     <= SYNC_RESET;
      restart_last <= 1'b0;
      ovr_last     <= 1'b0;
    end else begin
      sync_meta    <= {pd_q, standby, reg_ovr, reg_restart, reg_coarse, reg_fine, reg_k};
      sync_out     <= sync_meta;
      restart_last <= restart_s;
      ovr_last     <= ovr_s;
    end
  end

  assign {pd_s, standby_s, ovr_s, restart_s, coarse_s, fine_s, k_s} = sync_out;
  assign restart_rise = restart_s && !restart_last;
  assign ovr_fall     = ovr_last && !ovr_s;

  // ==========================================================================
  // Loop state
  // ==========================================================================

  state_t     state,        state_next;
  logic [2:0] phase,        phase_next;
  logic [2:0] ones,         ones_next;
  logic [3:0] coarse,       coarse_next;
  logic [4:0] fine,         fine_next;
  logic [2:0] probe,        probe_next;
  logic       seen,         seen_next;
  logic       done,         done_next;
  logic       last_up,      last_up_next;
  logic       dir_valid,    dir_valid_next;
  logic [1:0] alternations, alternations_next;
  logic [3:0] run,          run_next;
  logic       lock_next;
  logic       lost_next;
  logic       oor_next;
  logic       failed,       failed_next;
  logic       hold,         hold_next;
  logic       hold_armed,   hold_armed_next;

  // ==========================================================================
  // Decision
  // ==========================================================================

  logic [3:0] votes;
  logic       window_end;
  logic       tie;
  logic       up;
  logic       alternate;
  logic       carry;
  logic       settle;
  logic [4:0] probe_mask;
  logic [4:0] fine_kept;
  logic [3:0] ovr_coarse;

  assign votes      = {1'b0, ones} + {3'b000, pd_s};
  assign window_end = (phase == 3'd7);
  assign tie        = (votes == 4'd4);
  assign up         = (votes > 4'd4);
  assign alternate  = dir_valid && (up != last_up);
  assign probe_mask = 5'd1 << probe;
  assign fine_kept  = up ? fine : fine & ~probe_mask;
  assign ovr_coarse = (coarse_s > COARSE_MAX) ? COARSE_MAX : coarse_s;

  // ==========================================================================
  // Loop state machine
  // ==========================================================================

  always_comb begin
    state_next        = state;
    phase_next        = phase + 3'd1;
    ones_next         = window_end ? 3'd0 : ones + {2'b00, pd_s};
    coarse_next       = coarse;
    fine_next         = fine;
    probe_next        = probe;
    seen_next         = seen;
    done_next         = done;
    last_up_next      = last_up;
    dir_valid_next    = dir_valid;
    alternations_next = alternations;
    run_next          = run;
    lock_next         = lock;
    lost_next         = lost;
    oor_next          = oor;
    failed_next       = failed;
    hold_next         = hold;
    hold_armed_next   = hold_armed;
    carry             = 1'b0;
    settle            = 1'b0;

    // Standby wins over a restart or an override release, which then only
    // clear done, so the codes stay frozen and the exit searches again.
    if (standby_s) begin
      state_next = STANDBY;
      phase_next = 3'd0;
      ones_next  = 3'd0;
      lock_next  = 1'b0;
      if (restart_rise || ovr_fall) begin
        done_next   = 1'b0;
        failed_next = 1'b0;
      end

    end else if (restart_rise) begin
      settle = 1'b1;

    end else if (ovr_s) begin
      state_next  = OVERRIDE;
      phase_next  = 3'd0;
      ones_next   = 3'd0;
      coarse_next = ovr_coarse;
      fine_next   = fine_s;
      done_next   = 1'b0;
      lock_next   = 1'b0;
      lost_next   = 1'b0;
      oor_next    = failed;
      hold_next   = 1'b0;

    // An override code far from lock can make TRACK settle at 2T, or at an
    // end with oor set, so every release searches again.
    end else if (ovr_fall) begin
      settle = 1'b1;

    // An interrupted search starts again, since its partial code is no guide
    end else if (state == STANDBY) begin
      if (failed) begin
        state_next = FAILED;
      end else if (done) begin
        state_next = RESUME;
        phase_next = 3'd0;
        ones_next  = 3'd0;
      end else begin
        settle = 1'b1;
      end

    end else begin
      case (state)
        SETTLE: begin
          if (window_end) state_next = COARSE;
        end

        // A zero before the first one is a line shorter than T/2, so the
        // ramp ignores it. The line at c = 11, f = 0 is far longer than the
        // longest period at every corner, so a ramp that gets there without
        // a one followed by a zero has a stuck detector (or a broken line).
        // The search then stops at c = 11 with oor held.
        COARSE: begin
          if (window_end && !tie) begin
            if (seen && !up) begin
              state_next  = FINE;
              coarse_next = coarse - 4'd1;
              fine_next   = FINE_MSB;
              probe_next  = 3'd4;
            end else if (coarse == COARSE_MAX) begin
              state_next  = FAILED;
              failed_next = 1'b1;
              oor_next    = 1'b1;
            end else begin
              coarse_next = coarse + 4'd1;
              seen_next   = seen || up;
            end
          end
        end

        FINE: begin
          if (window_end && !tie) begin
            if (probe == 3'd0) begin
              state_next = TRACK;
              fine_next  = fine_kept;
              done_next  = 1'b1;
            end else begin
              fine_next  = fine_kept | (probe_mask >> 1);
              probe_next = probe - 3'd1;
            end
          end
        end

        TRACK: begin
          if (window_end && !tie) begin
            dir_valid_next = 1'b1;
            last_up_next   = up;

            // lock and lost
            if (alternate) begin
              run_next          = 4'd0;
              lost_next         = 1'b0;
              alternations_next = (alternations == 2'd2) ? 2'd2 : alternations + 2'd1;
              lock_next         = (alternations != 2'd0);
            end else if (dir_valid && run != RUN_LOST) begin
              run_next = run + 4'd1;
              if (run_next == RUN_UNLOCK) begin
                lock_next         = 1'b0;
                alternations_next = 2'd0;
              end
              if (run_next == RUN_LOST) begin
                lost_next         = 1'b1;
                lock_next         = 1'b0;
                alternations_next = 2'd0;
              end
            end

            // The first decision after a carry only arms the release, so the
            // slave skips the walk back from the carry's overshoot.
            if (hold) begin
              if (!hold_armed)         hold_armed_next = 1'b1;
              else if (up != last_up)  hold_next       = 1'b0;
            end

            // fine step and carry
            oor_next = 1'b0;
            if (up) begin
              if (fine != FINE_MAX) begin
                fine_next = fine + 5'd1;
              end else if (coarse != COARSE_MAX) begin
                coarse_next = coarse + 4'd1;
                fine_next   = FINE_MAX - k_s;
                carry       = 1'b1;
              end else begin
                oor_next = 1'b1;
              end
            end else begin
              if (fine != 5'd0) begin
                fine_next = fine - 5'd1;
              end else if (coarse != 4'd0) begin
                coarse_next = coarse - 4'd1;
                fine_next   = k_s;
                carry       = 1'b1;
              end else begin
                oor_next = 1'b1;
              end
            end
            if (carry) begin
              hold_next       = 1'b1;
              hold_armed_next = 1'b0;
            end

            // A walk long enough to set lost is no carry overshoot
            if (lost_next) hold_next = 1'b0;
          end
        end

        RESUME: begin
          if (window_end) state_next = TRACK;
        end

        FAILED: begin
          oor_next = 1'b1;
        end

        // OVERRIDE leaves through the release above
        default: settle = 1'b1;
      endcase
    end

    if (settle) begin
      state_next      = SETTLE;
      phase_next      = 3'd0;
      ones_next       = 3'd0;
      coarse_next     = 4'd0;
      fine_next       = 5'd0;
      probe_next      = 3'd0;
      seen_next       = 1'b0;
      done_next       = 1'b0;
      last_up_next    = 1'b0;
      lock_next       = 1'b0;
      lost_next       = 1'b0;
      oor_next        = 1'b0;
      failed_next     = 1'b0;
      hold_next       = 1'b0;
      hold_armed_next = 1'b0;
    end

    if (state_next != TRACK) begin
      dir_valid_next    = 1'b0;
      run_next          = 4'd0;
      alternations_next = 2'd0;
    end
  end

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SETTLE;
      phase        <= 3'd0;
      ones         <= 3'd0;
      coarse       <= 4'd0;
      fine         <= 5'd0;
      probe        <= 3'd0;
      seen         <= 1'b0;
      done         <= 1'b0;
      last_up      <= 1'b0;
      dir_valid    <= 1'b0;
      alternations <= 2'd0;
      run          <= 4'd0;
      lock         <= 1'b0;
      lost         <= 1'b0;
      oor          <= 1'b0;
      failed       <= 1'b0;
      hold         <= 1'b0;
      hold_armed   <= 1'b0;
      m_apply      <= 1'b0;
    end else begin
      state        <= state_next;
      phase        <= phase_next;
      ones         <= ones_next;
      coarse       <= coarse_next;
      fine         <= fine_next;
      probe        <= probe_next;
      seen         <= seen_next;
      done         <= done_next;
      last_up      <= last_up_next;
      dir_valid    <= dir_valid_next;
      alternations <= alternations_next;
      run          <= run_next;
      lock         <= lock_next;
      lost         <= lost_next;
      oor          <= oor_next;
      failed       <= failed_next;
      hold         <= hold_next;
      hold_armed   <= hold_armed_next;
      m_apply      <= (coarse_next != coarse) || (fine_next != fine);
    end
  end

  // ==========================================================================
  // Slave code
  // ==========================================================================

  // s_apply stays open while the slave code is stable. It closes one cycle
  // before a change and reopens one cycle after, so a code that changed
  // during reads loads at the next idle time.
  logic [3:0] slave_coarse;
  logic [4:0] slave_fine;
  logic       freeze;
  logic       slave_stale;

  assign freeze      = standby_s || (state == STANDBY);
  assign slave_stale = !hold && ((coarse != slave_coarse) || (fine != slave_fine));

  always_ff @(posedge ctl_clk or negedge rst_n) begin
    if (!rst_n) begin
      slave_coarse <= 4'd0;
      slave_fine   <= 5'd0;
      s_apply      <= 1'b0;
    end else if (freeze) begin
      s_apply <= 1'b0;
    end else if (s_apply) begin
      s_apply <= !slave_stale;
    end else if (slave_stale) begin
      slave_coarse <= coarse;
      slave_fine   <= fine;
    end else begin
      s_apply <= 1'b1;
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  // The thermometers are decoded from the code registers. A decode glitch
  // never reaches a unit, because the retime loads a whole input cycle after
  // the edge.

  function automatic logic [10:0] thermometer(input logic [3:0] code);
    logic [10:0] t;
    for (int k = 0; k < 11; k++) t[k] = (4'(k) < code);
    return t;
  endfunction

  assign mt        = thermometer(coarse);
  assign mf        = fine;
  assign st        = thermometer(slave_coarse);
  assign sf        = slave_fine;
  assign rb_coarse = coarse;
  assign rb_fine   = fine;
  assign rb_state  = state;

endmodule
