* ml8: eight cells on one matchline with the row's sense amplifier
.subckt ml8 WL BLX[7] BLX[6] BLX[5] BLX[4] BLX[3] BLX[2] BLX[1] BLX[0]
+ BLXB[7] BLXB[6] BLXB[5] BLXB[4] BLXB[3] BLXB[2] BLXB[1] BLXB[0]
+ BLY[7] BLY[6] BLY[5] BLY[4] BLY[3] BLY[2] BLY[1] BLY[0]
+ BLYB[7] BLYB[6] BLYB[5] BLYB[4] BLYB[3] BLYB[2] BLYB[1] BLYB[0]
+ SL[7] SL[6] SL[5] SL[4] SL[3] SL[2] SL[1] SL[0]
+ SLB[7] SLB[6] SLB[5] SLB[4] SLB[3] SLB[2] SLB[1] SLB[0]
+ ML PRE_B SAE_ML VREF MATCH VDD VSS
xcell0 WL BLX[0] BLXB[0] BLY[0] BLYB[0] SL[0] SLB[0] ML VDD VSS tcam_cell
xcell1 WL BLX[1] BLXB[1] BLY[1] BLYB[1] SL[1] SLB[1] ML VDD VSS tcam_cell
xcell2 WL BLX[2] BLXB[2] BLY[2] BLYB[2] SL[2] SLB[2] ML VDD VSS tcam_cell
xcell3 WL BLX[3] BLXB[3] BLY[3] BLYB[3] SL[3] SLB[3] ML VDD VSS tcam_cell
xcell4 WL BLX[4] BLXB[4] BLY[4] BLYB[4] SL[4] SLB[4] ML VDD VSS tcam_cell
xcell5 WL BLX[5] BLXB[5] BLY[5] BLYB[5] SL[5] SLB[5] ML VDD VSS tcam_cell
xcell6 WL BLX[6] BLXB[6] BLY[6] BLYB[6] SL[6] SLB[6] ML VDD VSS tcam_cell
xcell7 WL BLX[7] BLXB[7] BLY[7] BLYB[7] SL[7] SLB[7] ML VDD VSS tcam_cell
xsense ML PRE_B SAE_ML VREF MATCH VDD VSS ml_sense
.ends ml8
