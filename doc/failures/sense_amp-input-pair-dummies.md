# sense_amp: input pair dummies on DN

The input pair is one strip in the order A B B A with DN at both ends, so a dummy gate
drawn in the strip shares a DN region. We first tied each dummy's gate to VSS, with its
source and drain both on DN. LVS failed: `signoff run signoff/ml8.toml --only drc,lvs`
found 13 nMOS devices in the layout against 12 in the schematic, the extra one on VSS by
its gate, and left DN and DP unmatched. Signoff's LVS did not drop a dummy whose gate
is on another net than its source and drain.

With the gates tied to DN as well, LVS passed, but the extracted cell no longer worked
as a comparator. The sense offset deck, run in plain ngspice at tt with
`build/extracted/sense_amp.spice` in place of the schematic, could not bracket the
offset within 50 mV: the output stayed low with INP 100 mV above INN and went high only
at 200 mV. The two dummies hung their gate and junction capacitance on DN and on
nothing else. With the dummies deleted from that netlist the output followed a 50 mV
input again, and with their junctions zeroed but their gates kept it still did not.

The dummies now sit on diffusions of their own, 0.27 um from each end of the strip,
with source, drain and gate on VSS. LVS drops them as shorted devices and passes, and
the same ngspice run gave an offset of +42 mV, whose causes are in the note "sense_amp:
systematic offset of the drawn cell".
