* COLUMN SLICE
.subckt rs_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN SAO SAOB VDD VVDD VSS

* CELLS
xc0 BL BLB WL0 VVDD VSS rs_bitcell
xc1 BL BLB WL1 VVDD VSS rs_bitcell
xc2 BL BLB WL2 VVDD VSS rs_bitcell
xc3 BL BLB WL3 VVDD VSS rs_bitcell
xc4 BL BLB WL4 VVDD VSS rs_bitcell
xc5 BL BLB WL5 VVDD VSS rs_bitcell
xc6 BL BLB WL6 VVDD VSS rs_bitcell
xc7 BL BLB WL7 VVDD VSS rs_bitcell
xc8 BL BLB WL8 VVDD VSS rs_bitcell
xc9 BL BLB WL9 VVDD VSS rs_bitcell
xc10 BL BLB WL10 VVDD VSS rs_bitcell
xc11 BL BLB WL11 VVDD VSS rs_bitcell
xc12 BL BLB WL12 VVDD VSS rs_bitcell
xc13 BL BLB WL13 VVDD VSS rs_bitcell
xc14 BL BLB WL14 VVDD VSS rs_bitcell
xc15 BL BLB WL15 VVDD VSS rs_bitcell

* COLUMN BLOCKS
xpre BL BLB PCHB VDD rs_precharge
xwdsw BL BLB WD WDB WDG VDD VSS rs_wdsw
xwr BL BLB DIN WEN VDD VSS rs_writedrv
xsa BL BLB SAE SAO SAOB VDD VSS rs_senseamp

.ends rs_slice
