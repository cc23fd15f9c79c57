v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 60 -900 0 0 {name=p1 lab=VREF}
C {iopin.sym} 60 -860 0 0 {name=p2 lab=VDD}
C {iopin.sym} 60 -820 0 0 {name=p3 lab=VSS}
T {Reference at 0.6 VDD for the matchline sense amplifiers} 200 -1000 0 0 0.3 0.3 {}
T {Five equal high-resistance poly units (W 0.35 L 60, about 64 kohm each), two above VREF and three below, so about 5.6 uA at 1.8 V} 200 -960 0 0 0.25 0.25 {}
T {Decoupling of eight nfet gates W 10 L 5 (about 3.4 pF), because sixteen latches take about 6 fC each from VREF at once} 200 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 -800 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 300 -770 0 1 {name=l2 lab=TOP1}
C {lab_pin.sym} 280 -800 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -700 0 0 {name=R2
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -730 0 1 {name=l4 lab=TOP1}
C {lab_pin.sym} 300 -670 0 1 {name=l5 lab=VREF}
C {lab_pin.sym} 280 -700 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=R3
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -630 0 1 {name=l7 lab=VREF}
C {lab_pin.sym} 300 -570 0 1 {name=l8 lab=BOT2}
C {lab_pin.sym} 280 -600 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=R4
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -530 0 1 {name=l10 lab=BOT2}
C {lab_pin.sym} 300 -470 0 1 {name=l11 lab=BOT1}
C {lab_pin.sym} 280 -500 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R5
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -430 0 1 {name=l13 lab=BOT1}
C {lab_pin.sym} 300 -370 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 -400 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MDEC
W=10
L=5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -630 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 580 -600 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 620 -570 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=l19 lab=VSS}
