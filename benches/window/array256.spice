* 16 columns of 16 cells, word lines at VSS, bitlines left floating as in power-down
.subckt array256 VVDD VSS
xc0_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc1_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc2_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc3_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc4_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc5_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc6_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc7_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc8_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc9_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc10_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc11_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc12_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc13_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc14_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc15_0 bl0 blb0 VSS VVDD VSS rs_bitcell
xc0_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc1_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc2_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc3_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc4_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc5_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc6_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc7_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc8_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc9_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc10_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc11_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc12_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc13_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc14_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc15_1 bl1 blb1 VSS VVDD VSS rs_bitcell
xc0_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc1_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc2_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc3_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc4_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc5_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc6_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc7_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc8_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc9_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc10_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc11_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc12_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc13_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc14_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc15_2 bl2 blb2 VSS VVDD VSS rs_bitcell
xc0_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc1_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc2_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc3_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc4_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc5_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc6_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc7_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc8_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc9_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc10_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc11_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc12_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc13_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc14_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc15_3 bl3 blb3 VSS VVDD VSS rs_bitcell
xc0_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc1_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc2_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc3_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc4_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc5_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc6_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc7_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc8_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc9_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc10_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc11_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc12_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc13_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc14_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc15_4 bl4 blb4 VSS VVDD VSS rs_bitcell
xc0_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc1_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc2_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc3_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc4_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc5_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc6_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc7_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc8_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc9_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc10_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc11_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc12_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc13_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc14_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc15_5 bl5 blb5 VSS VVDD VSS rs_bitcell
xc0_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc1_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc2_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc3_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc4_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc5_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc6_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc7_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc8_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc9_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc10_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc11_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc12_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc13_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc14_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc15_6 bl6 blb6 VSS VVDD VSS rs_bitcell
xc0_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc1_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc2_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc3_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc4_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc5_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc6_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc7_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc8_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc9_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc10_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc11_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc12_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc13_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc14_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc15_7 bl7 blb7 VSS VVDD VSS rs_bitcell
xc0_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc1_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc2_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc3_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc4_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc5_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc6_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc7_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc8_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc9_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc10_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc11_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc12_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc13_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc14_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc15_8 bl8 blb8 VSS VVDD VSS rs_bitcell
xc0_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc1_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc2_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc3_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc4_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc5_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc6_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc7_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc8_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc9_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc10_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc11_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc12_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc13_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc14_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc15_9 bl9 blb9 VSS VVDD VSS rs_bitcell
xc0_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc1_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc2_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc3_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc4_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc5_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc6_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc7_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc8_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc9_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc10_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc11_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc12_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc13_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc14_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc15_10 bl10 blb10 VSS VVDD VSS rs_bitcell
xc0_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc1_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc2_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc3_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc4_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc5_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc6_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc7_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc8_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc9_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc10_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc11_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc12_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc13_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc14_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc15_11 bl11 blb11 VSS VVDD VSS rs_bitcell
xc0_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc1_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc2_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc3_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc4_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc5_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc6_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc7_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc8_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc9_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc10_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc11_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc12_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc13_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc14_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc15_12 bl12 blb12 VSS VVDD VSS rs_bitcell
xc0_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc1_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc2_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc3_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc4_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc5_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc6_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc7_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc8_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc9_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc10_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc11_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc12_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc13_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc14_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc15_13 bl13 blb13 VSS VVDD VSS rs_bitcell
xc0_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc1_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc2_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc3_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc4_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc5_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc6_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc7_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc8_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc9_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc10_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc11_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc12_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc13_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc14_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc15_14 bl14 blb14 VSS VVDD VSS rs_bitcell
xc0_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc1_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc2_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc3_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc4_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc5_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc6_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc7_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc8_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc9_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc10_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc11_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc12_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc13_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc14_15 bl15 blb15 VSS VVDD VSS rs_bitcell
xc15_15 bl15 blb15 VSS VVDD VSS rs_bitcell
.ends
