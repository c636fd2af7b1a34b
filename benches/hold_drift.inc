* INTEGRATOR START AND HOLD DRIFT
* The hold opened one clock before the cathodic edge. VH must follow SUM from there to the
* trip. Both are read 0.5 us before the anodic phase's nominal end, short of every trip,
* because SUM steps once the source turns off and the stop latch edge would catch it
* halfway. A crossing of VX and VH is no event to read at, since with mismatch VX can
* stop short of VH.
.meas tran vx_cath_start_v find v(xdut.xcore.vx) when v(xdut.cath_a)=0.9 rise=1
.meas tran vh_start find v(xdut.xcore.vh) when v(xdut.cath_a)=0.9 rise=1
.meas tran sum_start find v(xdut.xcore.sum) when v(xdut.cath_a)=0.9 rise=1
.meas tran vh_trip find v(xdut.xcore.vh) at={t_start + 2.3u + (2*cw + ipd)*1u - 0.5u}
.meas tran sum_trip find v(xdut.xcore.sum) at={t_start + 2.3u + (2*cw + ipd)*1u - 0.5u}
.meas tran vh_sum_drift_mv param='(vh_trip-sum_trip-vh_start+sum_start)*1e3'
