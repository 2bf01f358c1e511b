dogwood-drain wake: power-down release at 5 us, 10 fC at 60 us after it and at 285 us, against an always-on channel
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/shaper.sp
.include $ROOT/spice/integ.sp
.include $ROOT/spice/dogwood_fe.sp
.include $ROOT/build/seq/seq.sp

* SUPPLIES AND REFERENCES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFSUP refsup 0 {vdd}
IREF refsup IREF 1u
IREFR refsup IREFR 1u

* MACRO CONTROLS: power-down released at 5 us, clock running
VPD pdsrc 0 PWL(0 {dvdd} 5u {dvdd} 5.001u 0)
XPD PD pdsrc driver
VRSTN rstnsrc 0 {dvdd}
XRSTN RST_N rstnsrc driver
XCLK CLK clock level={dvdd}

* REFERENCE CHANNEL CONTROLS: active from the start, reset switch open
VPDR pdrsrc 0 0
XPDR PDR pdrsrc driver
VRSTR rstrsrc 0 0
XRSTR CFRSTR rstrsrc driver

* DETECTORS AND SIGNAL
VMARK mark 0 PWL(0 0 65u 0 65.001u 1 65.01u 1 65.011u 0 285u 0 285.001u 1 285.01u 1 285.011u 0)
XDET IN mark detector idet=1n q=10f
XDETR INR mark detector idet=1n q=10f

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CLK RST_N READY dogwood_fe
COUT OUT 0 2p
CREADY READY 0 10f
XREF INR OUTR AVDD 0 DVDD 0 IREFR PDR CFRSTR dogwood_afe
COUTR OUTR 0 2p

.save v(OUT) v(OUTR) v(mark) v(PD) v(READY) v(xdut.cfrst) v(xdut.xafe.cfrst_a)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 305u 0 50n
linearize v(out) v(outr) v(mark) v(pd) v(ready) v(xdut.cfrst) v(xdut.xafe.cfrst_a)
wrdata wake.dat v(out) v(outr) v(mark) v(pd) v(ready) v(xdut.cfrst) v(xdut.xafe.cfrst_a)
echo "charge_fc 10" > run.par
echo "judged_from_us 60" >> run.par
.endc
.end
