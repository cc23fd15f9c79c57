v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with a NOR set-reset output latch} 40 -940 0 0 0.4 0.4 {}
T {Input pair W 4 L 0.3 (two fingers) for offset: 5.1 mV sigma in the sense_offset bench (30 samples at tt) against 15 mV} 40 -900 0 0 0.25 0.25 {}
T {Cross-coupled pair L 0.2, wider than minimum, so that its mismatch over the pair's gain adds only a few mV} 40 -870 0 0 0.25 0.25 {}
T {Reset devices minimum, both latch nodes and both drain nodes reset high while SAE is low} 40 -840 0 0 0.25 0.25 {}
T {LN and LP both high (reset) leaves the output latch holding, so OUT is valid through precharge} 40 -810 0 0 0.25 0.25 {}
C {ipin.sym} 60 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} 60 -660 0 0 {name=p2 lab=INN}
C {ipin.sym} 60 -620 0 0 {name=p3 lab=SAE}
C {opin.sym} 140 -700 0 0 {name=p4 lab=OUT}
C {iopin.sym} 140 -660 0 0 {name=p5 lab=VDD}
C {iopin.sym} 140 -620 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MTAIL
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -130 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 380 -100 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 420 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MINP
W=4
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -250 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 280 -220 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 -190 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 -220 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=MINN
W=4
L=0.3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -250 0 1 {name=l9 lab=DP}
C {lab_pin.sym} 480 -220 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 520 -190 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 520 -220 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=MLN
W=1.5
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -370 0 1 {name=l13 lab=LN}
C {lab_pin.sym} 280 -340 0 0 {name=l14 lab=LP}
C {lab_pin.sym} 320 -310 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 320 -340 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=MLP
W=1.5
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -370 0 1 {name=l17 lab=LP}
C {lab_pin.sym} 480 -340 0 0 {name=l18 lab=LN}
C {lab_pin.sym} 520 -310 0 1 {name=l19 lab=DP}
C {lab_pin.sym} 520 -340 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MPN
W=1.5
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l21 lab=LN}
C {lab_pin.sym} 280 -460 0 0 {name=l22 lab=LP}
C {lab_pin.sym} 320 -490 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -460 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -460 0 0 {name=MPP
W=1.5
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 1 {name=l25 lab=LP}
C {lab_pin.sym} 480 -460 0 0 {name=l26 lab=LN}
C {lab_pin.sym} 520 -490 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 520 -460 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 140 -460 0 0 {name=MRLN
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -430 0 1 {name=l29 lab=LN}
C {lab_pin.sym} 120 -460 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 160 -490 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 160 -460 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 -460 0 0 {name=MRLP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 -430 0 1 {name=l33 lab=LP}
C {lab_pin.sym} 640 -460 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 680 -490 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 680 -460 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 140 -580 0 0 {name=MRDN
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -550 0 1 {name=l37 lab=DN}
C {lab_pin.sym} 120 -580 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 160 -610 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 160 -580 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 -580 0 0 {name=MRDP
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 680 -550 0 1 {name=l41 lab=DP}
C {lab_pin.sym} 640 -580 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 680 -610 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 -580 0 1 {name=l44 lab=VDD}
T {Equal inverters on LN and LP, so that both latch nodes see the same load whatever the stored state} 840 -680 0 0 0.25 0.25 {}
T {NOR set-reset latch (LN low sets OUT high), with no fight on either input, pfets W 2 for the miss path} 840 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -580 0 0 {name=MSP
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -610 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 860 -580 0 0 {name=l46 lab=LN}
C {lab_pin.sym} 900 -550 0 1 {name=l47 lab=S}
C {lab_pin.sym} 900 -580 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -480 0 0 {name=MSN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -510 0 1 {name=l49 lab=S}
C {lab_pin.sym} 860 -480 0 0 {name=l50 lab=LN}
C {lab_pin.sym} 900 -450 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 900 -480 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -580 0 0 {name=MRP
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -610 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -580 0 0 {name=l54 lab=LP}
C {lab_pin.sym} 1020 -550 0 1 {name=l55 lab=R}
C {lab_pin.sym} 1020 -580 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -480 0 0 {name=MRN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -510 0 1 {name=l57 lab=R}
C {lab_pin.sym} 980 -480 0 0 {name=l58 lab=LP}
C {lab_pin.sym} 1020 -450 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 -480 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -580 0 0 {name=MQP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 -610 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1140 -580 0 0 {name=l62 lab=R}
C {lab_pin.sym} 1180 -550 0 1 {name=l63 lab=QPM}
C {lab_pin.sym} 1180 -580 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -480 0 0 {name=MQP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 -510 0 1 {name=l65 lab=QPM}
C {lab_pin.sym} 1140 -480 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 1180 -450 0 1 {name=l67 lab=Q}
C {lab_pin.sym} 1180 -480 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -360 0 0 {name=MQN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 -390 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 1140 -360 0 0 {name=l70 lab=R}
C {lab_pin.sym} 1180 -330 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1180 -360 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -360 0 0 {name=MQN2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 -390 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 1260 -360 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1300 -330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1300 -360 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -580 0 0 {name=MBP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -610 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1380 -580 0 0 {name=l78 lab=S}
C {lab_pin.sym} 1420 -550 0 1 {name=l79 lab=QBPM}
C {lab_pin.sym} 1420 -580 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -480 0 0 {name=MBP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -510 0 1 {name=l81 lab=QBPM}
C {lab_pin.sym} 1380 -480 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1420 -450 0 1 {name=l83 lab=QB}
C {lab_pin.sym} 1420 -480 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -360 0 0 {name=MBN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -390 0 1 {name=l85 lab=QB}
C {lab_pin.sym} 1380 -360 0 0 {name=l86 lab=S}
C {lab_pin.sym} 1420 -330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 -360 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -360 0 0 {name=MBN2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1540 -390 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1500 -360 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1540 -330 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1540 -360 0 1 {name=l92 lab=VSS}
T {Output inverter} 1640 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -460 0 0 {name=MOP
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 -430 0 1 {name=l177 lab=OUT}
C {lab_pin.sym} 1620 -460 0 0 {name=l178 lab=QB}
C {lab_pin.sym} 1660 -490 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1660 -460 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -340 0 0 {name=MON
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 -370 0 1 {name=l181 lab=OUT}
C {lab_pin.sym} 1620 -340 0 0 {name=l182 lab=QB}
C {lab_pin.sym} 1660 -310 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1660 -340 0 1 {name=l184 lab=VSS}
