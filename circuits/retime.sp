* ============================================================================
* retime.sp   Code retiming register of one delay unit
* ============================================================================
.include wires.sp
.include rt_clock.sp

.subckt retime d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 apply upd_ok clk rst_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk_local enable VDD VSS

* clk_local and enable leave the block for the code flops of a second
* receiver beside it, which then load on the unit's own edge.

* local clock buffer, beside the unit's tap
Xclock clk clk_local VDD VSS rt_clock
Cwclk clk_local VSS {cw_rt_clk}

* upd_ok flop
* upd_ok is asynchronous to clk. Only this registered level reaches the load
* request and the code flop enables, so no code flop sees upd_ok move near
* its clock edge and the code cannot load in part. It resets low: no load
* can start before upd_ok has been sampled high after rst_n.
Xupdate upd_ok upd_ok_q clk_local VDD rst_n VDD VSS rt_ff
* about 20 um to the two gates below
Cwupdate upd_ok_q VSS {cw_rt_update}

* load request, apply AND upd_ok_q
* minimum: apply is asynchronous to clk, so its delay costs nothing
XMN3  request_b     apply     request_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4  request_stack upd_ok_q  VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3  request_b     apply     VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4  request_b     upd_ok_q  VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5  request       request_b VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5  request       request_b VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* synchronising flop
Xsync  request load clk_local VDD rst_n VDD VSS rt_ff
* about 20 um to the enable gate
Cwload load VSS {cw_rt_load}

* code flop enable, load AND upd_ok_q
* A load taken at one edge is dropped at the next once upd_ok_q is low, so
* the last load comes at most two clock edges after upd_ok falls.
* minimum NAND: both inputs settle right after the clock edge
XMN6  enable_b      load      enable_stack  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7  enable_stack  upd_ok_q  VSS           VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6  enable_b      load      VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7  enable_b      upd_ok_q  VDD           VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84 / 1.68: 16 enable inputs and the wire, about 60 fF, well inside a cycle
XMN8  enable        enable_b  VSS           VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP8  enable        enable_b  VDD           VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* about 100 um of enable wire along the flops
Cwenable enable VSS {cw_rt_enable}

* code flops
Xbit0  d0  q0  clk_local enable rst_n VDD VSS rt_ff
Xbit1  d1  q1  clk_local enable rst_n VDD VSS rt_ff
Xbit2  d2  q2  clk_local enable rst_n VDD VSS rt_ff
Xbit3  d3  q3  clk_local enable rst_n VDD VSS rt_ff
Xbit4  d4  q4  clk_local enable rst_n VDD VSS rt_ff
Xbit5  d5  q5  clk_local enable rst_n VDD VSS rt_ff
Xbit6  d6  q6  clk_local enable rst_n VDD VSS rt_ff
Xbit7  d7  q7  clk_local enable rst_n VDD VSS rt_ff
Xbit8  d8  q8  clk_local enable rst_n VDD VSS rt_ff
Xbit9  d9  q9  clk_local enable rst_n VDD VSS rt_ff
Xbit10 d10 q10 clk_local enable rst_n VDD VSS rt_ff
Xbit11 d11 q11 clk_local enable rst_n VDD VSS rt_ff
Xbit12 d12 q12 clk_local enable rst_n VDD VSS rt_ff
Xbit13 d13 q13 clk_local enable rst_n VDD VSS rt_ff
Xbit14 d14 q14 clk_local enable rst_n VDD VSS rt_ff
Xbit15 d15 q15 clk_local enable rst_n VDD VSS rt_ff

.ends

* ============================================================================
* Receiver code: five flops for a second receiver's fine code
* ============================================================================
* They sample the fine code bits on the clock and enable of the retime
* beside them, so the receiver's loads change one buffer after the unit's.
.subckt rx_code d0 d1 d2 d3 d4 clk_local enable rst_n q0 q1 q2 q3 q4 VDD VSS

* Buffers keep the five flops and their row off the retime's clock and
* enable, whose settling time has under 10 ps to spare at ss.
* clock: first stage minimum, second for five flop clocks and the row
XMN1  clock_b  clk_local VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1  clock_b  clk_local VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2  clock    clock_b   VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMP2  clock    clock_b   VDD VDD sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.56 ps=5.56
* enable: settles a cycle ahead of its clock edge, minimum
XMN3  load_b   enable    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3  load_b   enable    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4  load     load_b    VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4  load     load_b    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xbit0  d0  q0  clock load rst_n VDD VSS rt_ff
Xbit1  d1  q1  clock load rst_n VDD VSS rt_ff
Xbit2  d2  q2  clock load rst_n VDD VSS rt_ff
Xbit3  d3  q3  clock load rst_n VDD VSS rt_ff
Xbit4  d4  q4  clock load rst_n VDD VSS rt_ff

* taps off the retime, the row, flop to receiver switch
Cwtap    clk_local VSS {cw_rx_tap}
Cwentap  enable    VSS {cw_rx_tap}
Cwclk    clock     VSS {cw_rx_clock}
Cwenable load      VSS {cw_rx_enable}
Cwq0     q0        VSS {cw_code}
Cwq1     q1        VSS {cw_code}
Cwq2     q2        VSS {cw_code}
Cwq3     q3        VSS {cw_code}
Cwq4     q4        VSS {cw_code}

.ends
