dogwood-drain lin: pulse peaks from 1 to 50 fC at 0.1, 1 and 10 nA (or one of them)
.include $ROOT/benches/fixture.sp

.param idet=1n q=10f tsel=1
* The transient's largest step, and one leakage to run alone (0: 0.1, 1 and
* 10 nA); the control section reads both.
.param tstep=5n idet_alone=0
.csparam tstep={tstep}
.csparam idet_alone={idet_alone}

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND SIGNAL: the channel starts from its operating point,
* so the charge comes at 1 us
VMARK mark 0 PULSE(0 1 1u 1n 1n 9n)
XH IN IREF AVDD mark harness idet={idet} q={q}

* MODE PINS: the peaking time tsel, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins tsel={tsel}

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

* The top of CSAOUT's swing: where the cascode MPC leaves saturation,
* V(FX) less its saturation voltage.
.save v(OUT) v(mark) v(xdut.csaout) v(xdut.shout) v(xdut.xcsa.fx)
.save @m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vdsat]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "tstep $&tstep" > run.par
set leaks = ( 0.1e-9 1e-9 10e-9 )
if idet_alone > 0
  set leaks = ( $&idet_alone )
end
let k = 0
foreach leak $leaks
  foreach charge 1e-15 2e-15 5e-15 10e-15 20e-15 30e-15 40e-15 50e-15
    let k = k + 1
    set kk = "$&k"
    alterparam idet = $leak
    alterparam q = $charge
    reset
    tran 2n 7u 0 $&tstep
    let csatop = v(xdut.xcsa.fx) - abs(@m.xdut.xcsa.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
    linearize v(out) v(mark) v(xdut.csaout) v(xdut.shout) csatop
    wrdata lin_{$kk}.dat v(out) v(mark) v(xdut.csaout) v(xdut.shout) csatop
    echo "idet_{$kk} $leak" >> run.par
    echo "charge_{$kk} $charge" >> run.par
    destroy all
  end
end
echo "runs $&k" >> run.par
.endc
.end
