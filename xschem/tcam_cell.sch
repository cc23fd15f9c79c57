v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=WL}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=BLX}
C {devices/iopin.sym} -400 -740 0 0 {name=p3 lab=BLXB}
C {devices/iopin.sym} -400 -710 0 0 {name=p4 lab=BLY}
C {devices/iopin.sym} -400 -680 0 0 {name=p5 lab=BLYB}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=SL}
C {devices/iopin.sym} -400 -620 0 0 {name=p7 lab=SLB}
C {devices/iopin.sym} -400 -590 0 0 {name=p8 lab=ML}
C {devices/iopin.sym} -400 -560 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -530 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPX
L=0.15
W=0.75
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
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MNX
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 20 -380 0 0 {name=l5 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l6 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MPXB
L=0.15
W=0.75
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
C {devices/lab_pin.sym} 220 -530 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l11 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MNXB
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 220 -380 0 0 {name=l13 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MAX
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 -530 0 0 {name=l17 sig_type=std_logic lab=BLX}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l18 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l19 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MAXB
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 -380 0 0 {name=l21 sig_type=std_logic lab=BLXB}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l22 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l23 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPY
L=0.15
W=0.75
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
C {devices/lab_pin.sym} 720 -530 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l26 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l27 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=MNY
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 720 -380 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l30 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MPYB
L=0.15
W=0.75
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
C {devices/lab_pin.sym} 920 -530 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l35 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=MNYB
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 920 -380 0 0 {name=l37 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l38 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MAY
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l41 sig_type=std_logic lab=BLY}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l42 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=MAYB
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1120 -380 0 0 {name=l45 sig_type=std_logic lab=BLYB}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l46 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l47 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1120 -350 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MDX
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 20 -180 0 0 {name=l49 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l50 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l51 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MSX
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 20 -80 0 0 {name=l53 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l54 sig_type=std_logic lab=SLB}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MDY
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 720 -180 0 0 {name=l57 sig_type=std_logic lab=ML}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l58 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l59 sig_type=std_logic lab=CY}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=MSY
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 720 -80 0 0 {name=l61 sig_type=std_logic lab=CY}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l62 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Pull-up pfets 0.75/0.15: they fight the access device in a write, so the cell and not the word-line edge sets the critical width. Sized on the drawn cell, whose storage wiring slows the write.} -400 -1000 0 0 0.25 0.25 {}
T {Pull-down nfets 1.2/0.15 over access 0.42/0.15: cell ratio 2.86 for the 1020 ps read stress at ff_hot.} -400 -970 0 0 0.25 0.25 {}
T {Access 0.42/0.15: weak against the pull-up, so its threshold moves the critical width (fs_hot is the slowest corner). Wider pull-ups pushed fs_hot toward half of code 10.} -400 -940 0 0 0.25 0.25 {}
T {Compare devices 0.5/0.15 (narrowed for search energy), data gate next to ML so a rising SL under a stored 0 shares no charge with ML.} -400 -910 0 0 0.25 0.25 {}
