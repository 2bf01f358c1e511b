dogwood-drain leak: 10 fC over detector leakage, and the reset's decay after 50 fC pulses
.include $ROOT/benches/fixture.sp

.param idet=1n q=10f period=1

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND SIGNAL
VMARK mark 0 PULSE(0 1 3u 1n 1n 9n {period})
XH IN IREF AVDD mark harness idet={idet} q={q}

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.save v(OUT) v(mark) v(xdut.csaout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "charge_fc 10" > run.par

* GAIN OVER LEAKAGE
let k = 0
foreach leak 0.1e-9 1e-9 10e-9 30e-9
  let k = k + 1
  set kk = "$&k"
  alterparam idet = $leak
  reset
  tran 2n 9u 0 5n
  linearize v(out) v(mark) v(xdut.csaout)
  wrdata leak_{$kk}.dat v(out) v(mark) v(xdut.csaout)
  echo "idet_{$kk} $leak" >> run.par
  destroy all
end

* RESET DECAY: one 1 fC pulse, then 50 fC pulses 25 us apart, at 1 nA; the run
* stops at 100 us, before a fifth pulse
alterparam idet = 1e-9
alterparam q = 1e-15
reset
tran 10n 40u 0 20n
linearize v(mark) v(xdut.csaout)
wrdata decay_small.dat v(mark) v(xdut.csaout)
destroy all
alterparam q = 50e-15
alterparam period = 25e-6
reset
tran 10n 100u 0 20n
linearize v(mark) v(xdut.csaout)
wrdata decay_train.dat v(mark) v(xdut.csaout)
.endc
.end
