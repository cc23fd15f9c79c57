v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist sense_amp"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 -40 -20 -30 -20 {}
L 4 -40 0 -30 0 {}
L 4 -40 20 -30 20 {}
L 4 30 0 40 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=INP dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=INN dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=SAE dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=OUT dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {sense_amp} -25 -5 0 0 0.2 0.2 {}
T {@name} -25 -35 0 0 0.15 0.15 {}
