# search: supply node named like a parameter was left unconnected

The search bench first named its supply node vdd, the same as the parameter vdd. With ngbehavior=hsa, ngspice rewrote the node vdd on the very long search_path instance line (133 nodes) as a new node {vdd}, which nothing drove. Every block inside search_path then floated near 1.1 V, precharge could not restore the matchlines and no strobe came. A small deck shows the effect once an instance line carries more than about 95 nodes.

The bench now calls its supply node supply. No node in a deck should share its name with a parameter.
