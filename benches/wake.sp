dogwood-drain wake: power-down release at 5 us, 10 fC at 60 us after it and at 285 us, against an always-on channel
.include $ROOT/benches/fixture.sp
.include $ROOT/build/seq/seq.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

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

* REFERENCES, DETECTORS AND SIGNAL
VMARK mark 0 PWL(0 0 65u 0 65.001u 1 65.01u 1 65.011u 0 285u 0 285.001u 1 285.01u 1 285.011u 0)
XH IN IREF AVDD mark harness idet=1n q=10f
XHR INR IREFR AVDD mark harness idet=1n q=10f

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CLK RST_N READY TSEL0 TSEL1 TPEN TP dogwood_fe
COUT OUT 0 2p
CREADY READY 0 10f
XREF INR OUTR AVDD 0 DVDD 0 IREFR PDR CFRSTR AVDDOKR TSEL0 TSEL1 TPEN TP dogwood_afe
COUTR OUTR 0 2p

.save v(OUT) v(OUTR) v(mark) v(PD) v(READY) v(xdut.cfrst) v(xdut.xafe.cfrst_a)
.save v(xdut.xafe.xcsa.fg) v(xdut.xafe.xcsa.vbpcf) v(xdut.xafe.xcsa.vbncf) v(xdut.xafe.xcsa.vbnf)
.save v(xref.xcsa.fg) v(xref.xcsa.vbpcf) v(xref.xcsa.vbncf) v(xref.xcsa.vbnf)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 305u 0 50n
* The charge amplifier's filtered bias lines against the always-on channel's,
* at the end of the hold (15.5 us after the release, the bypass still closed)
* and 60 us after the release, just before the pulse.
meas tran d_fg find v(xdut.xafe.xcsa.fg) at=20.5u
meas tran r_fg find v(xref.xcsa.fg) at=20.5u
meas tran d60_fg find v(xdut.xafe.xcsa.fg) at=64.9u
meas tran r60_fg find v(xref.xcsa.fg) at=64.9u
let fg_hold_mv = (d_fg - r_fg) * 1e3
let fg_60_mv = (d60_fg - r60_fg) * 1e3
echo "fg_hold_mv = $&fg_hold_mv"
echo "fg_60_mv = $&fg_60_mv"
meas tran d_vbpcf find v(xdut.xafe.xcsa.vbpcf) at=20.5u
meas tran r_vbpcf find v(xref.xcsa.vbpcf) at=20.5u
meas tran d60_vbpcf find v(xdut.xafe.xcsa.vbpcf) at=64.9u
meas tran r60_vbpcf find v(xref.xcsa.vbpcf) at=64.9u
let vbpcf_hold_mv = (d_vbpcf - r_vbpcf) * 1e3
let vbpcf_60_mv = (d60_vbpcf - r60_vbpcf) * 1e3
echo "vbpcf_hold_mv = $&vbpcf_hold_mv"
echo "vbpcf_60_mv = $&vbpcf_60_mv"
meas tran d_vbncf find v(xdut.xafe.xcsa.vbncf) at=20.5u
meas tran r_vbncf find v(xref.xcsa.vbncf) at=20.5u
meas tran d60_vbncf find v(xdut.xafe.xcsa.vbncf) at=64.9u
meas tran r60_vbncf find v(xref.xcsa.vbncf) at=64.9u
let vbncf_hold_mv = (d_vbncf - r_vbncf) * 1e3
let vbncf_60_mv = (d60_vbncf - r60_vbncf) * 1e3
echo "vbncf_hold_mv = $&vbncf_hold_mv"
echo "vbncf_60_mv = $&vbncf_60_mv"
meas tran d_vbnf find v(xdut.xafe.xcsa.vbnf) at=20.5u
meas tran r_vbnf find v(xref.xcsa.vbnf) at=20.5u
meas tran d60_vbnf find v(xdut.xafe.xcsa.vbnf) at=64.9u
meas tran r60_vbnf find v(xref.xcsa.vbnf) at=64.9u
let vbnf_hold_mv = (d_vbnf - r_vbnf) * 1e3
let vbnf_60_mv = (d60_vbnf - r60_vbnf) * 1e3
echo "vbnf_hold_mv = $&vbnf_hold_mv"
echo "vbnf_60_mv = $&vbnf_60_mv"
linearize v(out) v(outr) v(mark) v(pd) v(ready) v(xdut.cfrst) v(xdut.xafe.cfrst_a)
wrdata wake.dat v(out) v(outr) v(mark) v(pd) v(ready) v(xdut.cfrst) v(xdut.xafe.cfrst_a)
echo "charge_fc 10" > run.par
echo "judged_from_us 60" >> run.par
.endc
.end
