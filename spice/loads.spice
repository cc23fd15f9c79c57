* Calibrated loads that stand for cells the critical-path netlists leave out.
* Each is one wide kit device with the fingers of the devices it replaces; the
* calibration benches benches/cal_*.sp compare its charge with the real cells.

* Access gates of a whole row: 64 devices, half with both terminals high (precharged
* bitline and a high node) and half between a high bitline and a low node. The low
* half is drawn with both terminals low and 20% narrower, which gives the same charge
* in cal_loads without a path from VDD to VSS.
.subckt wl_gates_16 WL VDD VSS
xlow VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=17.9 l=0.15 nf=32 ad=6.50 as=6.50 pd=63.4 ps=63.4
xhigh VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=22.4 l=0.15 nf=32 ad=6.50 as=6.50 pd=63.4 ps=63.4
.ends wl_gates_16

* The 32 compare stacks of a row that holds cared data: in each cell one data
* device is on and joins its stack's mid node to the matchline, the other is off.
.subckt matchline_drains_16 ML VSS VDD
xon ML VDD mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.3 ps=25.3
xsearch mid VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.3 ps=25.3
xoff ML VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.3 ps=25.3
.ends matchline_drains_16

* Search-device gates of 15 rows on one search line
.subckt search_gates_15 SL VSS
xgates VSS SL VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=15 ad=2.18 as=2.18 pd=23.7 ps=23.7
.ends search_gates_15

* Access drains of the 15 other cells on one bitline, word lines low
.subckt bitline_drains_15 BL VSS
xother_drains BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=15 ad=3.045 as=3.045 pd=29.7 ps=29.7
.ends bitline_drains_15
