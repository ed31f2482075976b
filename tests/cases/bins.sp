* bins.sp   Model bins of the multi-finger devices against one finger
* Each multi-finger device of pd, retime and rt_ff (first of each pair)
* beside a single finger of the same finger width (second). Run with
* ngspice -b tests/cases/bins.sp and read the "model" lines.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

Vd d 0 0.9
Vg g 0 0.9
Vs s 0 0.9

* pd tail, pd input pair
XA1 d g 0 0 sky130_fd_pr__nfet_01v8     W=6    L=0.15 nf=2
XA2 d g 0 0 sky130_fd_pr__nfet_01v8     W=3    L=0.15 nf=1
XB1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=3.5  L=0.15 nf=2
XB2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.75 L=0.15 nf=1

* retime clock buffer
XC1 d g 0 0 sky130_fd_pr__nfet_01v8     W=4    L=0.15 nf=2
XC2 d g 0 0 sky130_fd_pr__nfet_01v8     W=2    L=0.15 nf=1
XE1 d g s s sky130_fd_pr__pfet_01v8     W=16   L=0.15 nf=8
XE2 d g s s sky130_fd_pr__pfet_01v8     W=2    L=0.15 nf=1

* rt_ff output inverter
XD1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2.5  L=0.15 nf=2
XD2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.25 L=0.15 nf=1
XF1 d g s s sky130_fd_pr__pfet_01v8     W=5    L=0.15 nf=2
XF2 d g s s sky130_fd_pr__pfet_01v8     W=2.5  L=0.15 nf=1

.control
set num_threads=1
op
show all : model
.endc
.end
