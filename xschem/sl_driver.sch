v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -900 0 0 {name=p1 lab=KEY}
C {ipin.sym} 60 -860 0 0 {name=p2 lab=MASK}
C {ipin.sym} 60 -820 0 0 {name=p3 lab=SEN}
C {opin.sym} 60 -780 0 0 {name=p4 lab=SL}
C {opin.sym} 60 -740 0 0 {name=p5 lab=SLB}
C {iopin.sym} 60 -700 0 0 {name=p6 lab=VDD}
C {iopin.sym} 60 -660 0 0 {name=p7 lab=VSS}
T {SL = SEN and not MASK and KEY, SLB = SEN and not MASK and not KEY} 200 -1000 0 0 0.3 0.3 {}
T {KEY and MASK settle before SEN, so the NOR gates are off the timing path and SEN meets only a two-high NAND} 200 -960 0 0 0.25 0.25 {}
T {SEN is buffered here because it is shared by 17 drivers, so each driver puts only 1.3 um of gate on it} 200 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MEP1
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
C {lab_pin.sym} 1220 -1030 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 1180 -1000 0 0 {name=l2 lab=SEN}
C {lab_pin.sym} 1220 -970 0 1 {name=l3 lab=SEN_B}
C {lab_pin.sym} 1220 -1000 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=MEN1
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
C {lab_pin.sym} 1220 -930 0 1 {name=l5 lab=SEN_B}
C {lab_pin.sym} 1180 -900 0 0 {name=l6 lab=SEN}
C {lab_pin.sym} 1220 -870 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1220 -900 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -1000 0 0 {name=MEP2
W=4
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
C {lab_pin.sym} 1340 -1030 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1300 -1000 0 0 {name=l10 lab=SEN_B}
C {lab_pin.sym} 1340 -970 0 1 {name=l11 lab=SEN_LOCAL}
C {lab_pin.sym} 1340 -1000 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -900 0 0 {name=MEN2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 -930 0 1 {name=l13 lab=SEN_LOCAL}
C {lab_pin.sym} 1300 -900 0 0 {name=l14 lab=SEN_B}
C {lab_pin.sym} 1340 -870 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1340 -900 0 1 {name=l16 lab=VSS}
T {Output stage W 12 over 5 drives 17 compare gates and 18 fF of wire (about 45 fF) with edges under 100 ps at the far row} 200 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MKP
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
C {lab_pin.sym} 320 -730 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -700 0 0 {name=l18 lab=KEY}
C {lab_pin.sym} 320 -670 0 1 {name=l19 lab=KEYB}
C {lab_pin.sym} 320 -700 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MKN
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
C {lab_pin.sym} 320 -630 0 1 {name=l21 lab=KEYB}
C {lab_pin.sym} 280 -600 0 0 {name=l22 lab=KEY}
C {lab_pin.sym} 320 -570 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -600 0 1 {name=l24 lab=VSS}
T {enables} 440 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -700 0 0 {name=MTP1
W=1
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
C {lab_pin.sym} 480 -730 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 440 -700 0 0 {name=l26 lab=MASK}
C {lab_pin.sym} 480 -670 0 1 {name=l27 lab=TRUEM}
C {lab_pin.sym} 480 -700 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -600 0 0 {name=MTP2
W=1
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
C {lab_pin.sym} 480 -630 0 1 {name=l29 lab=TRUEM}
C {lab_pin.sym} 440 -600 0 0 {name=l30 lab=KEYB}
C {lab_pin.sym} 480 -570 0 1 {name=l31 lab=ENTRUE}
C {lab_pin.sym} 480 -600 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 -500 0 0 {name=MTN1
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
C {lab_pin.sym} 600 -530 0 1 {name=l33 lab=ENTRUE}
C {lab_pin.sym} 560 -500 0 0 {name=l34 lab=MASK}
C {lab_pin.sym} 600 -470 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 600 -500 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MTN2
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
C {lab_pin.sym} 720 -530 0 1 {name=l37 lab=ENTRUE}
C {lab_pin.sym} 680 -500 0 0 {name=l38 lab=KEYB}
C {lab_pin.sym} 720 -470 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 -500 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -700 0 0 {name=MCP1
W=1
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
C {lab_pin.sym} 840 -730 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 800 -700 0 0 {name=l42 lab=MASK}
C {lab_pin.sym} 840 -670 0 1 {name=l43 lab=COMPM}
C {lab_pin.sym} 840 -700 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 -600 0 0 {name=MCP2
W=1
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
C {lab_pin.sym} 840 -630 0 1 {name=l45 lab=COMPM}
C {lab_pin.sym} 800 -600 0 0 {name=l46 lab=KEY}
C {lab_pin.sym} 840 -570 0 1 {name=l47 lab=ENCOMP}
C {lab_pin.sym} 840 -600 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 -500 0 0 {name=MCN1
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
C {lab_pin.sym} 960 -530 0 1 {name=l49 lab=ENCOMP}
C {lab_pin.sym} 920 -500 0 0 {name=l50 lab=MASK}
C {lab_pin.sym} 960 -470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 960 -500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -500 0 0 {name=MCN2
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
C {lab_pin.sym} 1080 -530 0 1 {name=l53 lab=ENCOMP}
C {lab_pin.sym} 1040 -500 0 0 {name=l54 lab=KEY}
C {lab_pin.sym} 1080 -470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1080 -500 0 1 {name=l56 lab=VSS}
T {SL side} 1180 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=MAP1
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
C {lab_pin.sym} 1220 -730 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 -700 0 0 {name=l58 lab=SEN_LOCAL}
C {lab_pin.sym} 1220 -670 0 1 {name=l59 lab=NTRUE}
C {lab_pin.sym} 1220 -700 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -700 0 0 {name=MAP2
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
C {lab_pin.sym} 1340 -730 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1300 -700 0 0 {name=l62 lab=ENTRUE}
C {lab_pin.sym} 1340 -670 0 1 {name=l63 lab=NTRUE}
C {lab_pin.sym} 1340 -700 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MAN1
W=4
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
C {lab_pin.sym} 1220 -590 0 1 {name=l65 lab=NTRUE}
C {lab_pin.sym} 1180 -560 0 0 {name=l66 lab=SEN_LOCAL}
C {lab_pin.sym} 1220 -530 0 1 {name=l67 lab=TRUE1}
C {lab_pin.sym} 1220 -560 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=MAN2
W=4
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
C {lab_pin.sym} 1220 -470 0 1 {name=l69 lab=TRUE1}
C {lab_pin.sym} 1180 -440 0 0 {name=l70 lab=ENTRUE}
C {lab_pin.sym} 1220 -410 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 -440 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -700 0 0 {name=MSLP
W=12
L=0.15
nf=4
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
C {lab_pin.sym} 1500 -730 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1460 -700 0 0 {name=l74 lab=NTRUE}
C {lab_pin.sym} 1500 -670 0 1 {name=l75 lab=SL}
C {lab_pin.sym} 1500 -700 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -560 0 0 {name=MSLN
W=5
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
C {lab_pin.sym} 1500 -590 0 1 {name=l77 lab=SL}
C {lab_pin.sym} 1460 -560 0 0 {name=l78 lab=NTRUE}
C {lab_pin.sym} 1500 -530 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1500 -560 0 1 {name=l80 lab=VSS}
T {SLB side} 1660 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -700 0 0 {name=MBP1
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
C {lab_pin.sym} 1700 -730 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1660 -700 0 0 {name=l82 lab=SEN_LOCAL}
C {lab_pin.sym} 1700 -670 0 1 {name=l83 lab=NCOMP}
C {lab_pin.sym} 1700 -700 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MBP2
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
C {lab_pin.sym} 1820 -730 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1780 -700 0 0 {name=l86 lab=ENCOMP}
C {lab_pin.sym} 1820 -670 0 1 {name=l87 lab=NCOMP}
C {lab_pin.sym} 1820 -700 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -560 0 0 {name=MBN1
W=4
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
C {lab_pin.sym} 1700 -590 0 1 {name=l89 lab=NCOMP}
C {lab_pin.sym} 1660 -560 0 0 {name=l90 lab=SEN_LOCAL}
C {lab_pin.sym} 1700 -530 0 1 {name=l91 lab=COMP1}
C {lab_pin.sym} 1700 -560 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -440 0 0 {name=MBN2
W=4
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
C {lab_pin.sym} 1700 -470 0 1 {name=l93 lab=COMP1}
C {lab_pin.sym} 1660 -440 0 0 {name=l94 lab=ENCOMP}
C {lab_pin.sym} 1700 -410 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 -440 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -700 0 0 {name=MSLBP
W=12
L=0.15
nf=4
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
C {lab_pin.sym} 1980 -730 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1940 -700 0 0 {name=l98 lab=NCOMP}
C {lab_pin.sym} 1980 -670 0 1 {name=l99 lab=SLB}
C {lab_pin.sym} 1980 -700 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -560 0 0 {name=MSLBN
W=5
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
C {lab_pin.sym} 1980 -590 0 1 {name=l101 lab=SLB}
C {lab_pin.sym} 1940 -560 0 0 {name=l102 lab=NCOMP}
C {lab_pin.sym} 1980 -530 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1980 -560 0 1 {name=l104 lab=VSS}
