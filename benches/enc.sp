dogwood-drain enc: output noise at OUT with the detector's shot noise, and the gain for 10 fC
.include $ROOT/benches/fixture.sp

* cdet is swept by the datasheet's curves (make curves)
.param idet=1n q=10f cdet=2p tsel=1

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND SIGNAL
VMARK mark 0 DC 0 AC 1 PULSE(0 1 3u 1n 1n 9n)
XH IN IREF AVDD mark harness idet={idet} q={q} cdet={cdet}

* MODE PINS: the peaking time tsel, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins tsel={tsel}

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE, 10 Hz to 100 MHz, every device's share
noise v(OUT) VMARK dec 20 10 100meg 1
setplot noise1
wrdata noise.dat all

* GAIN
save v(out) v(mark)
tran 2n 9u 0 5n
linearize v(out) v(mark)
wrdata pulse.dat v(out) v(mark)
echo "charge_fc 10" > run.par
echo "idet_na 1" >> run.par
.endc
.end
