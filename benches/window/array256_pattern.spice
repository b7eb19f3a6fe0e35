* Checkerboard stored in every column, for .nodeset at VVDD near 1 V
.nodeset v(xarr.xc0_0.q)=0 v(xarr.xc0_0.qb)=1
.nodeset v(xarr.xc1_0.q)=1 v(xarr.xc1_0.qb)=0
.nodeset v(xarr.xc2_0.q)=0 v(xarr.xc2_0.qb)=1
.nodeset v(xarr.xc3_0.q)=1 v(xarr.xc3_0.qb)=0
.nodeset v(xarr.xc4_0.q)=0 v(xarr.xc4_0.qb)=1
.nodeset v(xarr.xc5_0.q)=1 v(xarr.xc5_0.qb)=0
.nodeset v(xarr.xc6_0.q)=0 v(xarr.xc6_0.qb)=1
.nodeset v(xarr.xc7_0.q)=1 v(xarr.xc7_0.qb)=0
.nodeset v(xarr.xc8_0.q)=0 v(xarr.xc8_0.qb)=1
.nodeset v(xarr.xc9_0.q)=1 v(xarr.xc9_0.qb)=0
.nodeset v(xarr.xc10_0.q)=0 v(xarr.xc10_0.qb)=1
.nodeset v(xarr.xc11_0.q)=1 v(xarr.xc11_0.qb)=0
.nodeset v(xarr.xc12_0.q)=0 v(xarr.xc12_0.qb)=1
.nodeset v(xarr.xc13_0.q)=1 v(xarr.xc13_0.qb)=0
.nodeset v(xarr.xc14_0.q)=0 v(xarr.xc14_0.qb)=1
.nodeset v(xarr.xc15_0.q)=1 v(xarr.xc15_0.qb)=0
.nodeset v(xarr.xc0_1.q)=1 v(xarr.xc0_1.qb)=0
.nodeset v(xarr.xc1_1.q)=0 v(xarr.xc1_1.qb)=1
.nodeset v(xarr.xc2_1.q)=1 v(xarr.xc2_1.qb)=0
.nodeset v(xarr.xc3_1.q)=0 v(xarr.xc3_1.qb)=1
.nodeset v(xarr.xc4_1.q)=1 v(xarr.xc4_1.qb)=0
.nodeset v(xarr.xc5_1.q)=0 v(xarr.xc5_1.qb)=1
.nodeset v(xarr.xc6_1.q)=1 v(xarr.xc6_1.qb)=0
.nodeset v(xarr.xc7_1.q)=0 v(xarr.xc7_1.qb)=1
.nodeset v(xarr.xc8_1.q)=1 v(xarr.xc8_1.qb)=0
.nodeset v(xarr.xc9_1.q)=0 v(xarr.xc9_1.qb)=1
.nodeset v(xarr.xc10_1.q)=1 v(xarr.xc10_1.qb)=0
.nodeset v(xarr.xc11_1.q)=0 v(xarr.xc11_1.qb)=1
.nodeset v(xarr.xc12_1.q)=1 v(xarr.xc12_1.qb)=0
.nodeset v(xarr.xc13_1.q)=0 v(xarr.xc13_1.qb)=1
.nodeset v(xarr.xc14_1.q)=1 v(xarr.xc14_1.qb)=0
.nodeset v(xarr.xc15_1.q)=0 v(xarr.xc15_1.qb)=1
.nodeset v(xarr.xc0_2.q)=0 v(xarr.xc0_2.qb)=1
.nodeset v(xarr.xc1_2.q)=1 v(xarr.xc1_2.qb)=0
.nodeset v(xarr.xc2_2.q)=0 v(xarr.xc2_2.qb)=1
.nodeset v(xarr.xc3_2.q)=1 v(xarr.xc3_2.qb)=0
.nodeset v(xarr.xc4_2.q)=0 v(xarr.xc4_2.qb)=1
.nodeset v(xarr.xc5_2.q)=1 v(xarr.xc5_2.qb)=0
.nodeset v(xarr.xc6_2.q)=0 v(xarr.xc6_2.qb)=1
.nodeset v(xarr.xc7_2.q)=1 v(xarr.xc7_2.qb)=0
.nodeset v(xarr.xc8_2.q)=0 v(xarr.xc8_2.qb)=1
.nodeset v(xarr.xc9_2.q)=1 v(xarr.xc9_2.qb)=0
.nodeset v(xarr.xc10_2.q)=0 v(xarr.xc10_2.qb)=1
.nodeset v(xarr.xc11_2.q)=1 v(xarr.xc11_2.qb)=0
.nodeset v(xarr.xc12_2.q)=0 v(xarr.xc12_2.qb)=1
.nodeset v(xarr.xc13_2.q)=1 v(xarr.xc13_2.qb)=0
.nodeset v(xarr.xc14_2.q)=0 v(xarr.xc14_2.qb)=1
.nodeset v(xarr.xc15_2.q)=1 v(xarr.xc15_2.qb)=0
.nodeset v(xarr.xc0_3.q)=1 v(xarr.xc0_3.qb)=0
.nodeset v(xarr.xc1_3.q)=0 v(xarr.xc1_3.qb)=1
.nodeset v(xarr.xc2_3.q)=1 v(xarr.xc2_3.qb)=0
.nodeset v(xarr.xc3_3.q)=0 v(xarr.xc3_3.qb)=1
.nodeset v(xarr.xc4_3.q)=1 v(xarr.xc4_3.qb)=0
.nodeset v(xarr.xc5_3.q)=0 v(xarr.xc5_3.qb)=1
.nodeset v(xarr.xc6_3.q)=1 v(xarr.xc6_3.qb)=0
.nodeset v(xarr.xc7_3.q)=0 v(xarr.xc7_3.qb)=1
.nodeset v(xarr.xc8_3.q)=1 v(xarr.xc8_3.qb)=0
.nodeset v(xarr.xc9_3.q)=0 v(xarr.xc9_3.qb)=1
.nodeset v(xarr.xc10_3.q)=1 v(xarr.xc10_3.qb)=0
.nodeset v(xarr.xc11_3.q)=0 v(xarr.xc11_3.qb)=1
.nodeset v(xarr.xc12_3.q)=1 v(xarr.xc12_3.qb)=0
.nodeset v(xarr.xc13_3.q)=0 v(xarr.xc13_3.qb)=1
.nodeset v(xarr.xc14_3.q)=1 v(xarr.xc14_3.qb)=0
.nodeset v(xarr.xc15_3.q)=0 v(xarr.xc15_3.qb)=1
.nodeset v(xarr.xc0_4.q)=0 v(xarr.xc0_4.qb)=1
.nodeset v(xarr.xc1_4.q)=1 v(xarr.xc1_4.qb)=0
.nodeset v(xarr.xc2_4.q)=0 v(xarr.xc2_4.qb)=1
.nodeset v(xarr.xc3_4.q)=1 v(xarr.xc3_4.qb)=0
.nodeset v(xarr.xc4_4.q)=0 v(xarr.xc4_4.qb)=1
.nodeset v(xarr.xc5_4.q)=1 v(xarr.xc5_4.qb)=0
.nodeset v(xarr.xc6_4.q)=0 v(xarr.xc6_4.qb)=1
.nodeset v(xarr.xc7_4.q)=1 v(xarr.xc7_4.qb)=0
.nodeset v(xarr.xc8_4.q)=0 v(xarr.xc8_4.qb)=1
.nodeset v(xarr.xc9_4.q)=1 v(xarr.xc9_4.qb)=0
.nodeset v(xarr.xc10_4.q)=0 v(xarr.xc10_4.qb)=1
.nodeset v(xarr.xc11_4.q)=1 v(xarr.xc11_4.qb)=0
.nodeset v(xarr.xc12_4.q)=0 v(xarr.xc12_4.qb)=1
.nodeset v(xarr.xc13_4.q)=1 v(xarr.xc13_4.qb)=0
.nodeset v(xarr.xc14_4.q)=0 v(xarr.xc14_4.qb)=1
.nodeset v(xarr.xc15_4.q)=1 v(xarr.xc15_4.qb)=0
.nodeset v(xarr.xc0_5.q)=1 v(xarr.xc0_5.qb)=0
.nodeset v(xarr.xc1_5.q)=0 v(xarr.xc1_5.qb)=1
.nodeset v(xarr.xc2_5.q)=1 v(xarr.xc2_5.qb)=0
.nodeset v(xarr.xc3_5.q)=0 v(xarr.xc3_5.qb)=1
.nodeset v(xarr.xc4_5.q)=1 v(xarr.xc4_5.qb)=0
.nodeset v(xarr.xc5_5.q)=0 v(xarr.xc5_5.qb)=1
.nodeset v(xarr.xc6_5.q)=1 v(xarr.xc6_5.qb)=0
.nodeset v(xarr.xc7_5.q)=0 v(xarr.xc7_5.qb)=1
.nodeset v(xarr.xc8_5.q)=1 v(xarr.xc8_5.qb)=0
.nodeset v(xarr.xc9_5.q)=0 v(xarr.xc9_5.qb)=1
.nodeset v(xarr.xc10_5.q)=1 v(xarr.xc10_5.qb)=0
.nodeset v(xarr.xc11_5.q)=0 v(xarr.xc11_5.qb)=1
.nodeset v(xarr.xc12_5.q)=1 v(xarr.xc12_5.qb)=0
.nodeset v(xarr.xc13_5.q)=0 v(xarr.xc13_5.qb)=1
.nodeset v(xarr.xc14_5.q)=1 v(xarr.xc14_5.qb)=0
.nodeset v(xarr.xc15_5.q)=0 v(xarr.xc15_5.qb)=1
.nodeset v(xarr.xc0_6.q)=0 v(xarr.xc0_6.qb)=1
.nodeset v(xarr.xc1_6.q)=1 v(xarr.xc1_6.qb)=0
.nodeset v(xarr.xc2_6.q)=0 v(xarr.xc2_6.qb)=1
.nodeset v(xarr.xc3_6.q)=1 v(xarr.xc3_6.qb)=0
.nodeset v(xarr.xc4_6.q)=0 v(xarr.xc4_6.qb)=1
.nodeset v(xarr.xc5_6.q)=1 v(xarr.xc5_6.qb)=0
.nodeset v(xarr.xc6_6.q)=0 v(xarr.xc6_6.qb)=1
.nodeset v(xarr.xc7_6.q)=1 v(xarr.xc7_6.qb)=0
.nodeset v(xarr.xc8_6.q)=0 v(xarr.xc8_6.qb)=1
.nodeset v(xarr.xc9_6.q)=1 v(xarr.xc9_6.qb)=0
.nodeset v(xarr.xc10_6.q)=0 v(xarr.xc10_6.qb)=1
.nodeset v(xarr.xc11_6.q)=1 v(xarr.xc11_6.qb)=0
.nodeset v(xarr.xc12_6.q)=0 v(xarr.xc12_6.qb)=1
.nodeset v(xarr.xc13_6.q)=1 v(xarr.xc13_6.qb)=0
.nodeset v(xarr.xc14_6.q)=0 v(xarr.xc14_6.qb)=1
.nodeset v(xarr.xc15_6.q)=1 v(xarr.xc15_6.qb)=0
.nodeset v(xarr.xc0_7.q)=1 v(xarr.xc0_7.qb)=0
.nodeset v(xarr.xc1_7.q)=0 v(xarr.xc1_7.qb)=1
.nodeset v(xarr.xc2_7.q)=1 v(xarr.xc2_7.qb)=0
.nodeset v(xarr.xc3_7.q)=0 v(xarr.xc3_7.qb)=1
.nodeset v(xarr.xc4_7.q)=1 v(xarr.xc4_7.qb)=0
.nodeset v(xarr.xc5_7.q)=0 v(xarr.xc5_7.qb)=1
.nodeset v(xarr.xc6_7.q)=1 v(xarr.xc6_7.qb)=0
.nodeset v(xarr.xc7_7.q)=0 v(xarr.xc7_7.qb)=1
.nodeset v(xarr.xc8_7.q)=1 v(xarr.xc8_7.qb)=0
.nodeset v(xarr.xc9_7.q)=0 v(xarr.xc9_7.qb)=1
.nodeset v(xarr.xc10_7.q)=1 v(xarr.xc10_7.qb)=0
.nodeset v(xarr.xc11_7.q)=0 v(xarr.xc11_7.qb)=1
.nodeset v(xarr.xc12_7.q)=1 v(xarr.xc12_7.qb)=0
.nodeset v(xarr.xc13_7.q)=0 v(xarr.xc13_7.qb)=1
.nodeset v(xarr.xc14_7.q)=1 v(xarr.xc14_7.qb)=0
.nodeset v(xarr.xc15_7.q)=0 v(xarr.xc15_7.qb)=1
.nodeset v(xarr.xc0_8.q)=0 v(xarr.xc0_8.qb)=1
.nodeset v(xarr.xc1_8.q)=1 v(xarr.xc1_8.qb)=0
.nodeset v(xarr.xc2_8.q)=0 v(xarr.xc2_8.qb)=1
.nodeset v(xarr.xc3_8.q)=1 v(xarr.xc3_8.qb)=0
.nodeset v(xarr.xc4_8.q)=0 v(xarr.xc4_8.qb)=1
.nodeset v(xarr.xc5_8.q)=1 v(xarr.xc5_8.qb)=0
.nodeset v(xarr.xc6_8.q)=0 v(xarr.xc6_8.qb)=1
.nodeset v(xarr.xc7_8.q)=1 v(xarr.xc7_8.qb)=0
.nodeset v(xarr.xc8_8.q)=0 v(xarr.xc8_8.qb)=1
.nodeset v(xarr.xc9_8.q)=1 v(xarr.xc9_8.qb)=0
.nodeset v(xarr.xc10_8.q)=0 v(xarr.xc10_8.qb)=1
.nodeset v(xarr.xc11_8.q)=1 v(xarr.xc11_8.qb)=0
.nodeset v(xarr.xc12_8.q)=0 v(xarr.xc12_8.qb)=1
.nodeset v(xarr.xc13_8.q)=1 v(xarr.xc13_8.qb)=0
.nodeset v(xarr.xc14_8.q)=0 v(xarr.xc14_8.qb)=1
.nodeset v(xarr.xc15_8.q)=1 v(xarr.xc15_8.qb)=0
.nodeset v(xarr.xc0_9.q)=1 v(xarr.xc0_9.qb)=0
.nodeset v(xarr.xc1_9.q)=0 v(xarr.xc1_9.qb)=1
.nodeset v(xarr.xc2_9.q)=1 v(xarr.xc2_9.qb)=0
.nodeset v(xarr.xc3_9.q)=0 v(xarr.xc3_9.qb)=1
.nodeset v(xarr.xc4_9.q)=1 v(xarr.xc4_9.qb)=0
.nodeset v(xarr.xc5_9.q)=0 v(xarr.xc5_9.qb)=1
.nodeset v(xarr.xc6_9.q)=1 v(xarr.xc6_9.qb)=0
.nodeset v(xarr.xc7_9.q)=0 v(xarr.xc7_9.qb)=1
.nodeset v(xarr.xc8_9.q)=1 v(xarr.xc8_9.qb)=0
.nodeset v(xarr.xc9_9.q)=0 v(xarr.xc9_9.qb)=1
.nodeset v(xarr.xc10_9.q)=1 v(xarr.xc10_9.qb)=0
.nodeset v(xarr.xc11_9.q)=0 v(xarr.xc11_9.qb)=1
.nodeset v(xarr.xc12_9.q)=1 v(xarr.xc12_9.qb)=0
.nodeset v(xarr.xc13_9.q)=0 v(xarr.xc13_9.qb)=1
.nodeset v(xarr.xc14_9.q)=1 v(xarr.xc14_9.qb)=0
.nodeset v(xarr.xc15_9.q)=0 v(xarr.xc15_9.qb)=1
.nodeset v(xarr.xc0_10.q)=0 v(xarr.xc0_10.qb)=1
.nodeset v(xarr.xc1_10.q)=1 v(xarr.xc1_10.qb)=0
.nodeset v(xarr.xc2_10.q)=0 v(xarr.xc2_10.qb)=1
.nodeset v(xarr.xc3_10.q)=1 v(xarr.xc3_10.qb)=0
.nodeset v(xarr.xc4_10.q)=0 v(xarr.xc4_10.qb)=1
.nodeset v(xarr.xc5_10.q)=1 v(xarr.xc5_10.qb)=0
.nodeset v(xarr.xc6_10.q)=0 v(xarr.xc6_10.qb)=1
.nodeset v(xarr.xc7_10.q)=1 v(xarr.xc7_10.qb)=0
.nodeset v(xarr.xc8_10.q)=0 v(xarr.xc8_10.qb)=1
.nodeset v(xarr.xc9_10.q)=1 v(xarr.xc9_10.qb)=0
.nodeset v(xarr.xc10_10.q)=0 v(xarr.xc10_10.qb)=1
.nodeset v(xarr.xc11_10.q)=1 v(xarr.xc11_10.qb)=0
.nodeset v(xarr.xc12_10.q)=0 v(xarr.xc12_10.qb)=1
.nodeset v(xarr.xc13_10.q)=1 v(xarr.xc13_10.qb)=0
.nodeset v(xarr.xc14_10.q)=0 v(xarr.xc14_10.qb)=1
.nodeset v(xarr.xc15_10.q)=1 v(xarr.xc15_10.qb)=0
.nodeset v(xarr.xc0_11.q)=1 v(xarr.xc0_11.qb)=0
.nodeset v(xarr.xc1_11.q)=0 v(xarr.xc1_11.qb)=1
.nodeset v(xarr.xc2_11.q)=1 v(xarr.xc2_11.qb)=0
.nodeset v(xarr.xc3_11.q)=0 v(xarr.xc3_11.qb)=1
.nodeset v(xarr.xc4_11.q)=1 v(xarr.xc4_11.qb)=0
.nodeset v(xarr.xc5_11.q)=0 v(xarr.xc5_11.qb)=1
.nodeset v(xarr.xc6_11.q)=1 v(xarr.xc6_11.qb)=0
.nodeset v(xarr.xc7_11.q)=0 v(xarr.xc7_11.qb)=1
.nodeset v(xarr.xc8_11.q)=1 v(xarr.xc8_11.qb)=0
.nodeset v(xarr.xc9_11.q)=0 v(xarr.xc9_11.qb)=1
.nodeset v(xarr.xc10_11.q)=1 v(xarr.xc10_11.qb)=0
.nodeset v(xarr.xc11_11.q)=0 v(xarr.xc11_11.qb)=1
.nodeset v(xarr.xc12_11.q)=1 v(xarr.xc12_11.qb)=0
.nodeset v(xarr.xc13_11.q)=0 v(xarr.xc13_11.qb)=1
.nodeset v(xarr.xc14_11.q)=1 v(xarr.xc14_11.qb)=0
.nodeset v(xarr.xc15_11.q)=0 v(xarr.xc15_11.qb)=1
.nodeset v(xarr.xc0_12.q)=0 v(xarr.xc0_12.qb)=1
.nodeset v(xarr.xc1_12.q)=1 v(xarr.xc1_12.qb)=0
.nodeset v(xarr.xc2_12.q)=0 v(xarr.xc2_12.qb)=1
.nodeset v(xarr.xc3_12.q)=1 v(xarr.xc3_12.qb)=0
.nodeset v(xarr.xc4_12.q)=0 v(xarr.xc4_12.qb)=1
.nodeset v(xarr.xc5_12.q)=1 v(xarr.xc5_12.qb)=0
.nodeset v(xarr.xc6_12.q)=0 v(xarr.xc6_12.qb)=1
.nodeset v(xarr.xc7_12.q)=1 v(xarr.xc7_12.qb)=0
.nodeset v(xarr.xc8_12.q)=0 v(xarr.xc8_12.qb)=1
.nodeset v(xarr.xc9_12.q)=1 v(xarr.xc9_12.qb)=0
.nodeset v(xarr.xc10_12.q)=0 v(xarr.xc10_12.qb)=1
.nodeset v(xarr.xc11_12.q)=1 v(xarr.xc11_12.qb)=0
.nodeset v(xarr.xc12_12.q)=0 v(xarr.xc12_12.qb)=1
.nodeset v(xarr.xc13_12.q)=1 v(xarr.xc13_12.qb)=0
.nodeset v(xarr.xc14_12.q)=0 v(xarr.xc14_12.qb)=1
.nodeset v(xarr.xc15_12.q)=1 v(xarr.xc15_12.qb)=0
.nodeset v(xarr.xc0_13.q)=1 v(xarr.xc0_13.qb)=0
.nodeset v(xarr.xc1_13.q)=0 v(xarr.xc1_13.qb)=1
.nodeset v(xarr.xc2_13.q)=1 v(xarr.xc2_13.qb)=0
.nodeset v(xarr.xc3_13.q)=0 v(xarr.xc3_13.qb)=1
.nodeset v(xarr.xc4_13.q)=1 v(xarr.xc4_13.qb)=0
.nodeset v(xarr.xc5_13.q)=0 v(xarr.xc5_13.qb)=1
.nodeset v(xarr.xc6_13.q)=1 v(xarr.xc6_13.qb)=0
.nodeset v(xarr.xc7_13.q)=0 v(xarr.xc7_13.qb)=1
.nodeset v(xarr.xc8_13.q)=1 v(xarr.xc8_13.qb)=0
.nodeset v(xarr.xc9_13.q)=0 v(xarr.xc9_13.qb)=1
.nodeset v(xarr.xc10_13.q)=1 v(xarr.xc10_13.qb)=0
.nodeset v(xarr.xc11_13.q)=0 v(xarr.xc11_13.qb)=1
.nodeset v(xarr.xc12_13.q)=1 v(xarr.xc12_13.qb)=0
.nodeset v(xarr.xc13_13.q)=0 v(xarr.xc13_13.qb)=1
.nodeset v(xarr.xc14_13.q)=1 v(xarr.xc14_13.qb)=0
.nodeset v(xarr.xc15_13.q)=0 v(xarr.xc15_13.qb)=1
.nodeset v(xarr.xc0_14.q)=0 v(xarr.xc0_14.qb)=1
.nodeset v(xarr.xc1_14.q)=1 v(xarr.xc1_14.qb)=0
.nodeset v(xarr.xc2_14.q)=0 v(xarr.xc2_14.qb)=1
.nodeset v(xarr.xc3_14.q)=1 v(xarr.xc3_14.qb)=0
.nodeset v(xarr.xc4_14.q)=0 v(xarr.xc4_14.qb)=1
.nodeset v(xarr.xc5_14.q)=1 v(xarr.xc5_14.qb)=0
.nodeset v(xarr.xc6_14.q)=0 v(xarr.xc6_14.qb)=1
.nodeset v(xarr.xc7_14.q)=1 v(xarr.xc7_14.qb)=0
.nodeset v(xarr.xc8_14.q)=0 v(xarr.xc8_14.qb)=1
.nodeset v(xarr.xc9_14.q)=1 v(xarr.xc9_14.qb)=0
.nodeset v(xarr.xc10_14.q)=0 v(xarr.xc10_14.qb)=1
.nodeset v(xarr.xc11_14.q)=1 v(xarr.xc11_14.qb)=0
.nodeset v(xarr.xc12_14.q)=0 v(xarr.xc12_14.qb)=1
.nodeset v(xarr.xc13_14.q)=1 v(xarr.xc13_14.qb)=0
.nodeset v(xarr.xc14_14.q)=0 v(xarr.xc14_14.qb)=1
.nodeset v(xarr.xc15_14.q)=1 v(xarr.xc15_14.qb)=0
.nodeset v(xarr.xc0_15.q)=1 v(xarr.xc0_15.qb)=0
.nodeset v(xarr.xc1_15.q)=0 v(xarr.xc1_15.qb)=1
.nodeset v(xarr.xc2_15.q)=1 v(xarr.xc2_15.qb)=0
.nodeset v(xarr.xc3_15.q)=0 v(xarr.xc3_15.qb)=1
.nodeset v(xarr.xc4_15.q)=1 v(xarr.xc4_15.qb)=0
.nodeset v(xarr.xc5_15.q)=0 v(xarr.xc5_15.qb)=1
.nodeset v(xarr.xc6_15.q)=1 v(xarr.xc6_15.qb)=0
.nodeset v(xarr.xc7_15.q)=0 v(xarr.xc7_15.qb)=1
.nodeset v(xarr.xc8_15.q)=1 v(xarr.xc8_15.qb)=0
.nodeset v(xarr.xc9_15.q)=0 v(xarr.xc9_15.qb)=1
.nodeset v(xarr.xc10_15.q)=1 v(xarr.xc10_15.qb)=0
.nodeset v(xarr.xc11_15.q)=0 v(xarr.xc11_15.qb)=1
.nodeset v(xarr.xc12_15.q)=1 v(xarr.xc12_15.qb)=0
.nodeset v(xarr.xc13_15.q)=0 v(xarr.xc13_15.qb)=1
.nodeset v(xarr.xc14_15.q)=1 v(xarr.xc14_15.qb)=0
.nodeset v(xarr.xc15_15.q)=0 v(xarr.xc15_15.qb)=1
