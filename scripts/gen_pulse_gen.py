#!/usr/bin/env python3
"""Types out xschem/pulse_gen.sch."""

import json
from pathlib import Path

from xschem_grid import emit, fet

P = dict(Wref=2, Lref=4, Nmir=64, Wu=3.18, Lu=1.0, Wb=0.5, Wsn=6.0, Wsp=2.0, Wpre=24, Wdn=0.7, Wdp=4, Ldet=0.2, Wsr=20,
         Wnp=8, Wnn=2, trim=[1, 1, 1.18, 1.28])
ports = [("TRIG", "in"), ("CODE[3:0]", "in"), ("IREF", "in"), ("PULSE", "out"), ("VDD", "inout"), ("VSS", "inout")]
d = []
d.append(fet("nfet", "MREF", "IREF", "IREF", "VSS", "VSS", P["Wref"], L=P["Lref"], nf=1,
             note="mirror reference, long (L 4) so Vov is about 0.4 V: width sigma from mirror mismatch about 0.6%"))
d.append(fet("nfet", "MMIR", "MD", "IREF", "VSS", "VSS", P["Wref"] * P["Nmir"], L=P["Lref"], nf=P["Nmir"] // 2,
             note="mirror output, %d times MREF: ramp current about %d uA" % (P["Nmir"], 10 * P["Nmir"])))
d.append(fet("nfet", "MSR", "RAMP", "T2", "MD", "VSS", P["Wsr"], nf=4, note="steers the mirror current into the ramp while TRIG is high"))
d.append(fet("nfet", "MSD", "VDD", "T1", "MD", "VSS", P["Wsr"], nf=4, note="steers it to VDD while TRIG is low, so MD and the mirror gate stay put"))
d.append(fet("pfet", "MPRE", "RAMP", "T2", "VDD", "VDD", P["Wpre"], nf=4, note="precharges the ramp (code 15, from 0 V) to VDD within the 1 ns low phase"))
d.append(fet("nfet", "MCB", "VSS", "RAMP", "VSS", "VSS", P["Wb"], L=P["Lu"], nf=1,
             note="base ramp capacitor (nfet gate, inverted over the ramp's range): sets code 0"))
for i in range(4):
    w = P["Wu"] * 2 ** i * P["trim"][i]
    n = max(1, 2 ** i // 2)
    d.append(fet("nfet", "MC%d" % i, "VSS", "CK%d" % i, "VSS", "VSS", round(w, 3), L=P["Lu"], nf=n,
                 note="%d unit gate capacitors (%g by %g um, times %g for the superlinear ramp) for CODE[%d]" % (2 ** i, P["Wu"], P["Lu"], P["trim"][i], i)))
    d.append(fet("nfet", "MSN%d" % i, "RAMP", "CODE[%d]" % i, "CK%d" % i, "VSS", round(P["Wsn"] * 2 ** i, 3), nf=n,
                 note="transmission gate, nfet half (passes the low end of the ramp); width in proportion to the bit"))
    d.append(fet("pfet", "MSP%d" % i, "RAMP", "CB%d" % i, "CK%d" % i, "VDD", round(P["Wsp"] * 2 ** i, 3), nf=n,
                 note="transmission gate, pfet half (passes the top of the ramp)"))
    d.append(fet("pfet", "MKP%d" % i, "CK%d" % i, "CODE[%d]" % i, "VDD", "VDD", 1, note="holds an unused capacitor at VDD, so a bit newly switched on starts precharged"))
    d.append(fet("pfet", "MIP%d" % i, "CB%d" % i, "CODE[%d]" % i, "VDD", "VDD", 1, note="CB = not CODE (static)"))
    d.append(fet("nfet", "MIN%d" % i, "CB%d" % i, "CODE[%d]" % i, "VSS", "VSS", 0.5, note=""))
d.append(fet("pfet", "MDP", "D1", "RAMP", "VDD", "VDD", P["Wdp"], L=P["Ldet"], nf=1, note="detector pull-up: trips about 1 V below VDD at every supply (the pfet threshold sets it), sized above logic for a threshold sigma of a few mV"))
d.append(fet("nfet", "MDN", "D1", "RAMP", "VSS", "VSS", P["Wdn"], L=P["Ldet"], nf=1, note="detector pull-down"))
d.append(fet("pfet", "MT1P", "T1", "TRIG", "VDD", "VDD", 4, note="T1 = not TRIG (drives T2 and its replica)"))
d.append(fet("nfet", "MT1N", "T1", "TRIG", "VSS", "VSS", 2, note=""))
d.append(fet("pfet", "MT2P", "T2", "T1", "VDD", "VDD", 4, note="T2 = TRIG: starts the ramp"))
d.append(fet("nfet", "MT2N", "T2", "T1", "VSS", "VSS", 2, note=""))
# rising-edge path: a replica of T2, the ramp switch and the detector, stepped instead of ramped
d.append(fet("pfet", "MRTP", "T2R", "T1", "VDD", "VDD", 4, note="replica of T2, with the same load"))
d.append(fet("nfet", "MRTN", "T2R", "T1", "VSS", "VSS", 2, note=""))
d.append(fet("nfet", "MRSW", "RR", "T2R", "VSS", "VSS", P["Wsr"], nf=4, note="replica ramp switch: steps RR down at once (load of T2R like MSR)"))
d.append(fet("pfet", "MRPR", "RR", "T2R", "VDD", "VDD", P["Wpre"], nf=4, note="replica precharge (load of T2R like MPRE)"))
d.append(fet("pfet", "MRDP", "DR", "RR", "VDD", "VDD", P["Wdp"], L=P["Ldet"], nf=1, note="replica detector, sized and loaded like MDP and MDN"))
d.append(fet("nfet", "MRDN", "DR", "RR", "VSS", "VSS", P["Wdn"], L=P["Ldet"], nf=1, note=""))
# merge: P0B = NAND3(TRIG, DR, D1B); TRIG ends the pulse at once when TRIG falls, so the recharging ramp cannot re-pulse
for tag, src in (("D", "D1"), ("R", "DR")):
    # two small inverters after each detector (light load: the detector swings as soon as the ramp passes its threshold)
    d.append(fet("pfet", "MA%sP" % tag, src + "A", src, "VDD", "VDD", 1.4, note="detector's second stage, small so the first is lightly loaded" if tag == "D" else "replica of it"))
    d.append(fet("nfet", "MA%sN" % tag, src + "A", src, "VSS", "VSS", 0.7, note=""))
    d.append(fet("pfet", "MB%sP" % tag, src + "B", src + "A", "VDD", "VDD", 4, note=""))
    d.append(fet("nfet", "MB%sN" % tag, src + "B", src + "A", "VSS", "VSS", 2, note=""))
d.append(fet("pfet", "MIDP", "D1C", "D1B", "VDD", "VDD", 6, nf=2, note="D1C = not D1B: the falling-edge event into the NAND"))
d.append(fet("nfet", "MIDN", "D1C", "D1B", "VSS", "VSS", 3, note=""))
d.append(fet("nfet", "MGN1", "P0B", "DRB", "NA", "VSS", 6, nf=2, note="NAND3 of DRB (starts the pulse), D1C (ends it) and TRIG (guard)"))
d.append(fet("nfet", "MGN2", "NA", "D1C", "NC", "VSS", 6, nf=2, note=""))
d.append(fet("nfet", "MGN3", "NC", "TRIG", "VSS", "VSS", 6, nf=2, note=""))
d.append(fet("pfet", "MGP1", "P0B", "DRB", "VDD", "VDD", 3, note=""))
d.append(fet("pfet", "MGP2", "P0B", "D1C", "VDD", "VDD", 6, nf=2, note="ends the pulse"))
d.append(fet("pfet", "MGP3", "P0B", "TRIG", "VDD", "VDD", 2, note=""))
d.append(fet("pfet", "MB1P", "P1", "P0B", "VDD", "VDD", 6, nf=2, note="output buffer, three inverters, for 16 wl_driver inputs"))
d.append(fet("nfet", "MB1N", "P1", "P0B", "VSS", "VSS", 3, nf=1, note=""))
d.append(fet("pfet", "MB2P", "P2", "P1", "VDD", "VDD", 20, nf=4, note=""))
d.append(fet("nfet", "MB2N", "P2", "P1", "VSS", "VSS", 10, nf=2, note=""))
d.append(fet("pfet", "MB3P", "PULSE", "P2", "VDD", "VDD", 60, nf=12, note=""))
d.append(fet("nfet", "MB3N", "PULSE", "P2", "VSS", "VSS", 30, nf=6, note=""))
notes = ["pulse_gen: current-starved one-shot. The mirror (IREF) discharges RAMP from VDD; the code adds binary",
         "nfet gate capacitors through transmission gates; the detector inverter (trips about 0.95 V below VDD) ends the pulse.",
         "PULSE = TRIG and DR and not D1; DR rises through a replica of the ramp path (stepped), so both edges share their gate delays. Sizes: %s" % json.dumps(P)]
emit(str(Path(__file__).resolve().parent.parent / "xschem" / "pulse_gen.sch"), ports, d, notes, generator="gen_pulse_gen.py")
