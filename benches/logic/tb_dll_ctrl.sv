// ============================================================================
// tb_dll_ctrl.sv   Controller testbench around a behavioural loop
// ============================================================================

`timescale 1ps / 1ps

module tb_dll_ctrl;

  localparam logic [2:0] SETTLE   = 3'd0;
  localparam logic [2:0] COARSE   = 3'd1;
  localparam logic [2:0] FINE     = 3'd2;
  localparam logic [2:0] TRACK    = 3'd3;
  localparam logic [2:0] STANDBY  = 3'd4;
  localparam logic [2:0] RESUME   = 3'd5;
  localparam logic [2:0] OVERRIDE = 3'd6;
  localparam logic [2:0] FAILED   = 3'd7;

  localparam int  PD_MODEL  = 0;
  localparam int  PD_SCRIPT = 1;
  localparam real T_533     = 1876.0;
  localparam real T_400     = 2500.0;

  // A stuck detector must be flagged within one search
  localparam int  FLAG_LIMIT = 900;

  // ==========================================================================
  // Loop model settings
  // ==========================================================================

  real period   = T_533;   // input clock period (ps)
  real d0       = 238.3;   // unit delay at c = 0, f = 0 (ps)
  real step     = 68.36;   // coarse step s (ps)
  real lsb      = 2.844;   // fine step L (ps)
  real drift    = 0.0;     // added to every unit (ps)
  real dither   = 0.0;     // peak noise on the line (ps)
  int  pd_delay = 1;       // detector output pipeline (input cycles)
  int  pd_mode  = PD_MODEL;
  int  seed     = 11;

  // ==========================================================================
  // Device under test
  // ==========================================================================

  // The controller runs inside the cosimulation top, so that the bench can
  // use its preset and checks its port vectors too.
  logic        rst_n;
  logic        pd_q;
  logic        standby       = 1'b0;
  logic        reg_ovr       = 1'b0;
  logic [3:0]  reg_coarse    = 4'd0;
  logic [4:0]  reg_fine      = 5'd0;
  logic [4:0]  reg_k         = 5'd16;
  logic        reg_restart   = 1'b0;
  logic        preset        = 1'b0;
  logic [3:0]  preset_coarse = 4'd0;
  logic [4:0]  preset_fine   = 5'd0;
  logic        upd_ok        = 1'b1;
  logic        ctl_clk;
  logic [29:0] d_in;
  logic [19:0] d_master;
  logic [28:0] d_slave;
  logic [10:0] mt;
  logic [4:0]  mf;
  logic        m_apply;
  logic [10:0] st;
  logic [4:0]  sf;
  logic        s_apply;
  logic        lock;
  logic        lost;
  logic        oor;
  logic [3:0]  rb_coarse;
  logic [4:0]  rb_fine;
  logic [2:0]  rb_state;

  dll_cosim dut (
    .d_in     (d_in),
    .d_master (d_master),
    .d_slave  (d_slave)
  );

  // input p is d_in[29 - p], master output p is d_master[19 - p] and slave
  // output p is d_slave[48 - p]
  always_comb begin
    d_in[29] = ctl_clk;
    d_in[28] = rst_n;
    d_in[27] = pd_q;
    d_in[26] = standby;
    d_in[25] = reg_ovr;
    d_in[24] = reg_restart;
    for (int k = 0; k < 4; k++) d_in[23 - k] = reg_coarse[k];
    for (int k = 0; k < 5; k++) d_in[19 - k] = reg_fine[k];
    for (int k = 0; k < 5; k++) d_in[14 - k] = reg_k[k];
    d_in[9] = preset;
    for (int k = 0; k < 4; k++) d_in[8 - k] = preset_coarse[k];
    for (int k = 0; k < 5; k++) d_in[4 - k] = preset_fine[k];
  end

  for (genvar k = 0; k < 11; k++) begin : g_thermometer
    assign mt[k] = d_master[19 - k];
    assign st[k] = d_slave[28 - k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_fine
    assign mf[k]      = d_master[8 - k];
    assign sf[k]      = d_slave[17 - k];
    assign rb_fine[k] = d_slave[7 - k];
  end
  for (genvar k = 0; k < 4; k++) begin : g_rb_coarse
    assign rb_coarse[k] = d_slave[11 - k];
  end
  for (genvar k = 0; k < 3; k++) begin : g_rb_state
    assign rb_state[k] = d_slave[2 - k];
  end

  assign m_apply = d_master[3];
  assign lock    = d_master[2];
  assign lost    = d_master[1];
  assign oor     = d_master[0];
  assign s_apply = d_slave[12];

  // ==========================================================================
  // Clocks
  // ==========================================================================

  logic       ck        = 1'b0;
  logic       ck_run    = 1'b1;
  int         ck_cycles = 0;
  int         ctl_edges = 0;
  logic [2:0] divider;

  always begin
    #(period / 2.0);
    ck = ck_run ? !ck : 1'b0;
  end

  always @(posedge ck) ck_cycles++;
  always @(posedge ctl_clk) ctl_edges++;

  always @(posedge ck or negedge rst_n) begin
    if (!rst_n) divider <= 3'd0;
    else        divider <= divider + 3'd1;
  end

  assign ctl_clk = divider[2];

  // ==========================================================================
  // Delay line and phase detector model
  // ==========================================================================

  logic        master_sync;
  logic [10:0] line_t;
  logic [4:0]  line_f;
  logic        upd_ok_q;
  logic        slave_sync;
  logic [10:0] strobe_t;
  logic [4:0]  strobe_f;
  logic [15:0] pd_pipe;
  logic        model_pd;
  logic        script_pd = 1'b0;

  function automatic int turn_cell(input logic [10:0] t);
    for (int k = 0; k < 11; k++) if (!t[k]) return k;
    return 11;
  endfunction

  function automatic real line_delay(input int c, input int f);
    return 4.0 * (d0 + drift + c * step + f * lsb);
  endfunction

  function automatic real master_error();
    return line_delay(turn_cell(mt), mf) - period;
  endfunction

  function automatic logic detect();
    real line;
    real cycles;
    line   = line_delay(turn_cell(line_t), line_f) + dither * (($random(seed) % 1001) / 1000.0);
    cycles = line / period;
    return (cycles - $floor(cycles)) > 0.5;
  endfunction

  // Each unit samples apply at its tap and loads the code on the next edge
  always @(posedge ck or negedge rst_n) begin
    if (!rst_n) begin
      master_sync <= 1'b0;
      line_t      <= 11'd0;
      line_f      <= 5'd0;
    end else begin
      master_sync <= m_apply;
      if (master_sync) begin
        line_t <= mt;
        line_f <= mf;
      end
    end
  end

  // Slave retime on the reference clock. upd_ok passes one flop first, and
  // only that registered level gates the synchronising flop and the load.
  always @(posedge ck or negedge rst_n) begin
    if (!rst_n) begin
      upd_ok_q   <= 1'b0;
      slave_sync <= 1'b0;
      strobe_t   <= 11'd0;
      strobe_f   <= 5'd0;
    end else begin
      upd_ok_q   <= upd_ok;
      slave_sync <= s_apply && upd_ok_q;
      if (slave_sync && upd_ok_q) begin
        strobe_t <= st;
        strobe_f <= sf;
      end
    end
  end

  // With one register here and the controller's synchroniser, exactly two
  // samples of every decision predate a code change.
  always @(posedge ck or negedge rst_n) begin
    if (!rst_n) pd_pipe <= 16'd0;
    else        pd_pipe <= {pd_pipe[14:0], detect()};
  end

  assign model_pd = pd_pipe[pd_delay - 1];
  assign pd_q     = (pd_mode == PD_SCRIPT) ? script_pd : model_pd;

  // ==========================================================================
  // Checks
  // ==========================================================================

  int    failures       = 0;
  string first_failure  = "";
  bit    x_check        = 1'b0;
  bit    lock_forbidden = 1'b0;
  bit    run_check      = 1'b0;
  int    exit_cycle     = 0;

  task automatic fail(input string reason);
    failures++;
    if (first_failure == "") first_failure = reason;
    $display("  check failed at %0t ps: %s", $time, reason);
  endtask

  task automatic note(input string text);
    $display("  note: %s", text);
  endtask

  function automatic bit legal(input logic [10:0] t);
    return (({1'b0, t} + 12'd1) & {1'b0, t}) == 12'd0;
  endfunction

  function automatic logic [10:0] thermometer(input int c);
    return 11'((12'd1 << c) - 12'd1);
  endfunction

  logic [48:0] outputs;
  assign outputs = {d_master, d_slave};

  // apply protocol, thermometers, carries, lock and unknown outputs, every
  // controller cycle
  logic [10:0] last_mt;
  logic [4:0]  last_mf;
  logic [10:0] last_st;
  logic [4:0]  last_sf;
  logic        last_s_apply;
  logic [2:0]  last_state;
  bit          have_last = 1'b0;

  // consecutive TRACK steps in one direction, for lock and lost
  int          run_length  = 0;
  bit          run_up      = 1'b0;
  bit          step_up;
  real         entry_error = 0.0;

  always @(negedge ctl_clk) begin
    if (x_check && rst_n === 1'b1) begin
      if ($isunknown(outputs)) begin
        fail($sformatf("unknown output %b", outputs));
      end else if (preset) begin
        have_last = 1'b0;
      end else begin
        if (!legal(mt)) fail($sformatf("master thermometer %b", mt));
        if (!legal(st)) fail($sformatf("slave thermometer %b", st));
        if (lock_forbidden && lock) fail("lock asserted");
        if (lock && rb_state != TRACK) fail($sformatf("lock high in state %0d", rb_state));
        if (rb_state == FAILED && !oor) fail("oor low after a failed search");
        if (have_last) begin
          if (m_apply != ({mt, mf} != {last_mt, last_mf}))
            fail("m_apply does not match the master code change");
          if ({st, sf} != {last_st, last_sf} && (s_apply || last_s_apply))
            fail("slave code changed next to an open s_apply");

          if (last_state == FINE && rb_state == TRACK) entry_error = master_error();

          if (last_state == TRACK && mt != last_mt) begin
            if (mt == {last_mt[9:0], 1'b1} && (last_mf != 5'd31 || mf != 5'd31 - reg_k))
              fail($sformatf("carry up from f %0d lands on f %0d", last_mf, mf));
            if (mt == {1'b0, last_mt[10:1]} && (last_mf != 5'd0 || mf != reg_k))
              fail($sformatf("carry down from f %0d lands on f %0d", last_mf, mf));
          end

          if (last_state != TRACK) begin
            run_length = 0;
          end else if ({mt, mf} != {last_mt, last_mf}) begin
            step_up    = line_delay(turn_cell(mt), mf) > line_delay(turn_cell(last_mt), last_mf);
            run_length = (run_length > 0 && step_up == run_up) ? run_length + 1 : 1;
            run_up     = step_up;
            if (run_check && lost != (run_length >= 16))
              fail($sformatf("lost %0d after %0d steps in one direction", lost, run_length));
            if (lock && run_length >= 3)
              fail($sformatf("lock high after %0d steps in one direction", run_length));
          end
        end
        last_mt      = mt;
        last_mf      = mf;
        last_st      = st;
        last_sf      = sf;
        last_s_apply = s_apply;
        last_state   = rb_state;
        have_last    = 1'b1;
      end
    end
  end

  always @(negedge rst_n) have_last = 1'b0;

  // The strobe code may load on the two ck edges after upd_ok falls, and
  // never later while it stays low.
  int          upd_ok_fall = 0;
  logic [15:0] last_strobe = 16'd0;

  always @(negedge upd_ok) upd_ok_fall = ck_cycles;

  always @(negedge ck) begin
    if (x_check && rst_n === 1'b1 && {strobe_t, strobe_f} !== last_strobe
        && upd_ok === 1'b0 && ck_cycles - upd_ok_fall > 2)
      fail($sformatf("strobe code loaded %0d ck edges after upd_ok fell",
                     ck_cycles - upd_ok_fall));
    last_strobe = {strobe_t, strobe_f};
  end

  // ==========================================================================
  // Common steps
  // ==========================================================================

  // Unit fits at 533 MHz from the unit table of each corner
  task automatic set_corner(input string corner);
    if (corner == "tt") begin
      d0 = 238.3; step = 68.36; lsb = 2.844;
    end else if (corner == "ss") begin
      d0 = 315.8; step = 77.15; lsb = 3.286;
    end else if (corner == "ff") begin
      d0 = 209.8; step = 59.88; lsb = 2.679;
    end else begin
      $display("error: unknown corner %s", corner);
      $finish;
    end
  endtask

  task automatic idle_inputs();
    pd_mode     = PD_MODEL;
    script_pd   = 1'b0;
    standby     = 1'b0;
    reg_ovr     = 1'b0;
    reg_restart = 1'b0;
    reg_coarse  = 4'd0;
    reg_fine    = 5'd0;
    reg_k       = dut.u_ctrl.K_RESET;
    upd_ok      = 1'b1;
  endtask

  task automatic start(input real t_ps, input string corner);
    set_corner(corner);
    period  = t_ps;
    drift   = 0.0;
    dither  = 0.0;
    idle_inputs();
    preset  = 1'b0;
    ck_run  = 1'b1;
    rst_n   = 1'b1;
    #1 rst_n = 1'b0;
    x_check = 1'b1;
    repeat (4) @(posedge ck);
    @(negedge ck) rst_n = 1'b1;
  endtask

  // cycles to lock, or -1
  task automatic wait_lock(input int limit, output int cycles);
    int first;
    first  = ck_cycles;
    cycles = -1;
    repeat (limit) begin
      @(negedge ck);
      if (lock === 1'b1) begin
        cycles = ck_cycles - first;
        break;
      end
    end
  endtask

  task automatic wait_state(input logic [2:0] state, input int limit, output bit found);
    found = 1'b0;
    repeat (limit) begin
      @(negedge ctl_clk);
      if (rb_state === state) begin
        found = 1'b1;
        break;
      end
    end
  endtask

  task automatic check_lock(input string label, input int limit, output int cycles);
    real error;
    wait_lock(limit, cycles);
    if (cycles < 0) begin
      fail($sformatf("%s: no lock within %0d input cycles", label, limit));
    end else begin
      error = master_error();
      note($sformatf("%s: lock after %0d input cycles at c %0d f %0d, line error %.1f ps",
                     label, cycles, turn_cell(mt), mf, error));
      if (error > 4.0 * lsb || error < -4.0 * lsb)
        fail($sformatf("%s: line error %.1f ps exceeds one LSB", label, error));
      if (rb_state != TRACK) fail($sformatf("%s: locked in state %0d", label, rb_state));
    end
  endtask

  // Codes held through the cosimulation top, as a finished search followed
  // by standby leaves them. Standby stays high until resume_preset.
  task automatic preset_codes(input int c, input int f);
    @(negedge ck);
    standby       = 1'b1;
    preset        = 1'b1;
    preset_coarse = 4'(c);
    preset_fine   = 5'(f);
    repeat (4) @(negedge ctl_clk);
    if (rb_state != STANDBY) fail($sformatf("state %0d under preset", rb_state));
    if (mt != thermometer(c) || mf != 5'(f) || st != thermometer(c) || sf != 5'(f))
      fail("codes under preset are not the preset codes");
    if (!m_apply || !s_apply) fail("apply closed under preset");
    if (lock || lost || oor) fail("flag high under preset");

    @(negedge ck) preset = 1'b0;
    repeat (4) @(negedge ctl_clk);
    if (rb_state != STANDBY) fail($sformatf("state %0d after preset", rb_state));
    if (mt != thermometer(c) || mf != 5'(f) || st != thermometer(c) || sf != 5'(f))
      fail("codes moved after preset");
    if (m_apply || s_apply) fail("apply open after preset");
    if ({line_t, line_f} != {thermometer(c), 5'(f)}) fail("line did not load the preset code");
    if ({strobe_t, strobe_f} != {thermometer(c), 5'(f)}) fail("strobe did not load the preset code");
  endtask

  task automatic resume_preset();
    bit found;
    @(negedge ck) standby = 1'b0;
    exit_cycle = ck_cycles;
    wait_state(RESUME, 8, found);
    if (!found) fail("RESUME not entered after preset");
  endtask

  // Standby at an input edge, ck stopped 32 input cycles later. On exit the
  // first state after STANDBY must be the expected one.
  task automatic standby_cycle(input logic [2:0] expected, input real drift_step,
                               input bit restart, input bit drop_override);
    int          first;
    int          first_edge;
    bit          found;
    logic [31:0] frozen;

    @(negedge ck) standby = 1'b1;
    first      = ck_cycles;
    first_edge = ctl_edges;
    if (restart || drop_override) begin
      repeat (2) @(negedge ck);
      if (restart)       reg_restart = 1'b1;
      if (drop_override) reg_ovr     = 1'b0;
    end

    while (ctl_edges - first_edge < 3) begin
      @(posedge ctl_clk);
      #1;
    end
    @(negedge ck);
    frozen = {mt, mf, st, sf};
    if (m_apply || s_apply) fail("apply open three controller cycles after standby");
    if (rb_state != STANDBY) fail($sformatf("state %0d three controller cycles after standby", rb_state));
    if (lock) fail("lock high in standby");

    while (ck_cycles - first < 32) @(posedge ck);
    @(negedge ck);
    if (m_apply || s_apply) fail("apply open when ck stops");
    if ({mt, mf, st, sf} != frozen) fail("codes moved before ck stopped");
    ck_run = 1'b0;
    #(200.0 * period);
    drift  = drift + drift_step;
    ck_run = 1'b1;

    repeat (32) @(posedge ck);
    @(negedge ck);
    if ({mt, mf, st, sf} != frozen) fail("codes moved in standby");
    standby     = 1'b0;
    reg_restart = 1'b0;
    exit_cycle  = ck_cycles;

    found = 1'b0;
    repeat (8) begin
      @(negedge ctl_clk);
      if (rb_state != STANDBY) begin
        found = 1'b1;
        break;
      end
    end
    if (!found)
      fail("still in STANDBY after exit");
    else if (rb_state != expected)
      fail($sformatf("state %0d after standby, %0d expected", rb_state, expected));
    if (expected == RESUME && {mt, mf} != frozen[31:16]) fail("held master code lost on exit");
    if (expected == FAILED && {mt, mf, st, sf} != frozen) fail("failed search codes lost on exit");
  endtask

  // Relock after a resume, counted from the fall of standby: RESUME for
  // eight controller edges, then TRACK, and lost never set
  task automatic check_relock(input string label, output int cycles);
    int first_edge;
    bit tracking;
    first_edge = ctl_edges;
    tracking   = 1'b0;
    cycles     = -1;
    while (ck_cycles - exit_cycle < 1024) begin
      @(negedge ck);
      if (rb_state == TRACK && !tracking) begin
        tracking = 1'b1;
        if (ctl_edges - first_edge != 8)
          fail($sformatf("%s: RESUME lasted %0d controller edges", label, ctl_edges - first_edge));
      end
      if (rb_state == SETTLE || rb_state == COARSE || rb_state == FINE) begin
        fail($sformatf("%s: search restarted in state %0d", label, rb_state));
        break;
      end
      if (lost) begin
        fail($sformatf("%s: lost set during relock", label));
        break;
      end
      if (lock) begin
        cycles = ck_cycles - exit_cycle;
        break;
      end
    end
    if (cycles < 0) begin
      fail($sformatf("%s: no relock within 1024 input cycles", label));
    end else begin
      note($sformatf("%s: relock after %0d input cycles at c %0d f %0d, line error %.1f ps",
                     label, cycles, turn_cell(mt), mf, master_error()));
      if (master_error() > 4.0 * lsb || master_error() < -4.0 * lsb)
        fail($sformatf("%s: line error %.1f ps after relock", label, master_error()));
    end
    repeat (256) begin
      @(negedge ck);
      if (lost) begin
        fail($sformatf("%s: lost set after relock", label));
        break;
      end
    end
  endtask

  task automatic override_code(input int c, input int f);
    bit found;
    reg_coarse = 4'(c);
    reg_fine   = 5'(f);
    reg_ovr    = 1'b1;
    wait_state(OVERRIDE, 8, found);
    if (!found) fail("override not entered");
    repeat (6) @(negedge ctl_clk);
  endtask

  // A release starts a fresh search from the minimum within four cycles
  task automatic check_release_search(input string label);
    bit found;
    wait_state(SETTLE, 4, found);
    if (!found) begin
      fail($sformatf("%s: release did not go to SETTLE (state %0d)", label, rb_state));
    end else begin
      if (mt != 11'd0 || mf != 5'd0) fail($sformatf("%s: codes not at the minimum in SETTLE", label));
      if (lock || oor) fail($sformatf("%s: flags not cleared by the new search", label));
    end
  endtask

  task automatic wait_failed(input string label, output int cycles);
    int first;
    first  = ck_cycles;
    cycles = -1;
    repeat (4 * FLAG_LIMIT) begin
      @(negedge ck);
      if (oor === 1'b1) begin
        cycles = ck_cycles - first;
        break;
      end
    end
    if (cycles < 0) begin
      fail($sformatf("%s: no flag within %0d input cycles", label, 4 * FLAG_LIMIT));
    end else begin
      note($sformatf("%s: oor after %0d input cycles in state %0d at c %0d f %0d",
                     label, cycles, rb_state, turn_cell(mt), mf));
      if (cycles > FLAG_LIMIT)
        fail($sformatf("%s: flagged after %0d input cycles", label, cycles));
    end
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  task automatic case_cold_lock(input real t_ps);
    int    cycles;
    string corner;
    for (int i = 0; i < 3; i++) begin
      corner = (i == 0) ? "tt" : (i == 1) ? "ss" : "ff";
      start(t_ps, corner);
      dither = 3.0;
      check_lock(corner, 2048, cycles);
      note($sformatf("%s: line error %.1f ps at the end of FINE", corner, entry_error));
      if (entry_error > 8.0 * lsb || entry_error < -8.0 * lsb)
        fail($sformatf("%s: FINE ends %.1f ps off", corner, entry_error));
    end
  endtask

  // Detector stuck from reset: the search fails at c = 11, holds its codes
  // and oor until reg_restart, and a good detector then locks.
  task automatic case_stuck(input logic level);
    int          cycles;
    bit          found;
    logic [31:0] held;

    start(T_533, "tt");
    pd_mode        = PD_SCRIPT;
    script_pd      = level;
    lock_forbidden = 1'b1;
    wait_failed($sformatf("stuck at %0d", level), cycles);
    repeat (3) @(negedge ctl_clk);
    if (rb_state != FAILED) fail($sformatf("state %0d after the failed search", rb_state));
    if (mt != thermometer(11) || mf != 5'd0) fail("master not at c 11 f 0");
    if (st != thermometer(11) || sf != 5'd0) fail("slave not at c 11 f 0");
    if ({line_t, line_f} != {thermometer(11), 5'd0}) fail("line not at c 11 f 0");

    // the flag holds with a good detector back
    held    = {mt, mf, st, sf};
    pd_mode = PD_MODEL;
    repeat (4096) begin
      @(negedge ck);
      if (!oor || rb_state != FAILED || {mt, mf, st, sf} != held) begin
        fail($sformatf("failed search left: oor %0d state %0d", oor, rb_state));
        break;
      end
    end

    lock_forbidden = 1'b0;
    @(negedge ck) reg_restart = 1'b1;
    wait_state(SETTLE, 4, found);
    if (!found) fail("reg_restart did not leave FAILED");
    if (oor) fail("oor still set after reg_restart");
    repeat (4) @(negedge ctl_clk);
    reg_restart = 1'b0;
    check_lock("after restart", 2048, cycles);
  endtask

  // Line shorter than T at every code: a one at c = 7 and never a zero,
  // which the controller cannot tell from a detector stuck at 1
  task automatic case_short_line();
    int cycles;
    start(T_533, "tt");
    d0             = 100.0;
    step           = 20.0;
    lsb            = 1.0;
    lock_forbidden = 1'b1;
    wait_failed("short line", cycles);
    repeat (2048) @(negedge ck);
    note($sformatf("end at c %0d f %0d, oor %0d, lost %0d, state %0d",
                   turn_cell(mt), mf, oor, lost, rb_state));
    if (oor !== 1'b1) fail("oor not held");
    if (mt != thermometer(11) || mf != 5'd0) fail("code not at c 11 f 0");
    if (rb_state != FAILED) fail("failed search not shown in rb_state");
  endtask

  task automatic case_standby_during(input logic [2:0] state);
    bit found;
    int cycles;
    start(T_533, "tt");
    found = 1'b0;
    repeat (256) begin
      @(negedge ctl_clk);
      if (state == SETTLE && rb_state == SETTLE && ck_cycles > 24) found = 1'b1;
      if (state == COARSE && rb_state == COARSE && rb_coarse == 4'd2) found = 1'b1;
      if (state == FINE && rb_state == FINE && rb_fine != 5'd16) found = 1'b1;
      if (found) break;
    end
    if (!found) begin
      fail($sformatf("state %0d not reached", state));
    end else begin
      note($sformatf("standby in state %0d at c %0d f %0d", rb_state, rb_coarse, rb_fine));
      standby_cycle(SETTLE, 0.0, 1'b0, 1'b0);
      check_lock("after exit", 2048, cycles);
    end
  endtask

  task automatic case_standby_locked();
    int cycles;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    standby_cycle(RESUME, 0.0, 1'b0, 1'b0);
    check_relock("after exit", cycles);
  endtask

  // Standby again while RESUME waits
  task automatic case_standby_resume();
    int cycles;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    standby_cycle(RESUME, 0.0, 1'b0, 1'b0);
    standby_cycle(RESUME, 0.0, 1'b0, 1'b0);
    check_relock("after second exit", cycles);
  endtask

  // The override stays up through standby, and its release still searches
  task automatic case_standby_override();
    int cycles;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    override_code(6, 7);
    standby_cycle(OVERRIDE, 0.0, 1'b0, 1'b0);
    if (mt != thermometer(6) || mf != 5'd7 || st != thermometer(6) || sf != 5'd7)
      fail("override codes lost through standby");
    reg_ovr = 1'b0;
    check_release_search("after standby");
    check_lock("after release", 2048, cycles);
  endtask

  task automatic case_standby_failed();
    int cycles;
    start(T_533, "tt");
    pd_mode        = PD_SCRIPT;
    script_pd      = 1'b0;
    lock_forbidden = 1'b1;
    wait_failed("stuck at 0", cycles);
    repeat (2) @(negedge ctl_clk);
    standby_cycle(FAILED, 0.0, 1'b0, 1'b0);
    if (!oor) fail("oor lost through standby");
    repeat (64) @(negedge ck);
    if (rb_state != FAILED) fail($sformatf("state %0d after standby from FAILED", rb_state));

    // a restart in standby searches on exit
    standby_cycle(SETTLE, 0.0, 1'b1, 1'b0);
    if (oor) fail("oor still set after a restart in standby");
  endtask

  // reg_restart rising in standby leaves the codes frozen until the exit
  task automatic case_standby_restart();
    int cycles;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    standby_cycle(SETTLE, 0.0, 1'b1, 1'b0);
    check_lock("after exit", 2048, cycles);
  endtask

  task automatic case_resume_drift(input real drift_step, input bit near_carry);
    int          cycles;
    logic [3:0]  coarse_held;
    start(T_400, "ff");
    if (near_carry) begin
      // lock near c 4 f 30
      d0 = T_400 / 4.0 - 4.0 * step - 30.0 * lsb;
      preset_codes(4, 28);
      resume_preset();
    end
    check_lock("before standby", 2048, cycles);
    coarse_held = rb_coarse;
    standby_cycle(RESUME, drift_step, 1'b0, 1'b0);
    check_relock($sformatf("drift %0.0f ps a unit", drift_step), cycles);
    if (near_carry && rb_coarse == coarse_held) fail("relock needed no carry");
  endtask

  task automatic case_lost_walk();
    int cycles;
    bit seen_lost;
    bit relocked;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    run_check = 1'b1;
    @(negedge ctl_clk) d0 = d0 - 25.0 * lsb;

    seen_lost = 1'b0;
    relocked  = 1'b0;
    repeat (8 * 64) begin
      @(negedge ctl_clk);
      #1;
      if (rb_state != TRACK) begin
        fail($sformatf("left TRACK for state %0d", rb_state));
        break;
      end
      if (lost && lock) fail("lock and lost both set");
      if (lost && !seen_lost) begin
        seen_lost = 1'b1;
        note($sformatf("lost after %0d steps in one direction", run_length));
      end
      if (seen_lost && lock) begin
        relocked = 1'b1;
        break;
      end
    end
    if (!seen_lost) fail("lost never set");
    if (!relocked)  fail("no relock after the walk");
    if (lost)       fail("lost still set after relock");
    note($sformatf("relock at c %0d f %0d, line error %.1f ps", turn_cell(mt), mf, master_error()));
  endtask

  // A long walk down through a carry: the slave keeps the code from before
  // the carry until lost rises, then follows the master.
  task automatic case_lost_hold();
    int          cycles;
    bit          carried;
    bit          seen_lost;
    int          wait_edges;
    logic [15:0] previous;
    logic [15:0] held;

    start(T_533, "tt");
    d0 = T_533 / 4.0 - 2.0 * step - 10.0 * lsb;
    preset_codes(4, 2);
    resume_preset();
    run_check = 1'b1;

    carried   = 1'b0;
    seen_lost = 1'b0;
    previous    = {mt, mf};
    repeat (8 * 40) begin
      @(negedge ctl_clk);
      if (!carried && mt == thermometer(3)) begin
        carried = 1'b1;
        held    = previous;
        note($sformatf("carry from c 4 f %0d to c 3 f %0d", previous[4:0], mf));
        if ({st, sf} != held) fail("slave not at the code before the carry");
      end
      if (carried && !seen_lost) begin
        if (lost) begin
          seen_lost  = 1'b1;
          wait_edges = 0;
          note($sformatf("lost at c %0d f %0d, slave at c %0d f %0d",
                         turn_cell(mt), mf, turn_cell(st), sf));
        end else if ({st, sf} != held) begin
          fail("slave left the held code previous lost");
        end
      end else if (seen_lost && wait_edges < 8) begin
        wait_edges++;
        if ({st, sf} == {mt, mf}) break;
      end
      previous = {mt, mf};
    end
    if (!carried) fail("no carry in the walk");
    if (!seen_lost) fail("lost never set");
    else if ({st, sf} != {mt, mf}) fail("slave did not follow the master after lost");
    else note($sformatf("slave followed after %0d controller cycles", wait_edges));
    check_lock("after the walk", 2048, cycles);
  endtask

  // Carry, then upd_ok falls for a long read. The slave holds the code it
  // had previous the carry until the decision alternates after the walk back.
  task automatic case_carry_upd_ok();
    bit          found;
    bit          released;
    bit          armed;
    bit          last_up;
    logic [15:0] held;
    logic [15:0] overshoot;
    logic [15:0] settled;
    logic [15:0] previous;
    int          steps;
    bit          up;

    // lock two LSB above c 3 f 31
    start(T_533, "tt");
    d0 = T_533 / 4.0 - 3.0 * step - 33.0 * lsb;
    preset_codes(3, 28);
    resume_preset();

    found    = 1'b0;
    previous = {mt, mf};
    repeat (8 * 24) begin
      @(negedge ctl_clk);
      if (rb_state == TRACK && rb_coarse == 4'd4 && previous[15:5] == thermometer(3)) begin
        found = 1'b1;
        break;
      end
      previous = {mt, mf};
    end
    if (!found) begin
      fail("no carry");
      return;
    end
    held      = {st, sf};
    overshoot = {mt, mf};
    note($sformatf("carry from c 3 f %0d to c 4 f %0d, slave at c %0d f %0d",
                   previous[4:0], mf, turn_cell(st), sf));
    if (held != previous) fail("slave not at the code before the carry");

    @(negedge ck) upd_ok = 1'b0;

    released = 1'b0;
    armed    = 1'b0;
    last_up  = 1'b1;
    steps    = 0;
    previous = {mt, mf};
    repeat (8 * 12) begin
      @(negedge ctl_clk);
      if ({mt, mf} != previous) begin
        up = line_delay(turn_cell(mt), mf) > line_delay(turn_cell(previous[15:5]), previous[4:0]);
        steps++;
        if (armed && up != last_up) begin
          released = 1'b1;
          settled  = {mt, mf};
          break;
        end
        armed   = 1'b1;
        last_up = up;
      end
      previous = {mt, mf};
      if ({st, sf} != held) fail("slave moved before the decision alternated");
      if ({strobe_t, strobe_f} != held) fail("strobe code moved during the read");
    end
    if (!released) begin
      fail("decision never alternated after the carry");
      return;
    end
    note($sformatf("alternation after %0d steps, master at c %0d f %0d",
                   steps, turn_cell(mt), mf));

    repeat (3) @(negedge ctl_clk);
    if ({st, sf} != settled) fail("slave did not take the settled master code");
    if ({strobe_t, strobe_f} != held) fail("strobe code loaded while upd_ok was low");
    repeat (8) @(negedge ctl_clk);

    @(negedge ck) upd_ok = 1'b1;
    found = 1'b0;
    repeat (16) begin
      @(negedge ck);
      if ({strobe_t, strobe_f} == {st, sf}) begin
        found = 1'b1;
        break;
      end
    end
    if (!found) fail("strobe code not loaded at the idle time");
    if ({strobe_t, strobe_f} == overshoot) fail("strobe took the carry overshoot");
  endtask

  // upd_ok falls at each ck position from the controller edge that changes
  // the slave code (s_apply closed) to two cycles after the edge that opens
  // s_apply again, with the update pending each time. The strobe code may
  // load on the two ck edges after the fall, and must then hold through the
  // burst. Ten positions cover the eight ctl_clk phases. The last two fall
  // after s_apply has opened again, and at the last one the load is already
  // under way.
  task automatic case_upd_ok_phases();
    bit          found;
    int          fall;
    int          loads;
    logic [15:0] old_code;
    logic [15:0] new_code;
    logic [15:0] landed;
    logic [4:0]  fine_code;

    start(T_533, "tt");
    override_code(3, 10);
    repeat (4) @(negedge ctl_clk);
    if ({strobe_t, strobe_f} != {thermometer(3), 5'd10}) fail("strobe missed the override code");

    loads = 0;
    for (int position = 0; position < 10; position++) begin
      fine_code = 5'(12 + 2 * position);
      old_code  = {strobe_t, strobe_f};
      new_code  = {thermometer(3), fine_code};

      @(negedge ck) reg_fine = fine_code;
      found = 1'b0;
      repeat (8 * 8) begin
        @(posedge ck);
        #1;
        if (sf == fine_code) begin
          found = 1'b1;
          break;
        end
      end
      if (!found) begin
        fail($sformatf("position %0d: slave code never changed", position));
        continue;
      end
      if (s_apply) fail($sformatf("position %0d: s_apply open at the slave change", position));

      repeat (position) @(posedge ck);
      @(negedge ck) upd_ok = 1'b0;
      fall = ck_cycles;

      repeat (2) @(posedge ck);
      @(negedge ck);
      landed = {strobe_t, strobe_f};
      if (landed != old_code && landed != new_code)
        fail($sformatf("position %0d: strobe holds neither code", position));
      if (landed == new_code) loads++;
      repeat (24) begin
        @(negedge ck);
        if ({strobe_t, strobe_f} != landed) begin
          fail($sformatf("position %0d: strobe changed %0d ck edges after upd_ok fell",
                         position, ck_cycles - fall));
          break;
        end
      end

      @(negedge ck) upd_ok = 1'b1;
      found = 1'b0;
      repeat (12) begin
        @(negedge ck);
        if ({strobe_t, strobe_f} == new_code) begin
          found = 1'b1;
          break;
        end
      end
      if (!found) fail($sformatf("position %0d: pending code not loaded after upd_ok rose", position));
      repeat (8) @(negedge ck);
    end
    note($sformatf("%0d of 10 falls came after the load had started", loads));
    if (loads == 0) fail("no fall raced a load");
  endtask

  task automatic case_override_reads();
    int          cycles;
    logic [15:0] strobe_before;

    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    strobe_before = {strobe_t, strobe_f};

    @(negedge ck) upd_ok = 1'b0;
    override_code(3, 10);
    repeat (6) @(negedge ctl_clk);
    if (rb_state != OVERRIDE) fail($sformatf("state %0d under override", rb_state));
    if (rb_coarse != 4'd3 || rb_fine != 5'd10) fail("readback does not show the override code");
    if (mt != thermometer(3) || mf != 5'd10) fail("master code is not the override code");
    if (st != thermometer(3) || sf != 5'd10) fail("slave code is not the override code");
    if (!s_apply) fail("s_apply not open after the slave change");
    if ({strobe_t, strobe_f} != strobe_before) fail("strobe loaded during reads");

    @(negedge ck) upd_ok = 1'b1;
    repeat (3) @(negedge ck);
    if ({strobe_t, strobe_f} != {thermometer(3), 5'd10}) fail("strobe missed the override code at idle");
    if ({line_t, line_f} != {thermometer(3), 5'd10}) fail("line missed the override code");

    reg_ovr = 1'b0;
    check_release_search("release");
    check_lock("after release", 2048, cycles);
  endtask

  task automatic case_override_clamp();
    start(T_533, "tt");
    for (int c = 10; c < 16; c++) begin
      int expected;
      expected = (c > 11) ? 11 : c;
      override_code(c, 3);
      repeat (4) @(negedge ctl_clk);
      if (!legal(mt) || mt != thermometer(expected))
        fail($sformatf("reg_coarse %0d gives master %b", c, mt));
      if (!legal(st) || st != thermometer(expected))
        fail($sformatf("reg_coarse %0d gives slave %b", c, st));
      if (rb_coarse != 4'(expected))
        fail($sformatf("reg_coarse %0d reads back %0d", c, rb_coarse));
      if (line_t != thermometer(expected))
        fail($sformatf("reg_coarse %0d reaches the line as %b", c, line_t));
    end
    note($sformatf("reg_coarse 15 gives %b", mt));
  endtask

  // Override far from lock for six controller cycles, released in or out
  // of standby: a fresh search that locks at T and not at 2T
  task automatic case_override_release(input bit high, input bit in_standby);
    int    cycles;
    string label;
    label = high ? "above lock" : "below lock";
    if (in_standby) label = {label, ", standby"};
    if (high) start(T_533, "tt");
    else      start(T_400, "ff");
    check_lock("cold", 2048, cycles);
    if (high) override_code(15, 0);
    else      override_code(0, 0);
    note($sformatf("%s: override line error %.1f ps", label, master_error()));
    if (in_standby) begin
      standby_cycle(SETTLE, 0.0, 1'b0, 1'b1);
    end else begin
      reg_ovr = 1'b0;
      check_release_search(label);
    end
    check_lock(label, 2048, cycles);
    repeat (512) begin
      @(negedge ck);
      if (!lock) begin
        fail($sformatf("%s: lock fell after release", label));
        break;
      end
    end
  endtask

  // Scripted detector samples from the edge E that enters TRACK. The value
  // set after edge E + m counts in the decision at E + 8 (w + 1), with
  // w = (m + 2) / 8, so the first two values of each pattern predate the
  // code change.
  task automatic case_stale_samples();
    logic [7:0] pattern  [0:6];
    int         expected [0:6];
    bit         found;
    int         w;
    int         p;

    pattern[0] = 8'b00111111;  expected[0] = 17;
    pattern[1] = 8'b11000000;  expected[1] = 16;
    pattern[2] = 8'b00111111;  expected[2] = 17;
    pattern[3] = 8'b11110000;  expected[3] = 17;
    pattern[4] = 8'b00111110;  expected[4] = 18;
    pattern[5] = 8'b11000001;  expected[5] = 17;
    pattern[6] = 8'b00011111;  expected[6] = 18;

    start(T_533, "tt");
    preset_codes(5, 16);
    pd_mode   = PD_SCRIPT;
    script_pd = pattern[0][7];
    resume_preset();
    wait_state(TRACK, 12, found);
    if (!found) begin
      fail("TRACK not entered");
      return;
    end

    for (int m = 0; m <= 8 * 7; m++) begin
      if (m > 0 && m % 8 == 0) begin
        w = m / 8 - 1;
        if (rb_coarse != 4'd5 || rb_fine != 5'(expected[w]))
          fail($sformatf("window %0d: c %0d f %0d, f %0d expected", w, rb_coarse, rb_fine, expected[w]));
        if (w == 1 && lock) fail("lock after one alternation");
        if (w == 2 && !lock) fail("no lock after two alternations");
      end
      w = (m + 2) / 8;
      p = (m + 2) % 8;
      script_pd = (w < 7) ? pattern[w][7 - p] : 1'b0;
      @(negedge ctl_clk);
    end
  endtask

  // A step in the line while locked: lock holds through two updates in one
  // direction, clears on the third, and returns after two alternations.
  task automatic case_lock_walk();
    int  cycles;
    int  longest;
    bit  cleared;
    logic [15:0] previous;

    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    repeat (64) @(negedge ck);
    if (!lock) fail("lock not held before the step");

    @(negedge ctl_clk) d0 = d0 + 6.0 * lsb;
    longest  = 0;
    cleared  = 1'b0;
    previous = {mt, mf};
    repeat (8 * 12) begin
      @(negedge ctl_clk);
      #1;
      if ({mt, mf} != previous) begin
        if (run_length < 3 && !cleared && !lock)
          fail($sformatf("lock cleared after %0d steps in one direction", run_length));
        if (run_length >= 3 && !cleared) begin
          cleared = 1'b1;
          note($sformatf("lock cleared at step %0d in one direction, c %0d f %0d",
                         run_length, turn_cell(mt), mf));
        end
        if (run_length > longest) longest = run_length;
      end
      previous = {mt, mf};
      if (cleared && run_length < 3) break;
    end
    if (!cleared) fail("walk never reached three steps in one direction");
    note($sformatf("walk of %0d steps in one direction", longest));
    check_lock("after the step", 1024, cycles);
  endtask

  // Carry while locked: the loop dithers at c 3 f 30 and 31, and a small
  // drift moves the lock point past fine 31.
  task automatic case_carry_locked();
    int          cycles;
    bit          found;
    bit          lock_before;
    logic [15:0] previous;
    logic [15:0] held;

    start(T_533, "tt");
    d0 = T_533 / 4.0 - 3.0 * step - 30.5 * lsb;
    preset_codes(3, 28);
    resume_preset();
    check_lock("before drift", 1024, cycles);
    repeat (128) @(negedge ck);
    if (!lock) fail("lock not held before the drift");

    @(negedge ctl_clk) drift = -1.5 * lsb;
    found       = 1'b0;
    previous    = {mt, mf};
    lock_before = lock;
    repeat (8 * 16) begin
      @(negedge ctl_clk);
      #1;
      if (mt == thermometer(4) && previous[15:5] == thermometer(3)) begin
        found = 1'b1;
        held  = previous;
        note($sformatf("carry from c 3 f %0d to c 4 f %0d, lock %0d before and %0d after",
                       previous[4:0], mf, lock_before, lock));
        break;
      end
      previous    = {mt, mf};
      lock_before = lock;
    end
    if (!found) begin
      fail("no carry after the drift");
      return;
    end
    if (!lock_before || !lock) fail("lock not high through the carry");
    if ({st, sf} != held) fail("slave not at the code before the carry");

    // the slave moves once the decision alternates after the walk back
    found = 1'b0;
    repeat (8 * 16) begin
      @(negedge ctl_clk);
      if ({st, sf} != held) begin
        found = 1'b1;
        break;
      end
    end
    if (!found) fail("slave never left the code from before the carry");
    else note($sformatf("slave to c %0d f %0d", turn_cell(st), sf));
    if (turn_cell(st) != 4) fail($sformatf("slave at c %0d after the carry", turn_cell(st)));
    check_lock("after the carry", 1024, cycles);
  endtask

  // reg_k at both ends of its field: every carry lands where the rule puts
  // it, every code stays legal, and the loop locks again once the slave
  // leaves the code from before the carry.
  task automatic case_carry_k_limits();
    int          cycles;
    bit          found;
    logic [15:0] held;
    for (int i = 0; i < 2; i++) begin
      start(T_533, "tt");
      reg_k = (i == 0) ? 5'd0 : 5'd31;
      d0    = T_533 / 4.0 - 3.0 * step - 30.5 * lsb;
      preset_codes(3, 28);
      resume_preset();
      check_lock($sformatf("K %0d before drift", reg_k), 1024, cycles);

      @(negedge ctl_clk) drift = -1.5 * lsb;
      found = 1'b0;
      repeat (8 * 16) begin
        @(negedge ctl_clk);
        if (turn_cell(mt) == 4) begin
          found = 1'b1;
          break;
        end
      end
      if (!found) begin
        fail($sformatf("K %0d: no carry after the drift", reg_k));
        continue;
      end
      held = {st, sf};
      note($sformatf("K %0d: carry to c 4 f %0d, line error %.1f ps, lock %0d",
                     reg_k, mf, master_error(), lock));
      found = 1'b0;
      repeat (8 * 40) begin
        @(negedge ctl_clk);
        if ({st, sf} != held) begin
          found = 1'b1;
          break;
        end
      end
      if (!found) fail($sformatf("K %0d: slave held after the carry", reg_k));
      check_lock($sformatf("K %0d after the carry", reg_k), 4096, cycles);
    end
  endtask

  task automatic case_restart_search();
    int cycles;
    bit found;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    @(negedge ck) reg_restart = 1'b1;
    wait_state(SETTLE, 4, found);
    if (!found) fail("reg_restart did not reach SETTLE");
    if (mt != 11'd0 || mf != 5'd0 || lock) fail("codes or lock not cleared on restart");
    repeat (16) @(negedge ctl_clk);
    reg_restart = 1'b0;
    check_lock("after restart", 2048, cycles);
  endtask

  // Preset through the cosimulation top, then a resume from those codes
  task automatic case_preset_resume();
    int cycles;
    start(T_533, "tt");
    d0 = T_533 / 4.0 - 5.0 * step - 20.0 * lsb;
    preset_codes(5, 14);
    repeat (64) @(negedge ck);
    if (rb_state != STANDBY) fail("preset codes left STANDBY with standby high");
    resume_preset();
    check_relock("after preset", cycles);
  endtask

  // Every output known from the reset edge on, checked at every input edge
  task automatic case_reset_known();
    int cycles;
    int first_edge;
    int settle_edges;
    set_corner("tt");
    period = T_533;
    idle_inputs();
    rst_n  = 1'b1;
    repeat (40) @(posedge ck);
    @(negedge ck) rst_n = 1'b0;
    #1;
    if ($isunknown(outputs))
      fail($sformatf("unknown output %b in reset", outputs));
    else if (outputs != 49'd0)
      fail($sformatf("output %b not at its reset value", outputs));
    x_check = 1'b1;
    repeat (4) @(posedge ck);
    @(negedge ck) rst_n = 1'b1;
    first_edge = ctl_edges;

    cycles       = -1;
    settle_edges = -1;
    for (int i = 0; i < 3072; i++) begin
      @(negedge ck);
      if ($isunknown(outputs)) begin
        fail($sformatf("unknown output %b %0d input cycles after reset", outputs, i));
        break;
      end
      if (rb_state != SETTLE && settle_edges < 0) settle_edges = ctl_edges - first_edge;
      if (lock && cycles < 0) cycles = i;
    end
    if (settle_edges != 8) fail($sformatf("SETTLE lasted %0d controller edges", settle_edges));
    if (cycles < 0) fail("no lock after reset");
    else note($sformatf("lock after %0d input cycles", cycles));
  endtask

  // Reset from each state with every input unknown, mid controller cycle
  task automatic case_reset_states();
    int   cycles;
    bit   found;
    logic [2:0] state;

    for (int i = 0; i < 8; i++) begin
      state = 3'(i);
      start(T_533, "tt");
      found = 1'b0;
      case (state)
        SETTLE: begin
          repeat (3) @(negedge ctl_clk);
          found = (rb_state == SETTLE);
        end
        COARSE: wait_state(COARSE, 16, found);
        FINE: wait_state(FINE, 160, found);
        TRACK: begin
          check_lock("cold", 2048, cycles);
          found = (rb_state == TRACK);
        end
        STANDBY: begin
          check_lock("cold", 2048, cycles);
          standby = 1'b1;
          wait_state(STANDBY, 4, found);
        end
        RESUME: begin
          preset_codes(4, 9);
          resume_preset();
          found = (rb_state == RESUME);
        end
        OVERRIDE: begin
          override_code(7, 21);
          found = (rb_state == OVERRIDE);
        end
        default: begin
          pd_mode   = PD_SCRIPT;
          script_pd = 1'b1;
          wait_failed("stuck at 1", cycles);
          repeat (2) @(negedge ctl_clk);
          found = (rb_state == FAILED);
        end
      endcase
      if (!found) begin
        fail($sformatf("state %0d not reached", state));
        continue;
      end

      repeat (3) @(negedge ck);
      pd_mode     = PD_SCRIPT;
      script_pd   = 1'bx;
      standby     = 1'bx;
      reg_ovr     = 1'bx;
      reg_restart = 1'bx;
      reg_coarse  = 4'bx;
      reg_fine    = 5'bx;
      reg_k       = 5'bx;
      upd_ok      = 1'bx;
      @(posedge ck);
      #1 rst_n = 1'b0;
      #1;
      if ($isunknown(outputs))
        fail($sformatf("state %0d: unknown output %b in reset", state, outputs));
      else if (outputs != 49'd0)
        fail($sformatf("state %0d: output %b not at its reset value", state, outputs));
      repeat (4) begin
        @(negedge ck);
        if ($isunknown(outputs) || outputs != 49'd0) begin
          fail($sformatf("state %0d: output %b during reset", state, outputs));
          break;
        end
      end

      idle_inputs();
      @(negedge ck) rst_n = 1'b1;
      for (int j = 0; j < 3072; j++) begin
        @(negedge ck);
        if ($isunknown(outputs)) begin
          fail($sformatf("state %0d: unknown output %b after reset", state, outputs));
          break;
        end
        if (lock) break;
      end
      if (!lock) fail($sformatf("state %0d: no lock after reset", state));
      else note($sformatf("state %0d: reset, then lock at c %0d f %0d", state, turn_cell(mt), mf));
    end
  endtask

  // ==========================================================================
  // Case selection
  // ==========================================================================

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) begin
      $display("error: no +case given");
      $finish;
    end

    if      (name == "cold_lock_533")          case_cold_lock(T_533);
    else if (name == "cold_lock_400")          case_cold_lock(T_400);
    else if (name == "stuck_low")              case_stuck(1'b0);
    else if (name == "stuck_high")             case_stuck(1'b1);
    else if (name == "short_line")             case_short_line();
    else if (name == "standby_settle")         case_standby_during(SETTLE);
    else if (name == "standby_coarse")         case_standby_during(COARSE);
    else if (name == "standby_fine")           case_standby_during(FINE);
    else if (name == "standby_locked")         case_standby_locked();
    else if (name == "standby_resume")         case_standby_resume();
    else if (name == "standby_override")       case_standby_override();
    else if (name == "standby_failed")         case_standby_failed();
    else if (name == "standby_restart")        case_standby_restart();
    else if (name == "carry_upd_ok")           case_carry_upd_ok();
    else if (name == "upd_ok_phases")          case_upd_ok_phases();
    else if (name == "override_reads")         case_override_reads();
    else if (name == "override_clamp")         case_override_clamp();
    else if (name == "release_above")          case_override_release(1'b1, 1'b0);
    else if (name == "release_below")          case_override_release(1'b0, 1'b0);
    else if (name == "release_above_standby")  case_override_release(1'b1, 1'b1);
    else if (name == "release_below_standby")  case_override_release(1'b0, 1'b1);
    else if (name == "stale_samples")          case_stale_samples();
    else if (name == "lock_walk")              case_lock_walk();
    else if (name == "carry_locked")           case_carry_locked();
    else if (name == "carry_k_limits")         case_carry_k_limits();
    else if (name == "resume_drift_up")        case_resume_drift(12.0, 1'b0);
    else if (name == "resume_drift_down")      case_resume_drift(-12.0, 1'b0);
    else if (name == "resume_drift_carry")     case_resume_drift(-12.0, 1'b1);
    else if (name == "lost_walk")              case_lost_walk();
    else if (name == "lost_hold")              case_lost_hold();
    else if (name == "restart_search")         case_restart_search();
    else if (name == "preset_resume")          case_preset_resume();
    else if (name == "reset_known")            case_reset_known();
    else if (name == "reset_states")           case_reset_states();
    else begin
      $display("error: unknown case %s", name);
      $finish;
    end

    if (failures == 0) $display("case %s: pass", name);
    else               $display("case %s: FAIL %s", name, first_failure);
    $display("failed checks: %0d", failures);
    $finish;
  end

endmodule
