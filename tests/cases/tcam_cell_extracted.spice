* tcam_cell in the form of a capacitance-only extraction: devices renumbered, nets in lower
* case, drain and source in either order
.subckt tcam_cell WL BLX BLXB BLY BLYB SL SLB ML VDD VSS
X0 BLXB WL xb VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.41 as=0.21 ps=1.72 w=0.42 l=0.15
X1 xb x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.72 as=0.2 ps=1.53 w=1.2 l=0.15
X2 VSS xb x VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.53 as=0.21 ps=1.72 w=1.2 l=0.15
X3 VDD xb x VDD sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.17 as=0.24 ps=1.41 w=0.84 l=0.15
X4 xb x VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=1.41 as=0.14 ps=1.17 w=0.84 l=0.15
X5 x WL BLX VSS sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.72 as=0.12 ps=1.41 w=0.42 l=0.15
X6 cx x ML VSS sky130_fd_pr__nfet_01v8 ad=0.08 pd=0.8 as=0.14 ps=1.57 w=0.5 l=0.15
Cw0 x xb 2.5e-16
Cw1 BLX x 4.9e-17
.ends tcam_cell
