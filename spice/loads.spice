* YAMTAC calibrated loads

* word-line load of 16 cells
* Half of the 64 access devices sit between a high bitline and a low node. That half is
* drawn with both terminals low to avoid a path from VDD to VSS, 14% narrower in 25
* fingers for the same charge (the kit has no bin below 0.42 um a finger).
.subckt wl_gates_16 WL VDD VSS
xlow VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=11.6 l=0.15 nf=25 ad=3.36 as=3.36 pd=37.7 ps=37.7
xhigh VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.90 as=3.90 pd=45.4 ps=45.4
* wiring of 16 drawn cells, 2.148 fF each
cwire WL VSS 34.37f
.ends wl_gates_16

* matchline load of 16 cared cells
* In each cell one data device is on and joins its mid node to the matchline. The drawn
* stack shares one short diffusion at its mid node, 0.075 um long on each side.
.subckt matchline_drains_16 ML VSS VDD
xon ML VDD mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=0.6 pd=25.3 ps=18.4
xsearch mid VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=0.6 as=2.32 pd=18.4 ps=25.3
xoff ML VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=2.32 as=2.32 pd=25.3 ps=25.3
* wiring of 16 drawn cells, 1.545 fF each
cwire ML VSS 24.72f
.ends matchline_drains_16

* search-line load of 15 rows
.subckt search_gates_15 SL VSS
xgates VSS SL VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=15 ad=2.18 as=2.18 pd=23.7 ps=23.7
* wiring of 15 drawn cells, 1.255 fF each
cwire SL VSS 18.82f
.ends search_gates_15

* bitline load of 15 cells
* The drawn cell carries 0.817 fF of wiring on BLX and BLY, and 1.144 fF on BLXB and BLYB,
* which run beside the search lines. Give wire=17.16f on those.
.subckt bitline_drains_15 BL VSS wire=12.25f
xother_drains BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 nf=15 ad=1.827 as=1.827 pd=21.3 ps=21.3
cwire BL VSS {wire}
.ends bitline_drains_15

* PULSE load of 15 unselected drivers
* SEL is low there, so the NAND's series nfet is off and its output high.
.subckt wl_driver_inputs_15 PULSE VDD VSS
xp VDD PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=17.4 pd=259.2 ps=259.2
xn VDD PULSE nx VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=8.7 pd=139.2 ps=139.2
xoff nx VSS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=8.7 pd=139.2 ps=139.2
.ends wl_driver_inputs_15
