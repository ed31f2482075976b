// ============================================================================
// dll_cosim.sv   Controller top for ngspice d_cosim
// ============================================================================
//
// d_cosim takes the most significant bit of each vector first, so every
// signal is given by its position in the instance's node lists.
//
//   Inputs, d_in[29:0]          Outputs, d_master[19:0] then d_slave[28:0]
//   position  signal            position  signal
//   0         ctl_clk           0-10      mt0-mt10
//   1         rst_n             11-15     mf0-mf4
//   2         pd_q              16        m_apply
//   3         standby           17        lock
//   4         reg_ovr           18        lost
//   5         reg_restart       19        oor
//   6-9       reg_coarse0-3     20-30     st0-st10
//   10-14     reg_fine0-4       31-35     sf0-sf4
//   15-19     reg_k0-4          36        s_apply
//   20        preset            37-40     rb_coarse0-3
//   21-24     preset_coarse0-3  41-45     rb_fine0-4
//   25-29     preset_fine0-4    46-48     rb_state0-2
//
// Input position p is d_in[29 - p]. Output positions 0 to 19 are
// d_master[19 - p] and 20 to 48 are d_slave[48 - p]. The preset inputs are
// bench controls and no port of dll_ctrl. Tie them low where unused.
//
// The outputs take two vectors because the d_cosim shim shifts an int by
// the bit index, which aliases every bit above 31. Both vectors have 17 to
// 32 bits, so Verilator keeps them in declaration order, and rtl/Makefile
// checks that order in the generated port list.

module dll_cosim (
  input  logic [29:0] d_in,
  output logic [19:0] d_master,
  output logic [28:0] d_slave
);

  localparam int IN_TOP     = 29;
  localparam int MASTER_TOP = 19;
  localparam int SLAVE_TOP  = 28;

  logic        ctl_clk;
  logic        rst_n;
  logic        pd_q;
  logic        standby;
  logic        reg_ovr;
  logic        reg_restart;
  logic [3:0]  reg_coarse;
  logic [4:0]  reg_fine;
  logic [4:0]  reg_k;
  logic        preset;
  logic [3:0]  preset_coarse;
  logic [4:0]  preset_fine;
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

  // ==========================================================================
  // Input vector
  // ==========================================================================

  assign ctl_clk     = d_in[IN_TOP - 0];
  assign rst_n       = d_in[IN_TOP - 1];
  assign pd_q        = d_in[IN_TOP - 2];
  assign standby     = d_in[IN_TOP - 3];
  assign reg_ovr     = d_in[IN_TOP - 4];
  assign reg_restart = d_in[IN_TOP - 5];

  for (genvar k = 0; k < 4; k++) begin : g_in_coarse
    assign reg_coarse[k] = d_in[IN_TOP - 6 - k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_in_fine
    assign reg_fine[k] = d_in[IN_TOP - 10 - k];
    assign reg_k[k]    = d_in[IN_TOP - 15 - k];
  end

  assign preset = d_in[IN_TOP - 20];

  for (genvar k = 0; k < 4; k++) begin : g_in_preset_coarse
    assign preset_coarse[k] = d_in[IN_TOP - 21 - k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_in_preset_fine
    assign preset_fine[k] = d_in[IN_TOP - 25 - k];
  end

  // ==========================================================================
  // Controller
  // ==========================================================================

  dll_ctrl u_ctrl (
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
  // Bench preset
  // ==========================================================================

  // While preset is high the controller's registers read as a finished
  // search followed by standby would leave them, and both apply outputs are
  // asserted so that the retimes load the codes. Verilator returns a
  // released variable to the value last written by its own process, and
  // Icarus keeps the forced value until that process writes again, so the
  // slave load is forced open as well, and every forced register is written
  // with its preset value on each controller edge. preset must therefore
  // stay high for two ctl_clk edges after rst_n rises.
  logic [3:0] preset_coarse_held;

  assign preset_coarse_held = (preset_coarse > 4'd11) ? 4'd11 : preset_coarse;

  always @(preset) begin
    if (preset) begin
      force u_ctrl.standby_s    = 1'b1;
      force u_ctrl.state        = u_ctrl.STANDBY;
      force u_ctrl.phase        = 3'd0;
      force u_ctrl.ones         = 3'd0;
      force u_ctrl.coarse       = preset_coarse_held;
      force u_ctrl.fine         = preset_fine;
      force u_ctrl.probe        = 3'd0;
      force u_ctrl.seen         = 1'b0;
      force u_ctrl.done         = 1'b1;
      force u_ctrl.lock         = 1'b0;
      force u_ctrl.lost         = 1'b0;
      force u_ctrl.oor          = 1'b0;
      force u_ctrl.failed       = 1'b0;
      force u_ctrl.hold         = 1'b0;
      force u_ctrl.hold_armed   = 1'b0;
      force u_ctrl.freeze       = 1'b0;
      force u_ctrl.slave_stale  = 1'b1;
      force u_ctrl.slave_coarse = preset_coarse_held;
      force u_ctrl.slave_fine   = preset_fine;
    end else begin
      release u_ctrl.standby_s;
      release u_ctrl.state;
      release u_ctrl.phase;
      release u_ctrl.ones;
      release u_ctrl.coarse;
      release u_ctrl.fine;
      release u_ctrl.probe;
      release u_ctrl.seen;
      release u_ctrl.done;
      release u_ctrl.lock;
      release u_ctrl.lost;
      release u_ctrl.oor;
      release u_ctrl.failed;
      release u_ctrl.hold;
      release u_ctrl.hold_armed;
      release u_ctrl.freeze;
      release u_ctrl.slave_stale;
      release u_ctrl.slave_coarse;
      release u_ctrl.slave_fine;
    end
  end

  // ==========================================================================
  // Output vectors
  // ==========================================================================

  for (genvar k = 0; k < 11; k++) begin : g_out_thermometer
    assign d_master[MASTER_TOP - k] = mt[k];
    assign d_slave[SLAVE_TOP - k]   = st[k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_out_fine
    assign d_master[MASTER_TOP - 11 - k] = mf[k];
    assign d_slave[SLAVE_TOP - 11 - k]   = sf[k];
    assign d_slave[SLAVE_TOP - 21 - k]   = rb_fine[k];
  end
  for (genvar k = 0; k < 4; k++) begin : g_out_rb_coarse
    assign d_slave[SLAVE_TOP - 17 - k] = rb_coarse[k];
  end
  for (genvar k = 0; k < 3; k++) begin : g_out_rb_state
    assign d_slave[SLAVE_TOP - 26 - k] = rb_state[k];
  end

  assign d_master[MASTER_TOP - 16] = m_apply || preset;
  assign d_master[MASTER_TOP - 17] = lock;
  assign d_master[MASTER_TOP - 18] = lost;
  assign d_master[MASTER_TOP - 19] = oor;
  assign d_slave[SLAVE_TOP - 16]   = s_apply || preset;

  // ==========================================================================
  // Progress log
  // ==========================================================================

  // One line per decision in COARSE, FINE and TRACK, showing the state and
  // code it leads to. pd is the majority: 1 more delay, 0 less, - a tie.
  int unsigned update_count;

  always @(posedge ctl_clk) begin
    if (u_ctrl.window_end && (rb_state == 3'd1 || rb_state == 3'd2 || rb_state == 3'd3)) begin
      update_count <= update_count + 1;
      $display("update %0d state %0d coarse %0d fine %0d pd %s lock %0d",
               update_count + 1, u_ctrl.state_next, u_ctrl.coarse_next, u_ctrl.fine_next,
               u_ctrl.tie ? "-" : (u_ctrl.up ? "1" : "0"), u_ctrl.lock_next);
    end
  end

endmodule
