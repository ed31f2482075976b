* ============================================================================
* dll_core.sp     Analog top: receivers, lines, retiming, detector
* ============================================================================
.include wires.sp
.include rt_clock.sp

.subckt dll_core ck dqs dqs90 rst_n upd_ok ctl_clk pd_q
+ mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mf0 mf1 mf2 mf3 mf4 m_apply
+ st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 sf0 sf1 sf2 sf3 sf4 s_apply
+ VDD VSS

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
* The first receiver on ck feeds both second receivers through two equal
* branches, so their inputs switch together although the line's receiver
* sits at unit 1 and the reference's at the detector. Each second receiver
* is a replica of the unit's fine stage at the fine code of the unit beside
* it, so unit 1, the slave and the reference obuf see a unit output's edge
* at every code.
Xrx_ck    ck      ck_r    VDD VSS ckrx
Xrx_line  ck_r    u1_in   rl0 rl1 rl2 rl3 rl4 VDD VSS ckrx_fine
Xrx_ref   ck_r    ref_in  rr0 rr1 rr2 rr3 rr4 VDD VSS ckrx_fine
Xrx_dqs   dqs     dqs_r   VDD VSS ckrx
Xrx_slave dqs_r   u5_in   rs0 rs1 rs2 rs3 rs4 VDD VSS ckrx_fine

* receiver codes, each on the clock and enable of the retime beside it
Xrc_line  mf0 mf1 mf2 mf3 mf4 clk1 en1 rst_n rl0 rl1 rl2 rl3 rl4 VDD VSS rx_code
Xrc_ref   mf0 mf1 mf2 mf3 mf4 clk4 en4 rst_n rr0 rr1 rr2 rr3 rr4 VDD VSS rx_code
Xrc_slave sf0 sf1 sf2 sf3 sf4 clk5 en5 rst_n rs0 rs1 rs2 rs3 rs4 VDD VSS rx_code

* ----------------------------------------------------------------------------
* Master line
* ----------------------------------------------------------------------------
Xu1 u1_in u2_in   tap1 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 VDD VSS dly_unit
Xu2 u2_in u3_in   tap2 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13 q2_14 q2_15 VDD VSS dly_unit
Xu3 u3_in u4_in   tap3 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 q3_8 q3_9 q3_10 q3_11 q3_12 q3_13 q3_14 q3_15 VDD VSS dly_unit
Xu4 u4_in line_out tap4 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 q4_8 q4_9 q4_10 q4_11 q4_12 q4_13 q4_14 q4_15 VDD VSS dly_unit

* ----------------------------------------------------------------------------
* Slave unit
* ----------------------------------------------------------------------------
Xu5 u5_in s_out   tap5 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14 q5_15 VDD VSS dly_unit

* Slave tap dummy: the retime's clock stage, so the slave's tap carries a
* master's load. The slave's own retime runs on the first receiver.
Xtap5 tap5 tap5_local VDD VSS rt_clock

* ----------------------------------------------------------------------------
* Retiming, one block a unit
* ----------------------------------------------------------------------------
* Master retimes run on their own unit's tap. The slave's runs on the
* first receiver's clock and loads only while upd_ok is high.
Xrt1 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mf0 mf1 mf2 mf3 mf4 m_apply VDD tap1 rst_n
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 clk1 en1 VDD VSS retime
Xrt2 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mf0 mf1 mf2 mf3 mf4 m_apply VDD tap2 rst_n
+ q2_0 q2_1 q2_2 q2_3 q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13 q2_14 q2_15 clk2 en2 VDD VSS retime
Xrt3 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mf0 mf1 mf2 mf3 mf4 m_apply VDD tap3 rst_n
+ q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7 q3_8 q3_9 q3_10 q3_11 q3_12 q3_13 q3_14 q3_15 clk3 en3 VDD VSS retime
Xrt4 mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mf0 mf1 mf2 mf3 mf4 m_apply VDD tap4 rst_n
+ q4_0 q4_1 q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 q4_8 q4_9 q4_10 q4_11 q4_12 q4_13 q4_14 q4_15 clk4 en4 VDD VSS retime
Xrt5 st0 st1 st2 st3 st4 st5 st6 st7 st8 st9 st10 sf0 sf1 sf2 sf3 sf4 s_apply upd_ok ck_r rst_n
+ q5_0 q5_1 q5_2 q5_3 q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14 q5_15 clk5 en5 VDD VSS retime

* ----------------------------------------------------------------------------
* Output buffers and phase detector
* ----------------------------------------------------------------------------
* The reference and the line reach the detector through identical obufs with
* identical loads and input edges, so the obuf delays cancel at the
* decision. The detector sits between the two obufs.
Xob_ref   ref_in   pd_clk pd_clk_b VDD VSS obuf
Xob_line  line_out pd_d   pd_db    VDD VSS obuf
Xob_slave s_out    dqs90  dqs90_b  VDD VSS obuf
Xpd pd_clk pd_d pd_db pd_q VDD VSS pd

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
Xdiv ck_r rst_n ctl_clk VDD VSS div8

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Lengths and values in wires.sp
Cw_ck_r   ck_r     VSS {cw_ck_fanout}
Cw_dqs_r  dqs_r    VSS {cw_dqs_r}
Cw_u1     u1_in    VSS {cw_rx}
Cw_ref    ref_in   VSS {cw_rx}
Cw_u5     u5_in    VSS {cw_rx}
Cw_u2     u2_in    VSS {cw_link}
Cw_u3     u3_in    VSS {cw_link}
Cw_u4     u4_in    VSS {cw_link}
Cw_line   line_out VSS {cw_link}
Cw_s      s_out    VSS {cw_link}
Cw_tap1   tap1     VSS {cw_tap}
Cw_tap2   tap2     VSS {cw_tap}
Cw_tap3   tap3     VSS {cw_tap}
Cw_tap4   tap4     VSS {cw_tap}
Cw_tap5   tap5     VSS {cw_tap}
Cw_pdclk  pd_clk   VSS {cw_pd}
Cw_pdd    pd_d     VSS {cw_pd}
Cw_pddb   pd_db    VSS {cw_pd}
Cw_pdclkb pd_clk_b VSS {cw_pd}
Cw_ctl    ctl_clk  VSS {cw_ctl}
Cw_pdq    pd_q     VSS {cw_pdq}

.ends
