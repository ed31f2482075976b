// ============================================================================
// dll_cosim.sv   Controller top for ngspice d_cosim
// ============================================================================
//
// d_cosim takes the most significant bit of each vector first, so every
// signal is given by its position in the instance's node lists.
//
//   Inputs, d_in[19:0]          Outputs, d_master[19:0] then d_slave[28:0]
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
//                               37-40     rb_coarse0-3
//                               41-45     rb_fine0-4
//                               46-48     rb_state0-2
//
// Input position p is d_in[19 - p]. Output positions 0 to 19 are
// d_master[19 - p] and 20 to 48 are d_slave[48 - p].
//
// The outputs take two vectors because the d_cosim shim shifts an int by
// the bit index, which aliases every bit above 31. Both vectors have 17 to
// 32 bits, so Verilator keeps them in declaration order, and rtl/Makefile
// checks that order in the generated port list.

module dll_cosim (
  input  logic [19:0] d_in,
  output logic [19:0] d_master,
  output logic [28:0] d_slave
);

  localparam int IN_TOP     = 19;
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

  assign d_master[MASTER_TOP - 16] = m_apply;
  assign d_master[MASTER_TOP - 17] = lock;
  assign d_master[MASTER_TOP - 18] = lost;
  assign d_master[MASTER_TOP - 19] = oor;
  assign d_slave[SLAVE_TOP - 16]   = s_apply;

  // ==========================================================================
  // Progress log
  // ==========================================================================

  // One line per decision in COARSE, FINE and TRACK, showing the state and
  // code it leads to. pd is the majority: 1 more delay, 0 less, - a tie.
  int unsigned update_count;

  always_ff @(posedge ctl_clk) begin
    if (u_ctrl.window_end && rb_state inside {3'd1, 3'd2, 3'd3}) begin
      update_count <= update_count + 1;
      $display("update %0d state %0d coarse %0d fine %0d pd %s lock %0d",
               update_count + 1, u_ctrl.state_next, u_ctrl.coarse_next, u_ctrl.fine_next,
               u_ctrl.tie ? "-" : (u_ctrl.up ? "1" : "0"), u_ctrl.lock_next);
    end
  end

endmodule
