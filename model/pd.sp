* ============================================================================
* pd.sp   Behavioural phase detector, one sampling flop
* ============================================================================

* Thresholds and levels follow the global parameter vdd, which the deck
* must define. The flop's clock to q is its clk_delay plus its rise or fall
* delay.

.subckt pd clk d db q VDD VSS

* The bridge sees clk and d only at time points, so an edge is timed up to
* one time step late. Bound the step in a deck that resolves the phase.
* db is not used because d alone is sampled.
Ainput   [clk d]  [clk_digital d_digital]  pd_input
Aflop    d_digital  clk_digital  NULL  NULL  q_digital  NULL  pd_flop
Aoutput  [q_digital]  [q]  pd_output

.model pd_input   adc_bridge  (in_low={vdd/2}  in_high={vdd/2}  rise_delay=20p  fall_delay=20p)
.model pd_flop    d_dff       (clk_delay=40p   set_delay=40p    reset_delay=40p
+                              rise_delay=10p  fall_delay=10p   ic=0)
.model pd_output  dac_bridge  (out_low=0  out_high={vdd}  out_undef={vdd/2}  t_rise=20p  t_fall=20p)

.ends
