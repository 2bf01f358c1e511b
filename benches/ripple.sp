dogwood-drain ripple: 10 mV at 1 MHz on AVDD, referred to the input through the gain, and the gain under it
.include $ROOT/benches/fixture.sp

.param idet=1n q=10f ripple=0 tmark=3u

* SUPPLIES
VAVDD AVDD 0 DC {vdd} SIN({vdd} {ripple} 1meg 0)
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND SIGNAL
VMARK mark 0 PULSE(0 1 {tmark} 1n 1n 9n)
XH IN IREF AVDD mark harness idet={idet} q={q}

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.save v(OUT) v(mark) v(xdut.csaout) v(xdut.shout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GAIN, QUIET SUPPLY
tran 2n 9u 0 5n
linearize v(out) v(mark) v(xdut.csaout) v(xdut.shout)
wrdata pulse.dat v(out) v(mark) v(xdut.csaout) v(xdut.shout)
destroy all

* RIPPLE, NO SIGNAL: OUT's deviation from the quiet run's baseline
alterparam ripple = 10e-3
alterparam q = 0
reset
tran 2n 20u 0 5n
linearize v(out) v(mark) v(xdut.csaout) v(xdut.shout)
wrdata ripple.dat v(out) v(mark) v(xdut.csaout) v(xdut.shout)
destroy all

* RIPPLE AND 10 fC AT 13 us: less the run above, the pulse under ripple
alterparam q = 10f
alterparam tmark = 13u
reset
tran 2n 20u 0 5n
linearize v(out) v(mark)
wrdata ripple_pulse.dat v(out) v(mark)
echo "charge_fc 10" > run.par
echo "window_start_us 6" >> run.par
.endc
.end
