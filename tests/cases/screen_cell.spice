.subckt tcam_cell WL BLX BLXB BLY BLYB SL SLB ML VDD VSS
XMPX X XB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.12 as=0.12
+ pd=1.42 ps=1.42
XMAX BLX WL X VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.2 as=0.2
+ pd=1.98 ps=1.98
XMAXB BLXB WL XB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.2 as=0.2
+ pd=1.98 ps=1.98
.ends
