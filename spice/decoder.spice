* YAMTAC row decoder, ADDR to one-hot SEL, from sky130_fd_sc_hd cells

.subckt decoder ADDR[3] ADDR[2] ADDR[1] ADDR[0]
+ SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8]
+ SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] VDD VSS

* address buffers, each bit drives eight gates per polarity
xat3 ADDR[3] VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2
xan3 ADDR[3] VSS VSS VDD VDD an3 sky130_fd_sc_hd__inv_2
xat2 ADDR[2] VSS VSS VDD VDD a2 sky130_fd_sc_hd__buf_2
xan2 ADDR[2] VSS VSS VDD VDD an2 sky130_fd_sc_hd__inv_2
xat1 ADDR[1] VSS VSS VDD VDD a1 sky130_fd_sc_hd__buf_2
xan1 ADDR[1] VSS VSS VDD VDD an1 sky130_fd_sc_hd__inv_2
xat0 ADDR[0] VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
xan0 ADDR[0] VSS VSS VDD VDD an0 sky130_fd_sc_hd__inv_2

* one and4 a row
xsel0 an3 an2 an1 an0 VSS VSS VDD VDD SEL[0] sky130_fd_sc_hd__and4_1
xsel1 an3 an2 an1 a0 VSS VSS VDD VDD SEL[1] sky130_fd_sc_hd__and4_1
xsel2 an3 an2 a1 an0 VSS VSS VDD VDD SEL[2] sky130_fd_sc_hd__and4_1
xsel3 an3 an2 a1 a0 VSS VSS VDD VDD SEL[3] sky130_fd_sc_hd__and4_1
xsel4 an3 a2 an1 an0 VSS VSS VDD VDD SEL[4] sky130_fd_sc_hd__and4_1
xsel5 an3 a2 an1 a0 VSS VSS VDD VDD SEL[5] sky130_fd_sc_hd__and4_1
xsel6 an3 a2 a1 an0 VSS VSS VDD VDD SEL[6] sky130_fd_sc_hd__and4_1
xsel7 an3 a2 a1 a0 VSS VSS VDD VDD SEL[7] sky130_fd_sc_hd__and4_1
xsel8 a3 an2 an1 an0 VSS VSS VDD VDD SEL[8] sky130_fd_sc_hd__and4_1
xsel9 a3 an2 an1 a0 VSS VSS VDD VDD SEL[9] sky130_fd_sc_hd__and4_1
xsel10 a3 an2 a1 an0 VSS VSS VDD VDD SEL[10] sky130_fd_sc_hd__and4_1
xsel11 a3 an2 a1 a0 VSS VSS VDD VDD SEL[11] sky130_fd_sc_hd__and4_1
xsel12 a3 a2 an1 an0 VSS VSS VDD VDD SEL[12] sky130_fd_sc_hd__and4_1
xsel13 a3 a2 an1 a0 VSS VSS VDD VDD SEL[13] sky130_fd_sc_hd__and4_1
xsel14 a3 a2 a1 an0 VSS VSS VDD VDD SEL[14] sky130_fd_sc_hd__and4_1
xsel15 a3 a2 a1 a0 VSS VSS VDD VDD SEL[15] sky130_fd_sc_hd__and4_1
.ends decoder
