bitline load calibration: 15 cells on BLX and on BLXB, word lines low, against bitline_drains_15
.param vdd=1.8
.include ../spice/write_deck.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* bitlines driven alike through 200 ohm
vdrive drive 0 pwl(0 0 100p 0 150p {vdd})
vsa drive sa 0
rsa sa bla 200
vsb drive sb 0
rsb sb blb 200

* 15 real cells holding 1, 0 and don't-care
xa0 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa1 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa2 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa3 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa4 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa5 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa6 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa7 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa8 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa9 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa10 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa11 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa12 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa13 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xa14 VSS bla VSS VSS VSS VSS VSS VDD VDD VSS tcam_cell
xload blb VSS bitline_drains_15

* the same on BLXB, whose drawn wiring is heavier
vsc drive sc 0
rsc sc blc 200
vsd drive sd 0
rsd sd bld 200
xb0 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb1 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb2 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb3 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb4 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb5 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb6 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb7 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb8 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb9 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb10 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb11 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb12 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb13 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xb14 VSS VSS blc VSS VSS VSS VSS VDD VDD VSS tcam_cell
xloadb bld VSS bitline_drains_15 wire=17.16f

.ic v(xa0.x)={vdd} v(xa0.xb)=0 v(xa0.y)=0 v(xa0.yb)={vdd}
.ic v(xa1.x)=0 v(xa1.xb)={vdd} v(xa1.y)={vdd} v(xa1.yb)=0
.ic v(xa2.x)=0 v(xa2.xb)={vdd} v(xa2.y)=0 v(xa2.yb)={vdd}
.ic v(xa3.x)={vdd} v(xa3.xb)=0 v(xa3.y)=0 v(xa3.yb)={vdd}
.ic v(xa4.x)=0 v(xa4.xb)={vdd} v(xa4.y)={vdd} v(xa4.yb)=0
.ic v(xa5.x)=0 v(xa5.xb)={vdd} v(xa5.y)=0 v(xa5.yb)={vdd}
.ic v(xa6.x)={vdd} v(xa6.xb)=0 v(xa6.y)=0 v(xa6.yb)={vdd}
.ic v(xa7.x)=0 v(xa7.xb)={vdd} v(xa7.y)={vdd} v(xa7.yb)=0
.ic v(xa8.x)=0 v(xa8.xb)={vdd} v(xa8.y)=0 v(xa8.yb)={vdd}
.ic v(xa9.x)={vdd} v(xa9.xb)=0 v(xa9.y)=0 v(xa9.yb)={vdd}
.ic v(xa10.x)=0 v(xa10.xb)={vdd} v(xa10.y)={vdd} v(xa10.yb)=0
.ic v(xa11.x)=0 v(xa11.xb)={vdd} v(xa11.y)=0 v(xa11.yb)={vdd}
.ic v(xa12.x)={vdd} v(xa12.xb)=0 v(xa12.y)=0 v(xa12.yb)={vdd}
.ic v(xa13.x)=0 v(xa13.xb)={vdd} v(xa13.y)={vdd} v(xa13.yb)=0
.ic v(xa14.x)=0 v(xa14.xb)={vdd} v(xa14.y)=0 v(xa14.yb)={vdd}
.ic v(xb0.x)={vdd} v(xb0.xb)=0 v(xb0.y)=0 v(xb0.yb)={vdd}
.ic v(xb1.x)=0 v(xb1.xb)={vdd} v(xb1.y)={vdd} v(xb1.yb)=0
.ic v(xb2.x)=0 v(xb2.xb)={vdd} v(xb2.y)=0 v(xb2.yb)={vdd}
.ic v(xb3.x)={vdd} v(xb3.xb)=0 v(xb3.y)=0 v(xb3.yb)={vdd}
.ic v(xb4.x)=0 v(xb4.xb)={vdd} v(xb4.y)={vdd} v(xb4.yb)=0
.ic v(xb5.x)=0 v(xb5.xb)={vdd} v(xb5.y)=0 v(xb5.yb)={vdd}
.ic v(xb6.x)={vdd} v(xb6.xb)=0 v(xb6.y)=0 v(xb6.yb)={vdd}
.ic v(xb7.x)=0 v(xb7.xb)={vdd} v(xb7.y)={vdd} v(xb7.yb)=0
.ic v(xb8.x)=0 v(xb8.xb)={vdd} v(xb8.y)=0 v(xb8.yb)={vdd}
.ic v(xb9.x)={vdd} v(xb9.xb)=0 v(xb9.y)=0 v(xb9.yb)={vdd}
.ic v(xb10.x)=0 v(xb10.xb)={vdd} v(xb10.y)={vdd} v(xb10.yb)=0
.ic v(xb11.x)=0 v(xb11.xb)={vdd} v(xb11.y)=0 v(xb11.yb)={vdd}
.ic v(xb12.x)={vdd} v(xb12.xb)=0 v(xb12.y)=0 v(xb12.yb)={vdd}
.ic v(xb13.x)=0 v(xb13.xb)={vdd} v(xb13.y)={vdd} v(xb13.yb)=0
.ic v(xb14.x)=0 v(xb14.xb)={vdd} v(xb14.y)=0 v(xb14.yb)={vdd}

.control
set num_threads=1
save i(vsa) i(vsb) i(vsc) i(vsd)
tran 1p 600p
let qa = integ(i(vsa))
let qb = integ(i(vsb))
let qc = integ(i(vsc))
let qd = integ(i(vsd))
let n = length(qa) - 1
let cells = qa[n] * 1e15
let load = qb[n] * 1e15
let error = 100 * (load - cells) / cells
let cells_b = qc[n] * 1e15
let load_b = qd[n] * 1e15
let error_b = 100 * (load_b - cells_b) / cells_b
echo "cal_bl_cells_fc = $&cells"
echo "cal_bl_load_fc = $&load"
echo "cal_bl_error_pct = $&error"
echo "cal_blb_cells_fc = $&cells_b"
echo "cal_blb_load_fc = $&load_b"
echo "cal_blb_error_pct = $&error_b"
.endc
.end
