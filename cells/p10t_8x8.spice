* p10t_8x8, the P10T cell tiled 8 by 8, written by cells/p10t_8x8.py; row 0 is the bottom row and
* column 0 the left column, as in the layout
.subckt p10t_8x8 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLPU0 WLPU1 WLPU2 WLPU3 WLPU4 WLPU5 WLPU6 WLPU7 WLPD0 WLPD1 WLPD2 WLPD3 WLPD4 WLPD5 WLPD6 WLPD7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 VDD VSS
X0_0 BL0 RBL0 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X0_1 BL1 RBL1 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X0_2 BL2 RBL2 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X0_3 BL3 RBL3 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X0_4 BL4 RBL4 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X0_5 BL5 RBL5 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X0_6 BL6 RBL6 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X0_7 BL7 RBL7 WL0 WLB0 WLPU0 WLPD0 RWL0 VDD VSS p10t
X1_0 BL0 RBL0 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X1_1 BL1 RBL1 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X1_2 BL2 RBL2 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X1_3 BL3 RBL3 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X1_4 BL4 RBL4 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X1_5 BL5 RBL5 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X1_6 BL6 RBL6 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X1_7 BL7 RBL7 WL1 WLB1 WLPU1 WLPD1 RWL1 VDD VSS p10t
X2_0 BL0 RBL0 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X2_1 BL1 RBL1 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X2_2 BL2 RBL2 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X2_3 BL3 RBL3 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X2_4 BL4 RBL4 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X2_5 BL5 RBL5 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X2_6 BL6 RBL6 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X2_7 BL7 RBL7 WL2 WLB2 WLPU2 WLPD2 RWL2 VDD VSS p10t
X3_0 BL0 RBL0 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X3_1 BL1 RBL1 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X3_2 BL2 RBL2 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X3_3 BL3 RBL3 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X3_4 BL4 RBL4 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X3_5 BL5 RBL5 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X3_6 BL6 RBL6 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X3_7 BL7 RBL7 WL3 WLB3 WLPU3 WLPD3 RWL3 VDD VSS p10t
X4_0 BL0 RBL0 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X4_1 BL1 RBL1 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X4_2 BL2 RBL2 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X4_3 BL3 RBL3 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X4_4 BL4 RBL4 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X4_5 BL5 RBL5 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X4_6 BL6 RBL6 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X4_7 BL7 RBL7 WL4 WLB4 WLPU4 WLPD4 RWL4 VDD VSS p10t
X5_0 BL0 RBL0 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X5_1 BL1 RBL1 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X5_2 BL2 RBL2 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X5_3 BL3 RBL3 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X5_4 BL4 RBL4 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X5_5 BL5 RBL5 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X5_6 BL6 RBL6 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X5_7 BL7 RBL7 WL5 WLB5 WLPU5 WLPD5 RWL5 VDD VSS p10t
X6_0 BL0 RBL0 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X6_1 BL1 RBL1 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X6_2 BL2 RBL2 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X6_3 BL3 RBL3 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X6_4 BL4 RBL4 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X6_5 BL5 RBL5 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X6_6 BL6 RBL6 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X6_7 BL7 RBL7 WL6 WLB6 WLPU6 WLPD6 RWL6 VDD VSS p10t
X7_0 BL0 RBL0 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
X7_1 BL1 RBL1 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
X7_2 BL2 RBL2 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
X7_3 BL3 RBL3 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
X7_4 BL4 RBL4 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
X7_5 BL5 RBL5 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
X7_6 BL6 RBL6 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
X7_7 BL7 RBL7 WL7 WLB7 WLPU7 WLPD7 RWL7 VDD VSS p10t
.ends p10t_8x8
