* ============================================================================
* pd.sp   Behavioural phase detector, one sampling flop
* ============================================================================

* Thresholds and levels follow the global parameter vdd, which the deck
* must define. The flop's clock to q is its clk_delay plus its rise or fall
* delay.

* offset is the decision midpoint: q samples 1 while the d edge leads the
* clk edge by more than -offset, so a positive offset favours 1. It comes
* from the transistor detector's midpoint, through matched obufs.

.subckt pd clk d db q VDD VSS offset=0

* The bridges see their inputs only at time points, so an edge is timed up
* to one time step late; at the loop's 10 ps step the model read a line
* 10 ps short of T as long in some of its samples. Each input therefore
* passes a steep slicer into a 1 ps RC of 1 pF, whose charge is large enough
* for the step control to place time points at every crossing: the
* decision is right for an edge 2 ps either side of the clock at a 10 ps
* step (tests/cases/pd_resolution.sp). db is not used because d alone is
* sampled.
Bclock_s  clock_s  VSS  V = {vdd} * 0.5 * (1 + tanh(100 * (v(clk, VSS) / {vdd} - 0.5)))
Rclock_s  clock_s  clock_f  1
Cclock_s  clock_f  VSS  1p
Bdata_s   data_s   VSS  V = {vdd} * 0.5 * (1 + tanh(100 * (v(d, VSS) / {vdd} - 0.5)))
Rdata_s   data_s   data_f  1
Cdata_s   data_f   VSS  1p
Aclock   [clock_f]  [clk_digital]  pd_clock
Adata    [data_f]   [d_digital]    pd_data
Aflop    d_digital  clk_digital  NULL  NULL  q_digital  NULL  pd_flop
Aoutput  [q_digital]  [q]  pd_output

.model pd_clock   adc_bridge  (in_low={vdd/2}  in_high={vdd/2}
+                              rise_delay={20e-12 + max(offset, 0)}  fall_delay={20e-12 + max(offset, 0)})
.model pd_data    adc_bridge  (in_low={vdd/2}  in_high={vdd/2}
+                              rise_delay={20e-12 + max(-offset, 0)}  fall_delay={20e-12 + max(-offset, 0)})
.model pd_flop    d_dff       (clk_delay=40p   set_delay=40p    reset_delay=40p
+                              rise_delay=10p  fall_delay=10p   ic=0)
.model pd_output  dac_bridge  (out_low=0  out_high={vdd}  out_undef={vdd/2}  t_rise=20p  t_fall=20p)

.ends
