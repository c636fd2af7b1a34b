.include drocal_outstage.spice
.include drocal_integrator.spice
.include drocal_th.spice
.include drocal_comp.spice

.subckt drocal_core VDD VSS VHV ELEC DUMP VREF IREF_N ICAS_N IREF_P ICAS_P IB_OTA IB_CMP
+ SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNKB0 SNKB1 SNKB2 SNKB3 SNKB4 SNKB5
+ SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRCB0 SRCB1 SRCB2 SRCB3 SRCB4 SRCB5
+ SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 SRCH5 SRCHB0 SRCHB1 SRCHB2 SRCHB3 SRCHB4 SRCHB5
+ RST RSTB TRK TRKB EN STOP NOVDD

xout VHV VDD VSS ELEC SUM DUMP IREF_N ICAS_N IREF_P ICAS_P
+ SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNKB0 SNKB1 SNKB2 SNKB3 SNKB4 SNKB5
+ SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRCB0 SRCB1 SRCB2 SRCB3 SRCB4 SRCB5
+ SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 SRCH5 SRCHB0 SRCHB1 SRCHB2 SRCHB3 SRCHB4 SRCHB5 NOVDD
+ drocal_outstage
xint VDD VSS SUM VX VREF IB_OTA RST RSTB drocal_integrator
xth VDD VSS AZ VH SUM TRK TRKB drocal_th
xcmp VDD VSS VX VH AZ IB_CMP EN STOP drocal_comp

.ends drocal_core
