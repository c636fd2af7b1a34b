.include drocal_outstage.spice
.include drocal_integrator.spice
.include drocal_th.spice
.include drocal_comp.spice

.subckt drocal_core VDD VSS VHV ELEC DUMP VREF IREF_N ICAS_N IREF_P ICAS_P IB_OTA IB_CMP
+ SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNKB0 SNKB1 SNKB2 SNKB3 SNKB4 SNKB5
+ SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRCB0 SRCB1 SRCB2 SRCB3 SRCB4 SRCB5
+ SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 SRCH5 SRCHB0 SRCHB1 SRCHB2 SRCHB3 SRCHB4 SRCHB5
+ RST RSTB TRK TRKB EN STOP

xout VHV VDD VSS ELEC SUM DUMP IREF_N ICAS_N IREF_P ICAS_P
+ SNK0 SNK1 SNK2 SNK3 SNK4 SNK5 SNKB0 SNKB1 SNKB2 SNKB3 SNKB4 SNKB5
+ SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRCB0 SRCB1 SRCB2 SRCB3 SRCB4 SRCB5
+ SRCH0 SRCH1 SRCH2 SRCH3 SRCH4 SRCH5 SRCHB0 SRCHB1 SRCHB2 SRCHB3 SRCHB4 SRCHB5
+ drocal_outstage
xint VDD VSS SUM VX VREF IB_OTA RST RSTB drocal_integrator
xth VDD VSS VX VH SUM TRK TRKB drocal_th
xcmp VDD VSS VX VH IB_CMP EN STOP drocal_comp

* WIRE ESTIMATES
cw_sum SUM VSS 60f        $ 400 um, replicas to OTA
cw_vx VX VSS 40f          $ 250 um, OTA to hold and comparator
cw_vh VH VSS 10f          $ 60 um, hold to comparator
cw_vh_vdd VH VDD 2f       $ VDD rail crossing
cw_vx_vdd VX VDD 4f       $ VDD rail crossing
cw_dump DUMP VSS 100f     $ replica dump
cw_elec ELEC VSS 1p       $ pad and route
.ends drocal_core
