dogwood-drain ripple: 10 mV at 1 MHz on AVDD, referred to the input through the gain
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/shaper.sp
.include $ROOT/spice/integ.sp
.include $ROOT/spice/dogwood_fe.sp

.param idet=1n q=10f ripple=0

* SUPPLIES AND REFERENCE
VAVDD AVDD 0 DC {vdd} SIN({vdd} {ripple} 1meg 0)
VDVDD DVDD 0 {dvdd}
VREFSUP refsup 0 {vdd}
IREF refsup IREF 1u

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* DETECTOR AND SIGNAL
VMARK mark 0 PULSE(0 1 3u 1n 1n 9n)
XDET IN mark detector idet={idet} q={q}

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST dogwood_afe
COUT OUT 0 2p

.save v(OUT) v(mark) v(xdut.csaout) v(xdut.shout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GAIN, QUIET SUPPLY
tran 2n 9u 0 5n
linearize v(out) v(mark)
wrdata pulse.dat v(out) v(mark)
destroy all

* RIPPLE, NO SIGNAL
alterparam ripple = 10e-3
alterparam q = 0
reset
tran 2n 12u 0 5n
linearize v(out) v(xdut.csaout) v(xdut.shout)
wrdata ripple.dat v(out) v(xdut.csaout) v(xdut.shout)
echo "charge_fc 10" > run.par
echo "window_start_us 6" >> run.par
.endc
.end
