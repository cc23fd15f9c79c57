# search: precharge on while the search lines still fall

The control turns the matchline precharge back on one delay after SEN falls, so that no
row conducts from VDD through precharge and a compare stack. When SEN fell only with the
clock, that delay was shorter than the search lines' fall. In the energy deck at tt,
rerun in plain ngspice with the SAE_ML input of the SEN gate tied high, column 1's
search line was still at 0.67 V when PRE_B had reached 0 V, and the matchlines drew
0.46 pJ more in the 0.5 ns after the clock fell than with SEN dropped at SAE_ML.

SEN now falls once SAE_ML fires (`search_enable` in `spice/control.spice`), so the
search lines are low long before the clock falls, and the precharge meets no open
stack.
