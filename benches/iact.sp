dogwood-drain iact: AVDD current of the active channel at 1 nA
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/shaper.sp
.include $ROOT/spice/integ.sp
.include $ROOT/spice/dogwood_fe.sp

* SUPPLIES AND REFERENCE
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFSUP refsup 0 {vdd}
IREF refsup IREF 1u

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* DETECTOR, NO SIGNAL
VMARK mark 0 0
XDET IN mark detector idet=1n q=0

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST dogwood_afe
COUT OUT 0 2p

.save i(VAVDD)
.control
set num_threads=1
tran 10n 10u 0 50n
meas tran iavdd avg i(VAVDD) from=5u to=10u
let iavdd_ua = -iavdd * 1e6
echo "iavdd_ua = $&iavdd_ua"
.endc
.end
