Comparator storage loop start-up from VH at the VDD rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/drocal_bias.spice
.include ../spice/drocal_core.spice
.include ../spice/drocal_ctl.spice
.include ../spice/drocal_channel.spice
.param vdd=1.8 vhv=5.0
.param code=63 cw=20 ipd=5 tmo=4 t_start=100u ripple_pp=0 ripple_delay=0
.include channel_pins.inc
.include channel.inc

* VH AT A RAIL
* The hold is open at the operating point, so a free VH can sit anywhere between the
* rails. The VDD rail is farthest from the stored level, about 0.6 V. SUM starts near
* VREF, where the OTA holds it, since the hold capacitor would otherwise carry VH's
* preset into SUM at the operating point and VH would fall with SUM (at ff). START never
* comes; the sequencer keeps the hold tracking from reset on.
.ic v(xdut.xcore.vh)={vdd} v(xdut.xcore.sum)=0.6
.param t_rstn=0.705u

.save v(xdut.xcore.vh) v(xdut.xcore.sum)
.tran 10n 24u 0 100n

* SETTLING
* Time from RST_N until VH - SUM stays within 0.1 mV of its level over 22 to 24 us.
* The drift over those 2 us is printed, so a loop still moving at the end shows.
.control
run
let stored = (v(xdut.xcore.vh) - v(xdut.xcore.sum))*1e3
meas tran stored_mv avg stored from=22u to=23.99u
meas tran stored_22 find stored at=22u
meas tran stored_24 find stored at=23.99u
let end_drift_mv = abs(stored_24 - stored_22)
let error = abs(stored - stored_mv)
meas tran t_settle when error=0.1 cross=last
let settle_us = (t_settle - 0.705u)*1e6
print stored_mv end_drift_mv settle_us
quit
.endc
.end
