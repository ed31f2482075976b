* ============================================================================
* rt_ff.sp   Static retiming flop with load enable and reset
* ============================================================================
.subckt rt_ff d q clk en rst_n VDD VSS

* clock complement
* lvt 0.64 pull-down: its falling edge opens the slave pull-up path
XMN1  clk_b        clk      VSS          VSS sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* minimum pull-up: the rising edge only opens the master
XMP1  clk_b        clk      VDD          VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable complement
* minimum: en settles half a cycle before the master opens
XMN2  en_b         en       VSS          VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2  en_b         en       VDD          VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load mux
* minimum: the master has half a cycle to follow
XMN3  mux          en       d            VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3  mux          en_b     d            VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4  mux          en_b     q            VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4  mux          en       q            VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master pass gate
* minimum: off the clock-to-q path, and light on the clock
XMN5  master       clk_b    mux          VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5  master       clk      mux          VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master NAND
* 1.68: drives the slave node through the pass gate at the clock edge
XMN6  master_b     master   master_stack VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN7  master_stack rst_n    VSS          VSS sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP6  master_b     master   VDD          VDD sky130_fd_pr__pfet_01v8     W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum: only holds master_b high during reset
XMP7  master_b     rst_n    VDD          VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master keeper
* minimum: holds the node and yields to the pass gate
XMP8  master_up    master_b VDD          VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9  master       clk_b    master_up    VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN8  master_down  master_b VSS          VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9  master       clk      master_down  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave pass gate
* lvt 1.0: pulls the slave node low as soon as clk rises
XMN10 slave_b      clk      master_b     VSS sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
* 1.26: carries the slave node up once clk_b falls
XMP10 slave_b      clk_b    master_b     VDD sky130_fd_pr__pfet_01v8     W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* output inverter
* 5.0 / 2.5: 16.5 fF of fine switch gates plus wire within the settling time
XMN11 q            slave_b  VSS          VSS sky130_fd_pr__nfet_01v8_lvt W=2.5  L=0.15 nf=2 ad=0.3625 as=0.725  pd=3.08 ps=6.16
XMP11 q            slave_b  VDD          VDD sky130_fd_pr__pfet_01v8     W=5    L=0.15 nf=2 ad=0.725  as=1.45   pd=5.58 ps=11.16

* slave keeper NAND
* minimum: holds the node and yields to the pass gate
XMP12 slave_up     q        VDD          VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP13 slave_up     rst_n    VDD          VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP14 slave_b      clk      slave_up     VDD sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12 slave_b      clk_b    slave_down   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN13 slave_down   q        slave_stack  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN14 slave_stack  rst_n    VSS          VSS sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
