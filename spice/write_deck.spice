* YAMTAC write deck, the far cell's write and read path
.include loads.spice

.subckt write_deck TRIG CODE3 CODE2 CODE1 CODE0 IREF SEL DATA CARE WEN BLPRE_B SAE_BL WL BLX BLXB BLY BLYB
+ RX RY VDD VSS

* pulse generator and PULSE line
xpulse TRIG CODE3 CODE2 CODE1 CODE0 IREF pulse VDD VSS pulse_gen
cpulse pulse VSS 17f
xpulse_load pulse VDD VSS wl_driver_inputs_15

* row 15 word line, 115 um of met1
* The cells carry the line's capacitance, the drawn far cell its own and the load the rest.
xrow_driver SEL pulse wl0 VDD VSS wl_driver
rwl1 wl0 wl1 sky130_fd_pr__res_generic_m1 w=0.14 l=57.6
xwl_load wl1 VDD VSS wl_gates_15
rwl2 wl1 WL sky130_fd_pr__res_generic_m1 w=0.14 l=57.6

* far cell
* Its matchline is held precharged and its search lines low, each with the wiring of the
* other 15 drawn cells on it.
xcell WL BLX BLXB BLY BLYB sl slb ml VDD VSS tcam_cell
xml_hold ml VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cml ml VSS 23.17f
xsl_hold sl VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
csl sl VSS 18.82f
xslb_hold slb VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cslb slb VSS 18.82f

* column 15 and its bitlines
xcolumn DATA CARE WEN BLPRE_B SAE_BL BLX BLXB BLY BLYB RX RY VDD VSS col_io
xblx_load BLX VSS bitline_drains_15
xblxb_load BLXB VSS bitline_drains_15 wire=17.16f
xbly_load BLY VSS bitline_drains_15
xblyb_load BLYB VSS bitline_drains_15 wire=17.16f
.ends write_deck

* word-line load of 15 cells
* In a write, half of the 60 access devices see both terminals low and half both high,
* so each half is one device of 30 fingers.
.subckt wl_gates_15 WL VDD VSS
xlow VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=30 ad=3.654 as=3.654 pd=42.6 ps=42.6
xhigh VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=30 ad=3.654 as=3.654 pd=42.6 ps=42.6
* wiring of 15 drawn cells, 2.148 fF each
cwire WL VSS 32.22f
.ends wl_gates_15
