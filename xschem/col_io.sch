v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=DATA}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=CARE}
C {devices/iopin.sym} -400 -740 0 0 {name=p3 lab=WEN}
C {devices/iopin.sym} -400 -710 0 0 {name=p4 lab=BLPRE_B}
C {devices/iopin.sym} -400 -680 0 0 {name=p5 lab=SAE_BL}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=BLX}
C {devices/iopin.sym} -400 -620 0 0 {name=p7 lab=BLXB}
C {devices/iopin.sym} -400 -590 0 0 {name=p8 lab=BLY}
C {devices/iopin.sym} -400 -560 0 0 {name=p9 lab=BLYB}
C {devices/iopin.sym} -400 -530 0 0 {name=p10 lab=RX}
C {devices/iopin.sym} -400 -500 0 0 {name=p11 lab=RY}
C {devices/iopin.sym} -400 -470 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -440 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPWENB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l2 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l3 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNWENB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 10 0 0 {name=l5 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 110 0 0 {name=MPDATAB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 80 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 110 0 0 {name=l10 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 20 140 0 0 {name=l11 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 20 110 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 190 0 0 {name=MNDATAB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 160 0 0 {name=l13 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} -20 190 0 0 {name=l14 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 20 220 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 190 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPADXB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=CARE}
C {devices/lab_pin.sym} 20 290 0 0 {name=l19 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 260 0 0 {name=MPBDXB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 140 230 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 260 0 0 {name=l22 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 140 290 0 0 {name=l23 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 140 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MNADXB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 310 0 0 {name=l25 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} -20 340 0 0 {name=l26 sig_type=std_logic lab=CARE}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=DXB_S}
C {devices/lab_pin.sym} 20 340 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 340 0 0 {name=MNBDXB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 140 310 0 0 {name=l29 sig_type=std_logic lab=DXB_S}
C {devices/lab_pin.sym} 100 340 0 0 {name=l30 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 140 370 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 340 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 410 0 0 {name=MPADYB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 380 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 410 0 0 {name=l34 sig_type=std_logic lab=CARE}
C {devices/lab_pin.sym} 20 440 0 0 {name=l35 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 20 410 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 410 0 0 {name=MPBDYB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 140 380 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 410 0 0 {name=l38 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 140 440 0 0 {name=l39 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 140 410 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 490 0 0 {name=MNADYB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 460 0 0 {name=l41 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} -20 490 0 0 {name=l42 sig_type=std_logic lab=CARE}
C {devices/lab_pin.sym} 20 520 0 0 {name=l43 sig_type=std_logic lab=DYB_S}
C {devices/lab_pin.sym} 20 490 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 490 0 0 {name=MNBDYB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 140 460 0 0 {name=l45 sig_type=std_logic lab=DYB_S}
C {devices/lab_pin.sym} 100 490 0 0 {name=l46 sig_type=std_logic lab=DATAB}
C {devices/lab_pin.sym} 140 520 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 490 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPDX
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 530 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 560 0 0 {name=l50 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 20 590 0 0 {name=l51 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 20 560 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNDX
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 610 0 0 {name=l53 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} -20 640 0 0 {name=l54 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 20 670 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 640 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 710 0 0 {name=MPDY
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 680 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 710 0 0 {name=l58 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 20 740 0 0 {name=l59 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 20 710 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 790 0 0 {name=MNDY
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 760 0 0 {name=l61 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} -20 790 0 0 {name=l62 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 20 820 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 790 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MPAUBLX
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 830 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 860 0 0 {name=l66 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 890 0 0 {name=l67 sig_type=std_logic lab=UP_BLX}
C {devices/lab_pin.sym} 20 860 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 860 0 0 {name=MPBUBLX
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 140 830 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 860 0 0 {name=l70 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 140 890 0 0 {name=l71 sig_type=std_logic lab=UP_BLX}
C {devices/lab_pin.sym} 140 860 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MNAUBLX
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 910 0 0 {name=l73 sig_type=std_logic lab=UP_BLX}
C {devices/lab_pin.sym} -20 940 0 0 {name=l74 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 970 0 0 {name=l75 sig_type=std_logic lab=UBLX_S}
C {devices/lab_pin.sym} 20 940 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 940 0 0 {name=MNBUBLX
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 140 910 0 0 {name=l77 sig_type=std_logic lab=UBLX_S}
C {devices/lab_pin.sym} 100 940 0 0 {name=l78 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 140 970 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 940 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1010 0 0 {name=MPADBLX
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 980 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1010 0 0 {name=l82 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l83 sig_type=std_logic lab=DBLX_S}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 1010 0 0 {name=MPBDBLX
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 140 980 0 0 {name=l85 sig_type=std_logic lab=DBLX_S}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l86 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l87 sig_type=std_logic lab=DN_BLX}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1090 0 0 {name=MNADBLX
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 1060 0 0 {name=l89 sig_type=std_logic lab=DN_BLX}
C {devices/lab_pin.sym} -20 1090 0 0 {name=l90 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1090 0 0 {name=MNBDBLX
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 140 1060 0 0 {name=l93 sig_type=std_logic lab=DN_BLX}
C {devices/lab_pin.sym} 100 1090 0 0 {name=l94 sig_type=std_logic lab=DX}
C {devices/lab_pin.sym} 140 1120 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1090 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MPWBLX
L=0.15
W=6.0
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
C {devices/lab_pin.sym} 20 1130 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l98 sig_type=std_logic lab=UP_BLX}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l99 sig_type=std_logic lab=BLX}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=MNWBLX
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 20 1210 0 0 {name=l101 sig_type=std_logic lab=BLX}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l102 sig_type=std_logic lab=DN_BLX}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1310 0 0 {name=MPAUBLXB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 1280 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1310 0 0 {name=l106 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l107 sig_type=std_logic lab=UP_BLXB}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 1310 0 0 {name=MPBUBLXB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 140 1280 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1310 0 0 {name=l110 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 140 1340 0 0 {name=l111 sig_type=std_logic lab=UP_BLXB}
C {devices/lab_pin.sym} 140 1310 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1390 0 0 {name=MNAUBLXB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 1360 0 0 {name=l113 sig_type=std_logic lab=UP_BLXB}
C {devices/lab_pin.sym} -20 1390 0 0 {name=l114 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l115 sig_type=std_logic lab=UBLXB_S}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1390 0 0 {name=MNBUBLXB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 140 1360 0 0 {name=l117 sig_type=std_logic lab=UBLXB_S}
C {devices/lab_pin.sym} 100 1390 0 0 {name=l118 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 140 1420 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1390 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=MPADBLXB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 1430 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l122 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l123 sig_type=std_logic lab=DBLXB_S}
C {devices/lab_pin.sym} 20 1460 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 1460 0 0 {name=MPBDBLXB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 140 1430 0 0 {name=l125 sig_type=std_logic lab=DBLXB_S}
C {devices/lab_pin.sym} 100 1460 0 0 {name=l126 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 140 1490 0 0 {name=l127 sig_type=std_logic lab=DN_BLXB}
C {devices/lab_pin.sym} 140 1460 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNADBLXB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 1510 0 0 {name=l129 sig_type=std_logic lab=DN_BLXB}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l130 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1540 0 0 {name=MNBDBLXB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 140 1510 0 0 {name=l133 sig_type=std_logic lab=DN_BLXB}
C {devices/lab_pin.sym} 100 1540 0 0 {name=l134 sig_type=std_logic lab=DXB}
C {devices/lab_pin.sym} 140 1570 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1540 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1610 0 0 {name=MPWBLXB
L=0.15
W=6.0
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
C {devices/lab_pin.sym} 20 1580 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1610 0 0 {name=l138 sig_type=std_logic lab=UP_BLXB}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l139 sig_type=std_logic lab=BLXB}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1690 0 0 {name=MNWBLXB
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 20 1660 0 0 {name=l141 sig_type=std_logic lab=BLXB}
C {devices/lab_pin.sym} -20 1690 0 0 {name=l142 sig_type=std_logic lab=DN_BLXB}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPAUBLY
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 1730 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l146 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l147 sig_type=std_logic lab=UP_BLY}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 1760 0 0 {name=MPBUBLY
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 140 1730 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1760 0 0 {name=l150 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 140 1790 0 0 {name=l151 sig_type=std_logic lab=UP_BLY}
C {devices/lab_pin.sym} 140 1760 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=MNAUBLY
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 1810 0 0 {name=l153 sig_type=std_logic lab=UP_BLY}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l154 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l155 sig_type=std_logic lab=UBLY_S}
C {devices/lab_pin.sym} 20 1840 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 1840 0 0 {name=MNBUBLY
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 140 1810 0 0 {name=l157 sig_type=std_logic lab=UBLY_S}
C {devices/lab_pin.sym} 100 1840 0 0 {name=l158 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 140 1870 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 1840 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=MPADBLY
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 320 -70 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l162 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l163 sig_type=std_logic lab=DBLY_S}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -40 0 0 {name=MPBDBLY
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 440 -70 0 0 {name=l165 sig_type=std_logic lab=DBLY_S}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l166 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 440 -10 0 0 {name=l167 sig_type=std_logic lab=DN_BLY}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MNADBLY
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 320 10 0 0 {name=l169 sig_type=std_logic lab=DN_BLY}
C {devices/lab_pin.sym} 280 40 0 0 {name=l170 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 320 70 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 40 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 40 0 0 {name=MNBDBLY
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 440 10 0 0 {name=l173 sig_type=std_logic lab=DN_BLY}
C {devices/lab_pin.sym} 400 40 0 0 {name=l174 sig_type=std_logic lab=DY}
C {devices/lab_pin.sym} 440 70 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 40 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 110 0 0 {name=MPWBLY
L=0.15
W=6.0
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
C {devices/lab_pin.sym} 320 80 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 110 0 0 {name=l178 sig_type=std_logic lab=UP_BLY}
C {devices/lab_pin.sym} 320 140 0 0 {name=l179 sig_type=std_logic lab=BLY}
C {devices/lab_pin.sym} 320 110 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 190 0 0 {name=MNWBLY
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 320 160 0 0 {name=l181 sig_type=std_logic lab=BLY}
C {devices/lab_pin.sym} 280 190 0 0 {name=l182 sig_type=std_logic lab=DN_BLY}
C {devices/lab_pin.sym} 320 220 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 190 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPAUBLYB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 320 230 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 260 0 0 {name=l186 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 320 290 0 0 {name=l187 sig_type=std_logic lab=UP_BLYB}
C {devices/lab_pin.sym} 320 260 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MPBUBLYB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 440 230 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 260 0 0 {name=l190 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 440 290 0 0 {name=l191 sig_type=std_logic lab=UP_BLYB}
C {devices/lab_pin.sym} 440 260 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=MNAUBLYB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 320 310 0 0 {name=l193 sig_type=std_logic lab=UP_BLYB}
C {devices/lab_pin.sym} 280 340 0 0 {name=l194 sig_type=std_logic lab=WEN}
C {devices/lab_pin.sym} 320 370 0 0 {name=l195 sig_type=std_logic lab=UBLYB_S}
C {devices/lab_pin.sym} 320 340 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 340 0 0 {name=MNBUBLYB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 440 310 0 0 {name=l197 sig_type=std_logic lab=UBLYB_S}
C {devices/lab_pin.sym} 400 340 0 0 {name=l198 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 440 370 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 340 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 410 0 0 {name=MPADBLYB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 320 380 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 410 0 0 {name=l202 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 320 440 0 0 {name=l203 sig_type=std_logic lab=DBLYB_S}
C {devices/lab_pin.sym} 320 410 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 410 0 0 {name=MPBDBLYB
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 440 380 0 0 {name=l205 sig_type=std_logic lab=DBLYB_S}
C {devices/lab_pin.sym} 400 410 0 0 {name=l206 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 440 440 0 0 {name=l207 sig_type=std_logic lab=DN_BLYB}
C {devices/lab_pin.sym} 440 410 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 490 0 0 {name=MNADBLYB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 320 460 0 0 {name=l209 sig_type=std_logic lab=DN_BLYB}
C {devices/lab_pin.sym} 280 490 0 0 {name=l210 sig_type=std_logic lab=WENB}
C {devices/lab_pin.sym} 320 520 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 490 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 490 0 0 {name=MNBDBLYB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 440 460 0 0 {name=l213 sig_type=std_logic lab=DN_BLYB}
C {devices/lab_pin.sym} 400 490 0 0 {name=l214 sig_type=std_logic lab=DYB}
C {devices/lab_pin.sym} 440 520 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 490 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MPWBLYB
L=0.15
W=6.0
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
C {devices/lab_pin.sym} 320 530 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 560 0 0 {name=l218 sig_type=std_logic lab=UP_BLYB}
C {devices/lab_pin.sym} 320 590 0 0 {name=l219 sig_type=std_logic lab=BLYB}
C {devices/lab_pin.sym} 320 560 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=MNWBLYB
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 320 610 0 0 {name=l221 sig_type=std_logic lab=BLYB}
C {devices/lab_pin.sym} 280 640 0 0 {name=l222 sig_type=std_logic lab=DN_BLYB}
C {devices/lab_pin.sym} 320 670 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 640 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MPREBLX
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 320 720 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 750 0 0 {name=l226 sig_type=std_logic lab=BLPRE_B}
C {devices/lab_pin.sym} 320 780 0 0 {name=l227 sig_type=std_logic lab=BLX}
C {devices/lab_pin.sym} 320 750 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPREBLXB
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 320 870 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l230 sig_type=std_logic lab=BLPRE_B}
C {devices/lab_pin.sym} 320 930 0 0 {name=l231 sig_type=std_logic lab=BLXB}
C {devices/lab_pin.sym} 320 900 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1050 0 0 {name=MPREBLY
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 320 1020 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l234 sig_type=std_logic lab=BLPRE_B}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l235 sig_type=std_logic lab=BLY}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPREBLYB
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 320 1170 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l238 sig_type=std_logic lab=BLPRE_B}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l239 sig_type=std_logic lab=BLYB}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1350 0 0 {name=MEQBLX
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 320 1320 0 0 {name=l241 sig_type=std_logic lab=BLXB}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l242 sig_type=std_logic lab=BLPRE_B}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l243 sig_type=std_logic lab=BLX}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MEQBLY
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 320 1470 0 0 {name=l245 sig_type=std_logic lab=BLYB}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l246 sig_type=std_logic lab=BLPRE_B}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l247 sig_type=std_logic lab=BLY}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {sense_amp.sym} 1400 -300 0 0 {name=SAX}
C {devices/lab_pin.sym} 1360 -320 0 0 {name=l249 sig_type=std_logic lab=BLX}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l250 sig_type=std_logic lab=BLXB}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l251 sig_type=std_logic lab=SAE_BL}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l252 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1400 -350 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -250 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sense_amp.sym} 1700 -300 0 0 {name=SAY}
C {devices/lab_pin.sym} 1660 -320 0 0 {name=l255 sig_type=std_logic lab=BLY}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l256 sig_type=std_logic lab=BLYB}
C {devices/lab_pin.sym} 1660 -280 0 0 {name=l257 sig_type=std_logic lab=SAE_BL}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l258 sig_type=std_logic lab=RY}
C {devices/lab_pin.sym} 1700 -350 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {Write drivers pfet 6.0/0.15, nfet 3.0/0.15: each bitline forced to a rail through 16 rows well inside the write pulse, a few times stronger than the cell access device.} -400 -1000 0 0 0.25 0.25 {}
T {Pull-up gate NAND(WEN, value), pull-down gate NOR(WENB, value): both devices off while WEN is low, so the bitlines float for reads.} -400 -970 0 0 0.25 0.25 {}
T {Logic gates nfet 0.84/0.15, pfet 1.26/0.15.} -400 -940 0 0 0.25 0.25 {}
T {Precharge pfets 2.0/0.15 and equalisers 1.0/0.15 on BLPRE_B low.} -400 -910 0 0 0.25 0.25 {}
