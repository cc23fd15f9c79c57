# tcam_cell: full-length contacts beside the other node's gate

The first try at short pull-up drains kept the old drawing's full-length contact columns
and only moved them next to the gates. Each storage node then had a 1.9 um strap of local
interconnect running 0.055 um from the other node's gate line, over the whole n and p
contacts and across the gap. The pull-up drains came out at 0.239 um2 as wanted, but X
extracted at 0.865 fF against 0.844 fF before, and X to XB rose from 0.251 to 0.285 fF.
A contact column over the node's own diffusion is not free: it couples to the gate
beside it and to the source beyond that gate along its whole length.

With one contact at each edge of the gap instead, 1.23 um of strap in all, X came to
0.778 fF. Single contacts on the sources and narrower li on the bitline contacts then took
it to the present 0.755 fF.
