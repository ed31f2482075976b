* ============================================================================
* div8.sp   Behavioural divide-by-eight with asynchronous reset
* ============================================================================

* Thresholds and levels follow the global parameter vdd, which the deck
* must define. A flop's clock to q is its clk_delay plus its rise or fall
* delay.

.subckt div8 clk rst_n ctl_clk VDD VSS

* Inputs
Ainput   [clk rst_n]  [clk_digital rst_n_digital]  div8_input
Areset   rst_n_digital  reset  div8_inverter

* Ripple of three toggles
Astage1  half_b     clk_digital  NULL  reset  half     half_b     div8_flop
Astage2  quarter_b  half_b       NULL  reset  quarter  quarter_b  div8_flop
Astage3  eighth_b   quarter_b    NULL  reset  eighth   eighth_b   div8_flop

* Output
Aoutput  [eighth]  [ctl_clk]  div8_output

.model div8_input     adc_bridge  (in_low={vdd/2}  in_high={vdd/2}  rise_delay=20p  fall_delay=20p)
.model div8_inverter  d_inverter  (rise_delay=10p  fall_delay=10p)
.model div8_flop      d_dff       (clk_delay=40p   set_delay=40p    reset_delay=40p
+                                  rise_delay=10p  fall_delay=10p   ic=0)
.model div8_output    dac_bridge  (out_low=0  out_high={vdd}  out_undef={vdd/2}  t_rise=20p  t_fall=20p)

.ends
