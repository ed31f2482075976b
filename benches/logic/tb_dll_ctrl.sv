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

  localparam int  PD_MODEL  = 0;
  localparam int  PD_SCRIPT = 1;
  localparam real T_533     = 1876.0;
  localparam real T_400     = 2500.0;

  // ==========================================================================
  // Loop model settings
  // ==========================================================================

  real period   = T_533;   // input clock period (ps)
  real d0       = 180.0;   // unit delay at c = 0, f = 0 (ps)
  real step     = 75.0;    // coarse step s (ps)
  real lsb      = 3.9;     // fine step L (ps)
  real drift    = 0.0;     // added to every unit (ps)
  real dither   = 0.0;     // peak noise on the line (ps)
  int  pd_delay = 1;       // detector output pipeline (input cycles)
  int  pd_mode  = PD_MODEL;
  int  seed     = 11;

  // ==========================================================================
  // Device under test
  // ==========================================================================

  logic        rst_n;
  logic        pd_q;
  logic        standby     = 1'b0;
  logic        reg_ovr     = 1'b0;
  logic [3:0]  reg_coarse  = 4'd0;
  logic [4:0]  reg_fine    = 5'd0;
  logic [4:0]  reg_k       = 5'd16;
  logic        reg_restart = 1'b0;
  logic        upd_ok      = 1'b1;
  logic        ctl_clk;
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

  dll_ctrl dut (
    .ctl_clk     (ctl_clk),
    .rst_n       (rst_n),
    .pd_q        (pd_q),
    .standby     (standby),
    .reg_ovr     (reg_ovr),
    .reg_coarse  (reg_coarse),
    .reg_fine    (reg_fine),
    .reg_k       (reg_k),
    .reg_restart (reg_restart),
    .mt          (mt),
    .mf          (mf),
    .m_apply     (m_apply),
    .st          (st),
    .sf          (sf),
    .s_apply     (s_apply),
    .lock        (lock),
    .lost        (lost),
    .oor         (oor),
    .rb_coarse   (rb_coarse),
    .rb_fine     (rb_fine),
    .rb_state    (rb_state)
  );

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

  always @(posedge ck or negedge rst_n) begin
    if (!rst_n) begin
      slave_sync <= 1'b0;
      strobe_t   <= 11'd0;
      strobe_f   <= 5'd0;
    end else begin
      slave_sync <= s_apply && upd_ok;
      if (slave_sync) begin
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

  // Icarus reports a concatenation as unknown even when every bit is known,
  // so the outputs are gathered in one vector first.
  logic [48:0] outputs;
  assign outputs = {mt, mf, m_apply, st, sf, s_apply, lock, lost, oor, rb_coarse, rb_fine, rb_state};

  // apply protocol, thermometers and unknown outputs, every controller cycle
  logic [10:0] last_mt;
  logic [4:0]  last_mf;
  logic [10:0] last_st;
  logic [4:0]  last_sf;
  logic        last_s_apply;
  logic [2:0]  last_state;
  bit          have_last = 1'b0;

  // consecutive TRACK steps in one direction, for the lost flag
  int          run_length  = 0;
  bit          run_up      = 1'b0;
  bit          step_up;
  real         entry_error = 0.0;

  always @(negedge ctl_clk) begin
    if (x_check && rst_n === 1'b1) begin
      if ($isunknown(outputs)) begin
        fail($sformatf("unknown output %b", outputs));
      end else begin
        if (!legal(mt)) fail($sformatf("master thermometer %b", mt));
        if (!legal(st)) fail($sformatf("slave thermometer %b", st));
        if (lock_forbidden && lock) fail("lock asserted");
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

  // ==========================================================================
  // Common steps
  // ==========================================================================

  task automatic set_corner(input string corner);
    if (corner == "tt") begin
      d0 = 180.0; step = 75.0;  lsb = 3.9;
    end else if (corner == "ss") begin
      d0 = 288.0; step = 120.0; lsb = 6.2;
    end else if (corner == "ff") begin
      d0 = 126.0; step = 52.5;  lsb = 2.7;
    end else begin
      $display("error: unknown corner %s", corner);
      $finish;
    end
  endtask

  task automatic start(input real t_ps, input string corner);
    set_corner(corner);
    period      = t_ps;
    drift       = 0.0;
    dither      = 0.0;
    pd_mode     = PD_MODEL;
    standby     = 1'b0;
    reg_ovr     = 1'b0;
    reg_restart = 1'b0;
    reg_coarse  = 4'd0;
    reg_fine    = 5'd0;
    reg_k       = 5'd16;
    upd_ok      = 1'b1;
    ck_run      = 1'b1;
    rst_n       = 1'b1;
    #1 rst_n    = 1'b0;
    x_check     = 1'b1;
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

  // Standby at an input edge, ck stopped 32 input cycles later. On exit the
  // first state after STANDBY must be RESUME or SETTLE as expected.
  task automatic standby_cycle(input bit expect_resume, input real drift_step,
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
    else if (expect_resume && rb_state != RESUME)
      fail($sformatf("state %0d after standby, RESUME expected", rb_state));
    else if (!expect_resume && rb_state != SETTLE)
      fail($sformatf("state %0d after standby, SETTLE expected", rb_state));
    if (expect_resume && {mt, mf} != frozen[31:16]) fail("held master code lost on exit");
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

  // Line shorter than T at every code
  task automatic case_oor_short_line();
    start(T_533, "tt");
    d0             = 100.0;
    step           = 20.0;
    lsb            = 1.0;
    lock_forbidden = 1'b1;
    repeat (3072) @(negedge ck);
    note($sformatf("end at c %0d f %0d, oor %0d, lost %0d, state %0d",
                   turn_cell(mt), mf, oor, lost, rb_state));
    if (oor !== 1'b1) fail("oor not set");
    if (mt != 11'h7ff || mf != 5'd31) fail("code not at the top end");
    if (rb_state != TRACK) fail("not tracking at the end");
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
      standby_cycle(1'b0, 0.0, 1'b0, 1'b0);
      check_lock("after exit", 2048, cycles);
    end
  endtask

  task automatic case_standby_locked();
    int cycles;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    standby_cycle(1'b1, 0.0, 1'b0, 1'b0);
    check_relock("after exit", cycles);
  endtask

  // An override released in standby counts as a finished search
  task automatic case_override_standby();
    int cycles;
    start(T_533, "tt");
    override_code(3, 10);
    standby_cycle(1'b1, 0.0, 1'b0, 1'b1);
    check_relock("after exit", cycles);
  endtask

  // reg_restart rising in standby leaves the codes frozen until the exit
  task automatic case_standby_restart();
    int cycles;
    start(T_533, "tt");
    check_lock("cold", 2048, cycles);
    standby_cycle(1'b0, 0.0, 1'b1, 1'b0);
    check_lock("after exit", 2048, cycles);
  endtask

  task automatic case_resume_drift(input real drift_step, input bit near_carry);
    int          cycles;
    logic [3:0]  coarse_held;
    start(T_400, "ff");
    if (near_carry) begin
      d0 = 77.0;
      override_code(9, 28);
      reg_ovr = 1'b0;
    end
    check_lock("before standby", 2048, cycles);
    coarse_held = rb_coarse;
    standby_cycle(1'b1, drift_step, 1'b0, 1'b0);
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

  // Carry, then upd_ok falls for a long read. The slave holds the code it
  // had before the carry until the decision alternates after the walk back.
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

    start(T_533, "tt");
    d0    = 117.25;
    reg_k = 5'd14;
    override_code(3, 28);
    reg_ovr = 1'b0;

    found    = 1'b0;
    previous = {mt, mf};
    repeat (8 * 16) begin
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

  task automatic case_override_reads();
    int          cycles;
    bit          found;
    logic [15:0] strobe_before;
    logic [15:0] code;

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
    code    = {mt, mf};
    found   = 1'b0;
    repeat (8 * 3) begin
      @(negedge ctl_clk);
      if ({mt, mf} != code) begin
        found = 1'b1;
        break;
      end
    end
    if (!found) begin
      fail("no tracking step after release");
    end else begin
      note($sformatf("first step after release to c %0d f %0d in state %0d",
                     turn_cell(mt), mf, rb_state));
      if (rb_state != TRACK) fail("release did not go to TRACK");
      if (mt != thermometer(3) || mf != 5'd11) fail("first step after release is not c 3 f 11");
    end
  endtask

  task automatic case_override_clamp();
    start(T_533, "tt");
    for (int c = 10; c < 16; c++) begin
      int expected;
      expected = (c > 11) ? 11 : c;
      override_code(c, 3);
      repeat (4) @(negedge ctl_clk);
      if (mt != thermometer(expected))
        fail($sformatf("reg_coarse %0d gives master %b", c, mt));
      if (st != thermometer(expected))
        fail($sformatf("reg_coarse %0d gives slave %b", c, st));
      if (rb_coarse != 4'(expected))
        fail($sformatf("reg_coarse %0d reads back %0d", c, rb_coarse));
      if (line_t != thermometer(expected))
        fail($sformatf("reg_coarse %0d reaches the line as %b", c, line_t));
    end
    note($sformatf("reg_coarse 15 gives %b", mt));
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
    override_code(5, 16);
    pd_mode   = PD_SCRIPT;
    script_pd = pattern[0][7];
    reg_ovr   = 1'b0;
    wait_state(TRACK, 8, found);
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

  // Every output known from the reset edge on, checked at every input edge
  task automatic case_reset_known();
    int cycles;
    int first_edge;
    int settle_edges;
    set_corner("tt");
    period = T_533;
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

  // ==========================================================================
  // Case selection
  // ==========================================================================

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) begin
      $display("error: no +case given");
      $finish;
    end

    if      (name == "cold_lock_533")      case_cold_lock(T_533);
    else if (name == "cold_lock_400")      case_cold_lock(T_400);
    else if (name == "oor_short_line")     case_oor_short_line();
    else if (name == "standby_settle")     case_standby_during(SETTLE);
    else if (name == "standby_coarse")     case_standby_during(COARSE);
    else if (name == "standby_fine")       case_standby_during(FINE);
    else if (name == "standby_locked")     case_standby_locked();
    else if (name == "standby_restart")    case_standby_restart();
    else if (name == "carry_upd_ok")       case_carry_upd_ok();
    else if (name == "override_reads")     case_override_reads();
    else if (name == "override_clamp")     case_override_clamp();
    else if (name == "override_standby")   case_override_standby();
    else if (name == "stale_samples")      case_stale_samples();
    else if (name == "resume_drift_up")    case_resume_drift(12.0, 1'b0);
    else if (name == "resume_drift_down")  case_resume_drift(-12.0, 1'b0);
    else if (name == "resume_drift_carry") case_resume_drift(-12.0, 1'b1);
    else if (name == "lost_walk")          case_lost_walk();
    else if (name == "restart_search")     case_restart_search();
    else if (name == "reset_known")        case_reset_known();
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
