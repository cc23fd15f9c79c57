v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -800 0 0 {name=p1 lab=TRIG}
C {devices/ipin.sym} -200 -760 0 0 {name=p2 lab=CODE[3:0]}
C {devices/ipin.sym} -200 -720 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -200 -680 0 0 {name=p4 lab=PULSE}
C {devices/iopin.sym} -200 -640 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -600 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MREF
L=4
W=2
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
C {devices/lab_pin.sym} 220 -830 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MREF: mirror reference, long (L 4) so Vov is about 0.4 V: width sigma from mirror mismatch about 0.6%} 160 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -800 0 0 {name=MMIR
L=4
W=128
nf=32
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
C {devices/lab_pin.sym} 480 -830 0 1 {name=l5 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 440 -800 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 -770 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -800 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MMIR: mirror output, 64 times MREF: ramp current about 640 uA} 420 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -800 0 0 {name=MSR
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 740 -830 0 1 {name=l9 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l10 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l11 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MSR: steers the mirror current into the ramp while TRIG is high} 680 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -800 0 0 {name=MSD
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 -800 0 0 {name=l14 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l15 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 1000 -800 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MSD: steers it to VDD while TRIG is low, so MD and the mirror gate stay put} 940 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=MPRE
L=0.15
W=24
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
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l17 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l18 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MPRE: precharges the ramp (code 15, from 0 V) to VDD within the 1 ns low phase} 1200 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -800 0 0 {name=MCB
L=1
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
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l22 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MCB: base ramp capacitor (nfet gate, inverted over the ramp's range): sets code 0} 1460 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -800 0 0 {name=MC0
L=1
W=3.18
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
C {devices/lab_pin.sym} 1780 -830 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -800 0 0 {name=l26 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} 1780 -770 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -800 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MC0: 1 unit gate capacitors (3.18 by 1 um, times 1 for the superlinear ramp) for CODE[0]} 1720 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -800 0 0 {name=MSN0
L=0.15
W=6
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
C {devices/lab_pin.sym} 2040 -830 0 1 {name=l29 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2000 -800 0 0 {name=l30 sig_type=std_logic lab=CODE[0]}
C {devices/lab_pin.sym} 2040 -770 0 1 {name=l31 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} 2040 -800 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MSN0: transmission gate, nfet half (passes the low end of the ramp); width in proportion to the bit} 1980 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MSP0
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 -570 0 1 {name=l33 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l34 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l35 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MSP0: transmission gate, pfet half (passes the top of the ramp)} 160 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -600 0 0 {name=MKP0
L=0.15
W=1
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
C {devices/lab_pin.sym} 480 -570 0 1 {name=l37 sig_type=std_logic lab=CK0}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l38 sig_type=std_logic lab=CODE[0]}
C {devices/lab_pin.sym} 480 -630 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MKP0: holds an unused capacitor at VDD, so a bit newly switched on starts precharged} 420 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -600 0 0 {name=MIP0
L=0.15
W=1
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
C {devices/lab_pin.sym} 740 -570 0 1 {name=l41 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l42 sig_type=std_logic lab=CODE[0]}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {MIP0: CB = not CODE (static)} 680 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -600 0 0 {name=MIN0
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
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l45 sig_type=std_logic lab=CB0}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l46 sig_type=std_logic lab=CODE[0]}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -600 0 0 {name=MC1
L=1
W=6.36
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
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l50 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MC1: 2 unit gate capacitors (3.18 by 1 um, times 1 for the superlinear ramp) for CODE[1]} 1200 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=MSN1
L=0.15
W=12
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
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l53 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l54 sig_type=std_logic lab=CODE[1]}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l55 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MSN1: transmission gate, nfet half (passes the low end of the ramp); width in proportion to the bit} 1460 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -600 0 0 {name=MSP1
L=0.15
W=4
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
C {devices/lab_pin.sym} 1780 -570 0 1 {name=l57 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l58 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l59 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MSP1: transmission gate, pfet half (passes the top of the ramp)} 1720 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -600 0 0 {name=MKP1
L=0.15
W=1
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
C {devices/lab_pin.sym} 2040 -570 0 1 {name=l61 sig_type=std_logic lab=CK1}
C {devices/lab_pin.sym} 2000 -600 0 0 {name=l62 sig_type=std_logic lab=CODE[1]}
C {devices/lab_pin.sym} 2040 -630 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 -600 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MKP1: holds an unused capacitor at VDD, so a bit newly switched on starts precharged} 1980 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MIP1
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 -370 0 1 {name=l65 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l66 sig_type=std_logic lab=CODE[1]}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MIP1: CB = not CODE (static)} 160 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -400 0 0 {name=MIN1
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
C {devices/lab_pin.sym} 480 -430 0 1 {name=l69 sig_type=std_logic lab=CB1}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l70 sig_type=std_logic lab=CODE[1]}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MC2
L=1
W=13.61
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
C {devices/lab_pin.sym} 740 -430 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l74 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MC2: 4 unit gate capacitors (3.18 by 1 um, times 1.07 for the superlinear ramp) for CODE[2]} 680 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -400 0 0 {name=MSN2
L=0.15
W=24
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
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l77 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l78 sig_type=std_logic lab=CODE[2]}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l79 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MSN2: transmission gate, nfet half (passes the low end of the ramp); width in proportion to the bit} 940 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -400 0 0 {name=MSP2
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 1260 -370 0 1 {name=l81 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l82 sig_type=std_logic lab=CB2}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l83 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MSP2: transmission gate, pfet half (passes the top of the ramp)} 1200 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MKP2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l85 sig_type=std_logic lab=CK2}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l86 sig_type=std_logic lab=CODE[2]}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MKP2: holds an unused capacitor at VDD, so a bit newly switched on starts precharged} 1460 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -400 0 0 {name=MIP2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1780 -370 0 1 {name=l89 sig_type=std_logic lab=CB2}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l90 sig_type=std_logic lab=CODE[2]}
C {devices/lab_pin.sym} 1780 -430 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {MIP2: CB = not CODE (static)} 1720 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -400 0 0 {name=MIN2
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
C {devices/lab_pin.sym} 2040 -430 0 1 {name=l93 sig_type=std_logic lab=CB2}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l94 sig_type=std_logic lab=CODE[2]}
C {devices/lab_pin.sym} 2040 -370 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MC3
L=1
W=27.984
nf=4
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l98 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MC3: 8 unit gate capacitors (3.18 by 1 um, times 1.1 for the superlinear ramp) for CODE[3]} 160 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MSN3
L=0.15
W=48
nf=4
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
C {devices/lab_pin.sym} 480 -230 0 1 {name=l101 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l102 sig_type=std_logic lab=CODE[3]}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l103 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MSN3: transmission gate, nfet half (passes the low end of the ramp); width in proportion to the bit} 420 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MSP3
L=0.15
W=16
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
C {devices/lab_pin.sym} 740 -170 0 1 {name=l105 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l106 sig_type=std_logic lab=CB3}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l107 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MSP3: transmission gate, pfet half (passes the top of the ramp)} 680 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=MKP3
L=0.15
W=1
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
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l109 sig_type=std_logic lab=CK3}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l110 sig_type=std_logic lab=CODE[3]}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MKP3: holds an unused capacitor at VDD, so a bit newly switched on starts precharged} 940 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MIP3
L=0.15
W=1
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
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l113 sig_type=std_logic lab=CB3}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l114 sig_type=std_logic lab=CODE[3]}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {MIP3: CB = not CODE (static)} 1200 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MIN3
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
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l117 sig_type=std_logic lab=CB3}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l118 sig_type=std_logic lab=CODE[3]}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=MDP
L=0.2
W=4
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
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l121 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l122 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {MDP: detector pull-up: trips about 1 V below VDD at every supply (the pfet threshold sets it), sized above logic for a threshold sigma of a few mV} 1720 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -200 0 0 {name=MDN
L=0.2
W=0.7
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
C {devices/lab_pin.sym} 2040 -230 0 1 {name=l125 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2000 -200 0 0 {name=l126 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 2040 -170 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -200 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MDN: detector pull-down} 1980 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MT1P
L=0.15
W=4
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l129 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l130 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {MT1P: T1 = not TRIG (drives T2 and its replica)} 160 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MT1N
L=0.15
W=2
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
C {devices/lab_pin.sym} 480 -30 0 1 {name=l133 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l134 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 480 30 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MT2P
L=0.15
W=4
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
C {devices/lab_pin.sym} 740 30 0 1 {name=l137 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l138 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {MT2P: T2 = TRIG: starts the ramp} 680 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MT2N
L=0.15
W=2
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
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l141 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 960 0 0 0 {name=l142 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MRTP
L=0.15
W=4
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
C {devices/lab_pin.sym} 1260 30 0 1 {name=l145 sig_type=std_logic lab=T2R}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l146 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {MRTP: replica of T2, with the same load} 1200 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MRTN
L=0.15
W=2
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l149 sig_type=std_logic lab=T2R}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l150 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MRSW
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l153 sig_type=std_logic lab=RR}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l154 sig_type=std_logic lab=T2R}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {MRSW: replica ramp switch: steps RR down at once (load of T2R like MSR)} 1720 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=MRPR
L=0.15
W=24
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
C {devices/lab_pin.sym} 2040 30 0 1 {name=l157 sig_type=std_logic lab=RR}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l158 sig_type=std_logic lab=T2R}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {MRPR: replica precharge (load of T2R like MPRE)} 1980 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MRDP
L=0.2
W=4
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
C {devices/lab_pin.sym} 220 230 0 1 {name=l161 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 180 200 0 0 {name=l162 sig_type=std_logic lab=RR}
C {devices/lab_pin.sym} 220 170 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {MRDP: replica detector, sized and loaded like MDP and MDN} 160 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MRDN
L=0.2
W=0.7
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
C {devices/lab_pin.sym} 480 170 0 1 {name=l165 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 440 200 0 0 {name=l166 sig_type=std_logic lab=RR}
C {devices/lab_pin.sym} 480 230 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MADP
L=0.15
W=1.4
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
C {devices/lab_pin.sym} 740 230 0 1 {name=l169 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 700 200 0 0 {name=l170 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 740 170 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 200 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {MADP: detector's second stage, small so the first is lightly loaded} 680 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MADN
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 1000 170 0 1 {name=l173 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 960 200 0 0 {name=l174 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MBDP
L=0.15
W=4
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
C {devices/lab_pin.sym} 1260 230 0 1 {name=l177 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l178 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MBDN
L=0.15
W=2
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
C {devices/lab_pin.sym} 1520 170 0 1 {name=l181 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l182 sig_type=std_logic lab=D1A}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MARP
L=0.15
W=1.4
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
C {devices/lab_pin.sym} 1780 230 0 1 {name=l185 sig_type=std_logic lab=DRA}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l186 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {MARP: replica of it} 1720 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MARN
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 2040 170 0 1 {name=l189 sig_type=std_logic lab=DRA}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l190 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MBRP
L=0.15
W=4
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
C {devices/lab_pin.sym} 220 430 0 1 {name=l193 sig_type=std_logic lab=DRB}
C {devices/lab_pin.sym} 180 400 0 0 {name=l194 sig_type=std_logic lab=DRA}
C {devices/lab_pin.sym} 220 370 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 400 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MBRN
L=0.15
W=2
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
C {devices/lab_pin.sym} 480 370 0 1 {name=l197 sig_type=std_logic lab=DRB}
C {devices/lab_pin.sym} 440 400 0 0 {name=l198 sig_type=std_logic lab=DRA}
C {devices/lab_pin.sym} 480 430 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 400 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MIDP
L=0.15
W=6
nf=2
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
C {devices/lab_pin.sym} 740 430 0 1 {name=l201 sig_type=std_logic lab=D1C}
C {devices/lab_pin.sym} 700 400 0 0 {name=l202 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 740 370 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 400 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {MIDP: D1C = not D1B: the falling-edge event into the NAND} 680 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MIDN
L=0.15
W=3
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
C {devices/lab_pin.sym} 1000 370 0 1 {name=l205 sig_type=std_logic lab=D1C}
C {devices/lab_pin.sym} 960 400 0 0 {name=l206 sig_type=std_logic lab=D1B}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MGN1
L=0.15
W=6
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
C {devices/lab_pin.sym} 1260 370 0 1 {name=l209 sig_type=std_logic lab=P0B}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l210 sig_type=std_logic lab=DRB}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l211 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {MGN1: NAND3 of DRB (starts the pulse), D1C (ends it) and TRIG (guard)} 1200 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MGN2
L=0.15
W=6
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
C {devices/lab_pin.sym} 1520 370 0 1 {name=l213 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l214 sig_type=std_logic lab=D1C}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l215 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=MGN3
L=0.15
W=6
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
C {devices/lab_pin.sym} 1780 370 0 1 {name=l217 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l218 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 400 0 0 {name=MGP1
L=0.15
W=3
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
C {devices/lab_pin.sym} 2040 430 0 1 {name=l221 sig_type=std_logic lab=P0B}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l222 sig_type=std_logic lab=DRB}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MGP2
L=0.15
W=6
nf=2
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
C {devices/lab_pin.sym} 220 630 0 1 {name=l225 sig_type=std_logic lab=P0B}
C {devices/lab_pin.sym} 180 600 0 0 {name=l226 sig_type=std_logic lab=D1C}
C {devices/lab_pin.sym} 220 570 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 600 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {MGP2: ends the pulse} 160 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MGP3
L=0.15
W=2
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
C {devices/lab_pin.sym} 480 630 0 1 {name=l229 sig_type=std_logic lab=P0B}
C {devices/lab_pin.sym} 440 600 0 0 {name=l230 sig_type=std_logic lab=TRIG}
C {devices/lab_pin.sym} 480 570 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 600 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MB1P
L=0.15
W=6
nf=2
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
C {devices/lab_pin.sym} 740 630 0 1 {name=l233 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 700 600 0 0 {name=l234 sig_type=std_logic lab=P0B}
C {devices/lab_pin.sym} 740 570 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 600 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {MB1P: output buffer, three inverters, for 16 wl_driver inputs} 680 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MB1N
L=0.15
W=3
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
C {devices/lab_pin.sym} 1000 570 0 1 {name=l237 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 960 600 0 0 {name=l238 sig_type=std_logic lab=P0B}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MB2P
L=0.15
W=20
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
C {devices/lab_pin.sym} 1260 630 0 1 {name=l241 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l242 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MB2N
L=0.15
W=10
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
C {devices/lab_pin.sym} 1520 570 0 1 {name=l245 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l246 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=MB3P
L=0.15
W=60
nf=12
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
C {devices/lab_pin.sym} 1780 630 0 1 {name=l249 sig_type=std_logic lab=PULSE}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l250 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MB3N
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 2040 570 0 1 {name=l253 sig_type=std_logic lab=PULSE}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l254 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 600 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {pulse_gen: current-starved one-shot. The mirror (IREF) discharges RAMP from VDD; the code adds binary} -200 -1200 0 0 0.25 0.25 {}
T {nfet gate capacitors through transmission gates; the detector inverter (trips about 0.95 V below VDD) ends the pulse.} -200 -1170 0 0 0.25 0.25 {}
T {PULSE = TRIG and DR and not D1; DR rises through a replica of the ramp path (stepped), so both edges share their gate delays. Sizes: {"Wref": 2, "Lref": 4, "Nmir": 64, "Wu": 3.18, "Lu": 1.0, "Wb": 0.5, "Wsn": 6.0, "Wsp": 2.0, "Wpre": 24, "Wdn": 0.7, "Wdp": 4, "Ldet": 0.2, "Wsr": 20, "Wnp": 8, "Wnn": 2, "trim": [1, 1, 1.07, 1.1]}} -200 -1140 0 0 0.25 0.25 {}
