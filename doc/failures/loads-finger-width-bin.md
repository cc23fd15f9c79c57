# Row word-line load without a model bin

After the access devices shrank from 0.7 to 0.42 um, the low half of `wl_gates_16` was
scaled to 10.75 um in 32 fingers, 0.34 um a finger. The cal_loads bench then stopped at
tt with "could not find a valid modelname" for that device: the kit's nfet_01v8 has no bin
below 0.42 um a finger. The low half is now 11.6 um in 25 fingers (0.46 um a finger), and
cal_wl_gates_16 reads +1.33% at tt (`signoff sim signoff/yamtac.toml cal_loads --corner tt`,
schematic). Every calibrated load must keep at least 0.42 um a finger.
