* Ideal stand-in for the write deck, for the test of write_margin.sp's bisection. Its cell
* takes the written word once the word line has been above VDD/2, with write enable high,
* for crit_one (write 1) or crit_zero (write 0); its read outputs show X and Y at once.
.param crit_one=150p crit_zero=230p stuck_read=0

* bench buffers as ideal switches, so that no kit model is needed
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bout X VGND v = v(VPWR,VGND) * (v(A,VGND) > 0.5 * v(VPWR,VGND))
.ends sky130_fd_sc_hd__buf_2

.subckt write_deck TRIG CODE3 CODE2 CODE1 CODE0 IREF SEL DATA CARE WEN BLPRE_B SAE_BL WL BLX BLXB BLY BLYB
+ RX RY VDD VSS

* time since TRIG rose, 1 V a nanosecond, reset while TRIG is low
cramp ramp VSS 1p
bramp VSS ramp i = (v(TRIG) > 0.5 * v(VDD)) ? 1m : -0.1 * v(ramp)
rramp ramp VSS 1e12

* code k gives 120 + 60k ps, cut short by SEL
bwl WL VSS v = v(VDD) * (v(TRIG) > 0.5 * v(VDD)) * (v(SEL) > 0.5 * v(VDD))
+ * (v(ramp) < 0.12 + 0.06 * (8 * (v(CODE3) > 0.5 * v(VDD)) + 4 * (v(CODE2) > 0.5 * v(VDD))
+ + 2 * (v(CODE1) > 0.5 * v(VDD)) + (v(CODE0) > 0.5 * v(VDD))))

* write time, 1 V a nanosecond while the word line and write enable are both high
cacc acc VSS 1p
bacc VSS acc i = 1m * (v(WL) > 0.5 * v(VDD)) * (v(WEN) > 0.5 * v(VDD))
racc acc VSS 1e12

xcell acc DATA RX RY VDD VSS ideal_cell
rblx BLX VSS 1e6
rblxb BLXB VSS 1e6
rbly BLY VSS 1e6
rblyb BLYB VSS 1e6
.ends write_deck

.subckt ideal_cell ACC DATA RX RY VDD VSS
bwrite write VSS v = v(DATA) > 0.5 * v(VDD) ? (v(ACC) > crit_one * 1e9) : (v(ACC) > crit_zero * 1e9)
bnew new VSS v = v(VDD) * (v(DATA) > 0.5 * v(VDD))
cx x VSS 1p
cxb xb VSS 1p
cy y VSS 1p
cyb yb VSS 1p
bx VSS x i = 0.01 * v(write) * (v(new) - v(x))
bxb VSS xb i = 0.01 * v(write) * (v(VDD) - v(new) - v(xb))
by VSS y i = 0.01 * v(write) * (v(VDD) - v(new) - v(y))
byb VSS yb i = 0.01 * v(write) * (v(new) - v(yb))
rx x VSS 1e12
rxb xb VSS 1e12
ry y VSS 1e12
ryb yb VSS 1e12
brx RX VSS v = v(x) * (1 - stuck_read)
bry RY VSS v = v(y)
.ends ideal_cell
