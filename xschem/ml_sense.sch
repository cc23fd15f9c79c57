v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 -900 0 0 {name=p1 lab=ML}
C {ipin.sym} 60 -860 0 0 {name=p2 lab=PRE_B}
C {ipin.sym} 60 -820 0 0 {name=p3 lab=SAE_ML}
C {ipin.sym} 60 -780 0 0 {name=p4 lab=VREF}
C {opin.sym} 60 -740 0 0 {name=p5 lab=MATCH}
C {iopin.sym} 60 -700 0 0 {name=p6 lab=VDD}
C {iopin.sym} 60 -660 0 0 {name=p7 lab=VSS}
T {Matchline precharge, conditional keeper and sense amplifier} 200 -1000 0 0 0.3 0.3 {}
T {Precharge W 1.5 restores about 60 fF of matchline well inside the low half of the clock} 200 -960 0 0 0.25 0.25 {}
T {Keeper L 1 is weak on purpose, it must lose to one compare stack by more than 3 to 1 at sf_cold} 200 -930 0 0 0.25 0.25 {}
T {The feedback inverter turns the keeper off once the matchline has fallen past about half VDD} 200 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MPRE
W=1.5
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
C {lab_pin.sym} 320 -730 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -700 0 0 {name=l2 lab=PRE_B}
C {lab_pin.sym} 320 -670 0 1 {name=l3 lab=ML}
C {lab_pin.sym} 320 -700 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -700 0 0 {name=MKEEP
W=0.42
L=1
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
C {lab_pin.sym} 480 -730 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 -700 0 0 {name=l6 lab=KEEP_B}
C {lab_pin.sym} 480 -670 0 1 {name=l7 lab=ML}
C {lab_pin.sym} 480 -700 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -700 0 0 {name=MFBP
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
C {lab_pin.sym} 640 -730 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 600 -700 0 0 {name=l10 lab=ML}
C {lab_pin.sym} 640 -670 0 1 {name=l11 lab=KEEP_B}
C {lab_pin.sym} 640 -700 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 -580 0 0 {name=MFBN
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
C {lab_pin.sym} 640 -610 0 1 {name=l13 lab=KEEP_B}
C {lab_pin.sym} 600 -580 0 0 {name=l14 lab=ML}
C {lab_pin.sym} 640 -550 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 640 -580 0 1 {name=l16 lab=VSS}
C {sense_amp.sym} 900 -650 0 0 {name=sa}
C {lab_pin.sym} 860 -670 0 1 {name=l17 lab=ML}
C {lab_pin.sym} 860 -650 0 1 {name=l18 lab=VREF}
C {lab_pin.sym} 860 -630 0 1 {name=l19 lab=SAE_ML}
C {lab_pin.sym} 940 -650 0 1 {name=l20 lab=MATCH}
C {lab_pin.sym} 900 -700 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 900 -600 0 1 {name=l22 lab=VSS}
