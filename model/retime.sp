* ============================================================================
* retime.sp   Behavioural code retiming with apply window
* ============================================================================

* Thresholds and levels follow the global parameter vdd, which the deck
* must define. retime_register is clocked by the block's local clock, after
* its two clock stages. rise and fall are the flop's clock to the code's
* mid-level: input bridge 10 ps, clk_delay 1 ps, the rest in the flop's
* rise or fall delay, and half of the output ramp.

.subckt retime d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ apply upd_ok clk rst_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ clk_local enable VDD VSS
Xregister d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ apply upd_ok clk rst_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ VDD VSS retime_register
* The clock passes through; enable carries no level, so a bench that runs
* this stand-in leaves the receivers' code flops out.
Rclock  clk    clk_local 1
Renable enable VSS       1meg
.ends

.subckt retime_register d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ apply upd_ok clk rst_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ VDD VSS rise=80p fall=80p

* Inputs
Acode     [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15]
+         [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15]
+         retime_input
Acontrol  [apply upd_ok clk rst_n]
+         [apply_digital upd_ok_digital clk_digital rst_n_digital]
+         retime_input
Areset    rst_n_digital  reset  retime_inverter

* upd_ok flop
* Only the registered level reaches the window and the enables. It resets
* low, so no load starts before upd_ok has been sampled high after rst_n.
Aupdate   upd_ok_digital  clk_digital  NULL  reset  upd_held  NULL  retime_flop

* Synchronising flop and enable
Awindow   [apply_digital upd_held]  window  retime_and
Async     window  clk_digital  NULL  reset  load  NULL  retime_flop
Aenable   [load upd_held]  enable  retime_and

* Code flops
* J sets and K clears a flop only while enable is high, so every other
* clock leaves the code as it is.
Aset0     [code0 enable]      set0     retime_and
Aclear0   [~code0 enable]     clear0   retime_and
Ahold0    set0     clear0   clk_digital  NULL  reset  held0   NULL  retime_code_flop
Aset1     [code1 enable]      set1     retime_and
Aclear1   [~code1 enable]     clear1   retime_and
Ahold1    set1     clear1   clk_digital  NULL  reset  held1   NULL  retime_code_flop
Aset2     [code2 enable]      set2     retime_and
Aclear2   [~code2 enable]     clear2   retime_and
Ahold2    set2     clear2   clk_digital  NULL  reset  held2   NULL  retime_code_flop
Aset3     [code3 enable]      set3     retime_and
Aclear3   [~code3 enable]     clear3   retime_and
Ahold3    set3     clear3   clk_digital  NULL  reset  held3   NULL  retime_code_flop
Aset4     [code4 enable]      set4     retime_and
Aclear4   [~code4 enable]     clear4   retime_and
Ahold4    set4     clear4   clk_digital  NULL  reset  held4   NULL  retime_code_flop
Aset5     [code5 enable]      set5     retime_and
Aclear5   [~code5 enable]     clear5   retime_and
Ahold5    set5     clear5   clk_digital  NULL  reset  held5   NULL  retime_code_flop
Aset6     [code6 enable]      set6     retime_and
Aclear6   [~code6 enable]     clear6   retime_and
Ahold6    set6     clear6   clk_digital  NULL  reset  held6   NULL  retime_code_flop
Aset7     [code7 enable]      set7     retime_and
Aclear7   [~code7 enable]     clear7   retime_and
Ahold7    set7     clear7   clk_digital  NULL  reset  held7   NULL  retime_code_flop
Aset8     [code8 enable]      set8     retime_and
Aclear8   [~code8 enable]     clear8   retime_and
Ahold8    set8     clear8   clk_digital  NULL  reset  held8   NULL  retime_code_flop
Aset9     [code9 enable]      set9     retime_and
Aclear9   [~code9 enable]     clear9   retime_and
Ahold9    set9     clear9   clk_digital  NULL  reset  held9   NULL  retime_code_flop
Aset10    [code10 enable]     set10    retime_and
Aclear10  [~code10 enable]    clear10  retime_and
Ahold10   set10    clear10  clk_digital  NULL  reset  held10  NULL  retime_code_flop
Aset11    [code11 enable]     set11    retime_and
Aclear11  [~code11 enable]    clear11  retime_and
Ahold11   set11    clear11  clk_digital  NULL  reset  held11  NULL  retime_code_flop
Aset12    [code12 enable]     set12    retime_and
Aclear12  [~code12 enable]    clear12  retime_and
Ahold12   set12    clear12  clk_digital  NULL  reset  held12  NULL  retime_code_flop
Aset13    [code13 enable]     set13    retime_and
Aclear13  [~code13 enable]    clear13  retime_and
Ahold13   set13    clear13  clk_digital  NULL  reset  held13  NULL  retime_code_flop
Aset14    [code14 enable]     set14    retime_and
Aclear14  [~code14 enable]    clear14  retime_and
Ahold14   set14    clear14  clk_digital  NULL  reset  held14  NULL  retime_code_flop
Aset15    [code15 enable]     set15    retime_and
Aclear15  [~code15 enable]    clear15  retime_and
Ahold15   set15    clear15  clk_digital  NULL  reset  held15  NULL  retime_code_flop

* Outputs
Aoutput   [held0 held1 held2 held3 held4 held5 held6 held7 held8 held9 held10 held11 held12 held13 held14 held15]
+         [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+         retime_output

.model retime_input      adc_bridge  (in_low={vdd/2}  in_high={vdd/2}  rise_delay=10p  fall_delay=10p)
.model retime_inverter   d_inverter  (rise_delay=10p  fall_delay=10p)
.model retime_and        d_and       (rise_delay=10p  fall_delay=10p)
.model retime_flop       d_dff       (clk_delay=40p   set_delay=40p    reset_delay=40p
+                                     rise_delay=10p  fall_delay=10p   ic=0)
.model retime_code_flop  d_jkff      (clk_delay=1p    set_delay=40p    reset_delay=40p
+                                     rise_delay={rise-21e-12}  fall_delay={fall-21e-12}  ic=0)
.model retime_output     dac_bridge  (out_low=0  out_high={vdd}  out_undef={vdd/2}  t_rise=20p  t_fall=20p)

.ends
