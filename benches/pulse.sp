* pulse: 16 codes through pulse_gen and wl_driver into row 15's word line, width at the far cell
* Window k (k = 0..15) starts at TRIG's k-th rising edge; CODE is set to k while TRIG is low before it.
* The deck writes the far word line, TRIG and VDD with wrdata into pulse_wl.txt; python3 -m yamtac.pulse
* prints the widths and figures.
.include ../spice/control.spice
VDD VDD 0 {vdd}
VSS VSS 0 0
* reference current into IREF: 10 uA with 1 Mohm and 2 pF beside it to ground
IIREF 0 IREF DC 10u
RIREF IREF 0 1Meg
CIREF IREF 0 2p
* CLK, WRITE, TEST and CODE from sources through kit buffers (real edges), into the macro's own
* control cells, which make TRIG (CLK and WRITE) and the code lines CSEL (CODE in test mode).
* The clock is the datasheet's: 5 ns period, high 3.5 ns. CODE changes 1 ns into each low phase
* and steps 0, 1, ..., 15, one code per cycle, so each width comes after the cycles before it.
VCLK CLKS 0 PULSE(0 {vdd} 1.5n 50p 50p 3.45n 5n)
XBCLK CLKS VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_4
VC0 CS0 0 PULSE(0 {vdd} 5.5n 50p 50p 4.95n 10n)
XBC0 CS0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
VC1 CS1 0 PULSE(0 {vdd} 10.5n 50p 50p 9.95n 20n)
XBC1 CS1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
VC2 CS2 0 PULSE(0 {vdd} 20.5n 50p 50p 19.95n 40n)
XBC2 CS2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
VC3 CS3 0 PULSE(0 {vdd} 40.5n 50p 50p 39.95n 80n)
XBC3 CS3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XCTL CLK VSS VDD VSS VDD CODE3 CODE2 CODE1 CODE0 PULSE PRE_B SEN WEN BLPRE_B TRIG SAE_BL
+ CSEL3 CSEL2 CSEL1 CSEL0 VDD VSS control
XPG TRIG CSEL3 CSEL2 CSEL1 CSEL0 IREF PULSE VDD VSS pulse_gen
* row 15's driver, selected
XWD VDD PULSE WL0 VDD VSS wl_driver
* the other 15 rows' drivers load PULSE (not selected, each word line with its row's wire and gate load as a capacitor)
XWU0 VSS PULSE WLU0 VDD VSS wl_driver
CWU0 WLU0 0 100f
XWU1 VSS PULSE WLU1 VDD VSS wl_driver
CWU1 WLU1 0 100f
XWU2 VSS PULSE WLU2 VDD VSS wl_driver
CWU2 WLU2 0 100f
XWU3 VSS PULSE WLU3 VDD VSS wl_driver
CWU3 WLU3 0 100f
XWU4 VSS PULSE WLU4 VDD VSS wl_driver
CWU4 WLU4 0 100f
XWU5 VSS PULSE WLU5 VDD VSS wl_driver
CWU5 WLU5 0 100f
XWU6 VSS PULSE WLU6 VDD VSS wl_driver
CWU6 WLU6 0 100f
XWU7 VSS PULSE WLU7 VDD VSS wl_driver
CWU7 WLU7 0 100f
XWU8 VSS PULSE WLU8 VDD VSS wl_driver
CWU8 WLU8 0 100f
XWU9 VSS PULSE WLU9 VDD VSS wl_driver
CWU9 WLU9 0 100f
XWU10 VSS PULSE WLU10 VDD VSS wl_driver
CWU10 WLU10 0 100f
XWU11 VSS PULSE WLU11 VDD VSS wl_driver
CWU11 WLU11 0 100f
XWU12 VSS PULSE WLU12 VDD VSS wl_driver
CWU12 WLU12 0 100f
XWU13 VSS PULSE WLU13 VDD VSS wl_driver
CWU13 WLU13 0 100f
XWU14 VSS PULSE WLU14 VDD VSS wl_driver
CWU14 WLU14 0 100f
* bitlines held at VDD through kit pfets (column precharge, one per bitline kind, 16 columns wide), search lines low, matchline high
XPBLX BLX VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.2
XPBLXB BLXB VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.2
XPBLY BLY VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.2
XPBLYB BLYB VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.2
XPML ML VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.2
* row 15's word line: 16 cells, 115 um of wire in 16 segments of 7.2 um (6.4 ohm and 1.44 fF each); cell 15 is the far cell
RW0 WL0 WLC0 6.4
CW0 WLC0 0 1.44f
XC0 WLC0 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ0 WLC0 WL1 0.001
RW1 WL1 WLC1 6.4
CW1 WLC1 0 1.44f
XC1 WLC1 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ1 WLC1 WL2 0.001
RW2 WL2 WLC2 6.4
CW2 WLC2 0 1.44f
XC2 WLC2 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ2 WLC2 WL3 0.001
RW3 WL3 WLC3 6.4
CW3 WLC3 0 1.44f
XC3 WLC3 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ3 WLC3 WL4 0.001
RW4 WL4 WLC4 6.4
CW4 WLC4 0 1.44f
XC4 WLC4 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ4 WLC4 WL5 0.001
RW5 WL5 WLC5 6.4
CW5 WLC5 0 1.44f
XC5 WLC5 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ5 WLC5 WL6 0.001
RW6 WL6 WLC6 6.4
CW6 WLC6 0 1.44f
XC6 WLC6 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ6 WLC6 WL7 0.001
RW7 WL7 WLC7 6.4
CW7 WLC7 0 1.44f
XC7 WLC7 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ7 WLC7 WL8 0.001
RW8 WL8 WLC8 6.4
CW8 WLC8 0 1.44f
XC8 WLC8 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ8 WLC8 WL9 0.001
RW9 WL9 WLC9 6.4
CW9 WLC9 0 1.44f
XC9 WLC9 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ9 WLC9 WL10 0.001
RW10 WL10 WLC10 6.4
CW10 WLC10 0 1.44f
XC10 WLC10 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ10 WLC10 WL11 0.001
RW11 WL11 WLC11 6.4
CW11 WLC11 0 1.44f
XC11 WLC11 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ11 WLC11 WL12 0.001
RW12 WL12 WLC12 6.4
CW12 WLC12 0 1.44f
XC12 WLC12 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ12 WLC12 WL13 0.001
RW13 WL13 WLC13 6.4
CW13 WLC13 0 1.44f
XC13 WLC13 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ13 WLC13 WL14 0.001
RW14 WL14 WLC14 6.4
CW14 WLC14 0 1.44f
XC14 WLC14 BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
RJ14 WLC14 WL15 0.001
RW15 WL15 WLF 6.4
CW15 WLF 0 1.44f
XC15 WLF BLX BLXB BLY BLYB VSS VSS ML VDD VSS tcam_cell
.save v(WLF) v(TRIG) v(VDD)
.tran 5p 81.5n
.control
set num_threads=1
run
wrdata pulse_wl.txt v(WLF) v(TRIG) v(VDD)
.endc
.end
