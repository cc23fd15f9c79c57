v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -800 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -200 -760 0 0 {name=p2 lab=PULSE}
C {devices/opin.sym} -200 -720 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -200 -680 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -640 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MPS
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
C {devices/lab_pin.sym} 220 -770 0 1 {name=l1 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MPS: NAND2 pull-up on SEL, 8 um like MPP} 160 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -800 0 0 {name=MPP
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
C {devices/lab_pin.sym} 480 -770 0 1 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 440 -800 0 0 {name=l6 sig_type=std_logic lab=PULSE}
C {devices/lab_pin.sym} 480 -830 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -800 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MPP: NAND2 pull-up on PULSE, 8 um: NB rises (WL falls) as fast as the nfet stack pulls it down} 420 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -800 0 0 {name=MNP
L=0.15
W=4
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
C {devices/lab_pin.sym} 740 -830 0 1 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l10 sig_type=std_logic lab=PULSE}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l11 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MNP: NAND2 top nfet on PULSE (timed input next to the output), 4 um} 680 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -800 0 0 {name=MNS
L=0.15
W=4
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
C {devices/lab_pin.sym} 1000 -830 0 1 {name=l13 sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 960 -800 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -800 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MNS: NAND2 bottom nfet on SEL (static during the pulse), 4 um} 940 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=MPO
L=0.15
W=24
nf=8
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
C {devices/lab_pin.sym} 1260 -770 0 1 {name=l17 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=l18 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1260 -830 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MPO: output pull-up 24 um: 64 access gates and 115 um wire rise in about 56 ps (10-90, far cell, tt)} 1200 -750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -800 0 0 {name=MNO
L=0.15
W=8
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
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l21 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l22 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MNO: output pull-down 8 um: fall about 47 ps, rise and fall delays matched within 2 ps at tt} 1460 -750 0 0 0.15 0.15 {}
T {wl_driver: WL = SEL and PULSE (NAND2 then inverter).} -200 -1200 0 0 0.25 0.25 {}
T {Load: 64 access gates and about 115 um of wire (about 100 fF), edges under 60 ps at the far cell.} -200 -1170 0 0 0.25 0.25 {}
T {Rise and fall delays are matched so that the width gains no unshared delay here.} -200 -1140 0 0 0.25 0.25 {}
