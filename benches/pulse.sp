* pulse: 16 codes through pulse_gen and wl_driver into row 15's word line, width at the far cell
* Window k (k = 0..15) starts at TRIG's k-th rising edge; CODE is set to k while TRIG is low before it.
* TRIG high for 1.3 times the nominal width plus 0.5 ns, then low 1.1 ns. The deck writes the far word line,
* TRIG and VDD with wrdata into pulse_wl.txt; python3 -m yamtac.pulse prints the widths and figures.
VDD VDD 0 {vdd}
VSS VSS 0 0
* reference current into IREF: 10 uA with 1 Mohm and 2 pF beside it to ground
IIREF 0 IREF DC 10u
RIREF IREF 0 1Meg
CIREF IREF 0 2p
* TRIG and CODE from PWL sources through kit buffers (real edges)
VTRIG TRIGS 0 PWL(0 0 1000p 0 1050p {vdd} 1656p {vdd} 1706p 0 2756p 0 2806p {vdd} 3490p {vdd} 3540p 0 4590p 0 4640p {vdd} 5402p {vdd} 5452p 0 6502p 0 6552p {vdd} 7392p {vdd} 7442p 0 8492p 0 8542p {vdd} 9460p {vdd} 9510p 0 10560p 0 10610p {vdd} 11606p {vdd} 11656p 0 12706p 0 12756p {vdd} 13830p {vdd} 13880p 0 14930p 0 14980p {vdd} 16132p {vdd} 16182p 0 17232p 0 17282p {vdd} 18512p {vdd} 18562p 0 19612p 0 19662p {vdd} 20970p {vdd} 21020p 0 22070p 0 22120p {vdd} 23506p {vdd} 23556p 0 24606p 0 24656p {vdd} 26120p {vdd} 26170p 0 27220p 0 27270p {vdd} 28812p {vdd} 28862p 0 29912p 0 29962p {vdd} 31582p {vdd} 31632p 0 32682p 0 32732p {vdd} 34430p {vdd} 34480p 0 35530p 0 35580p {vdd} 37356p {vdd} 37406p 0)
XBT TRIGS VSS VSS VDD VDD TRIG sky130_fd_sc_hd__buf_2
VC0 CS0 0 PWL(0 0 2206p 0 2256p {vdd} 4040p {vdd} 4090p 0 5952p 0 6002p {vdd} 7942p {vdd} 7992p 0 10010p 0 10060p {vdd} 12156p {vdd} 12206p 0 14380p 0 14430p {vdd} 16682p {vdd} 16732p 0 19062p 0 19112p {vdd} 21520p {vdd} 21570p 0 24056p 0 24106p {vdd} 26670p {vdd} 26720p 0 29362p 0 29412p {vdd} 32132p {vdd} 32182p 0 34980p 0 35030p {vdd})
XBC0 CS0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
VC1 CS1 0 PWL(0 0 4040p 0 4090p {vdd} 7942p {vdd} 7992p 0 12156p 0 12206p {vdd} 16682p {vdd} 16732p 0 21520p 0 21570p {vdd} 26670p {vdd} 26720p 0 32132p 0 32182p {vdd})
XBC1 CS1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
VC2 CS2 0 PWL(0 0 7942p 0 7992p {vdd} 16682p {vdd} 16732p 0 26670p 0 26720p {vdd})
XBC2 CS2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
VC3 CS3 0 PWL(0 0 16682p 0 16732p {vdd})
XBC3 CS3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XPG TRIG CODE3 CODE2 CODE1 CODE0 IREF PULSE VDD VSS pulse_gen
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
.tran 5p 37656p
.control
set num_threads=1
run
wrdata pulse_wl.txt v(WLF) v(TRIG) v(VDD)
.endc
.end
