dogwood-drain pulse: 10 fC at 1 nA through the analog channel, in the peaking-time mode tsel and in the 1 us mode
.include $ROOT/benches/fixture.sp

* tcoll, the detector's collection time, is swept by the datasheet's curves
* (make curves) for the ballistic deficit
.param idet=1n q=10f tsel=1 tcoll=10n

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND SIGNAL
* the marker high for tcoll with its 1 ns edges counted at half: q in all
VMARK mark 0 PULSE(0 1 3u 1n 1n {tcoll - 1n})
XH IN IREF AVDD mark harness idet={idet} q={q} tcoll={tcoll}

* MODE PINS: the peaking time tsel, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins tsel={tsel}

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.save v(OUT) v(mark) v(IN) v(IREF)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 9u 0 5n
* the pins' levels at rest, before the pulse
meas tran vin avg v(IN) from=2u to=3u
meas tran viref avg v(IREF) from=2u to=3u
echo "in_pin_v = $&vin"
echo "iref_pin_v = $&viref"
linearize v(out) v(mark)
wrdata pulse.dat v(out) v(mark)
destroy all
* the same pulse in the 1 us mode, against which the mode's peaking time and
* gain are taken (the same pulse again when tsel is 1)
alterparam tsel = 1
reset
tran 2n 9u 0 5n
linearize v(out) v(mark)
wrdata pulse_ref.dat v(out) v(mark)
echo "charge_fc 10" > run.par
echo "idet_na 1" >> run.par
.endc
.end
