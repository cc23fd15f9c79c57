# ml_sense's first drawing under Magic's full rules

The first drawing of ml_sense and sense_amp had errors of these kinds under Magic's full
rules, all fixed before the first signoff run:

- Diffusion contact to gate (licon.11) of 0.05 um in every 0.27 um end region, where
  the contact sat in the middle. End-region contacts now move 5 nm away from the gate,
  and their local interconnect widens to cover them.
- N-well overlap of the n-tap (diff/tap.10) at the cells' side edges, where the n-tap
  started 0.135 um from the edge. The n-tap is now 0.31 um wide, 0.185 um from the edge,
  with its contact 0.12 um inside its ends along y.
- Local interconnect spacing (li.3) in a 5 nm notch where the keeper-gate connection met
  the KEEP_B column of the inverter. The column now has the same edge as the contact
  region beneath it.

Drawing with the shared procs added two metal1 spacing errors (met1.2) of 0.13 um,
because their mcon pads are 0.29 um square: the contacts on metal1 tracks now leave the
pad out and use the track. Two copies mirrored about the VDD rail then had their n-taps
0.26 um apart (diff/tap.3), so the n-tap moved 5 nm down. After that, both cells pass
`signoff run signoff/ml8.toml --only drc,lvs`, and two copies mirrored about either
rail have no error in Magic.
