.subckt retsnap VDD VDDM VSS CLK CE WE TM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ PD TRIM0 TRIM1 TRIM2 RDY TOK

* CONTROL AND DECODE
xctrl CLK CE WE TM A0 A1 A2 A3 PD VGOOD WLREP FROZEN AL0 AL1 AL2 AL3 WLEN TMR PCHB SAE WEN WD WDB RDY TOK
+ VDD VSS rs_ctrl
xdec AL0 AL1 AL2 AL3 WLEN TMR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLREP VDD VSS rs_rowdec

* ARRAY SUPPLY
xhdr VDDM VVDD PD TRIM0 TRIM1 TRIM2 VGOOD VDD VSS rs_header

* WEAK-DETECT REFERENCE
xref WD WDB TMR WDG FROZEN VDD VVDD VSS rs_wdref

* COLUMNS
xs0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN0 SAO0 SAOB0 VDD VVDD VSS rs_slice
xs1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN1 SAO1 SAOB1 VDD VVDD VSS rs_slice
xs2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN2 SAO2 SAOB2 VDD VVDD VSS rs_slice
xs3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN3 SAO3 SAOB3 VDD VVDD VSS rs_slice
xs4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN4 SAO4 SAOB4 VDD VVDD VSS rs_slice
xs5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN5 SAO5 SAOB5 VDD VVDD VSS rs_slice
xs6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN6 SAO6 SAOB6 VDD VVDD VSS rs_slice
xs7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN7 SAO7 SAOB7 VDD VVDD VSS rs_slice
xs8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN8 SAO8 SAOB8 VDD VVDD VSS rs_slice
xs9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN9 SAO9 SAOB9 VDD VVDD VSS rs_slice
xs10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN10 SAO10 SAOB10 VDD VVDD VSS rs_slice
xs11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN11 SAO11 SAOB11 VDD VVDD VSS rs_slice
xs12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN12 SAO12 SAOB12 VDD VVDD VSS rs_slice
xs13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN13 SAO13 SAOB13 VDD VVDD VSS rs_slice
xs14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN14 SAO14 SAOB14 VDD VVDD VSS rs_slice
xs15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCHB WD WDB WDG WEN SAE DIN15 SAO15 SAOB15 VDD VVDD VSS rs_slice

* DATA IN AND OUT
xio0 CLK D0 DIN0 SAO0 SAOB0 Q0 VDD VSS rs_dio
xio1 CLK D1 DIN1 SAO1 SAOB1 Q1 VDD VSS rs_dio
xio2 CLK D2 DIN2 SAO2 SAOB2 Q2 VDD VSS rs_dio
xio3 CLK D3 DIN3 SAO3 SAOB3 Q3 VDD VSS rs_dio
xio4 CLK D4 DIN4 SAO4 SAOB4 Q4 VDD VSS rs_dio
xio5 CLK D5 DIN5 SAO5 SAOB5 Q5 VDD VSS rs_dio
xio6 CLK D6 DIN6 SAO6 SAOB6 Q6 VDD VSS rs_dio
xio7 CLK D7 DIN7 SAO7 SAOB7 Q7 VDD VSS rs_dio
xio8 CLK D8 DIN8 SAO8 SAOB8 Q8 VDD VSS rs_dio
xio9 CLK D9 DIN9 SAO9 SAOB9 Q9 VDD VSS rs_dio
xio10 CLK D10 DIN10 SAO10 SAOB10 Q10 VDD VSS rs_dio
xio11 CLK D11 DIN11 SAO11 SAOB11 Q11 VDD VSS rs_dio
xio12 CLK D12 DIN12 SAO12 SAOB12 Q12 VDD VSS rs_dio
xio13 CLK D13 DIN13 SAO13 SAOB13 Q13 VDD VSS rs_dio
xio14 CLK D14 DIN14 SAO14 SAOB14 Q14 VDD VSS rs_dio
xio15 CLK D15 DIN15 SAO15 SAOB15 Q15 VDD VSS rs_dio
.ends retsnap
