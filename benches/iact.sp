dogwood-drain iact: AVDD current of the active channel at 1 nA, IREF nominal and 5 % high
.include $ROOT/benches/fixture.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VAVDDH AVDDH 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE AND DETECTOR, NO SIGNAL
VMARK mark 0 0
XH IN IREF AVDD mark harness idet=1n q=0

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

* A SECOND CHANNEL WITH IREF 5 % HIGH, ON ITS OWN AVDD SOURCE: the mirror gives
* its output 0.986 of its diode's current at tt, so 1.065 uA into the diode puts
* 1.05 uA into the pin (iref_hi_ua prints it)
XHH INH IREFH AVDDH mark harness idet=1n q=0 iref=1.065u
XDUTH INH OUTH AVDDH 0 DVDD 0 IREFH PD CFRST AVDDOKH TSEL0 TSEL1 TPEN TP dogwood_afe
COUTH OUTH 0 2p

.save i(VAVDD) i(VAVDDH) i(v.xh.xiref.vmet) i(v.xhh.xiref.vmet)
.control
set num_threads=1
tran 10n 10u 0 50n
meas tran iavdd avg i(VAVDD) from=5u to=10u
meas tran iavddh avg i(VAVDDH) from=5u to=10u
meas tran imet avg i(v.xh.xiref.vmet) from=5u to=10u
meas tran imeth avg i(v.xhh.xiref.vmet) from=5u to=10u
let iavdd_ua = -iavdd * 1e6
let iavdd_hi_ua = -iavddh * 1e6
let iref_ua = imet * 1e6
let iref_hi_ua = imeth * 1e6
echo "iavdd_ua = $&iavdd_ua"
echo "iavdd_hi_ua = $&iavdd_hi_ua"
echo "iref_ua = $&iref_ua"
echo "iref_hi_ua = $&iref_hi_ua"
.endc
.end
