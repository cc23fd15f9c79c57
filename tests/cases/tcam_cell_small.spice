.subckt tcam_cell WL BLX BLXB BLY BLYB SL SLB ML VDD VSS
XMPX X XB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84
XMNX X XB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.2
XMAXB BLXB WL XB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.1218 as=0.1218
.ends tcam_cell
