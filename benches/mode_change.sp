dogwood-drain mode_change: TSEL changed and restored while active; a 10 fC pulse before and after, at 1 and 10 nA
.include $ROOT/benches/fixture.sp

.param idet=1n q=10f

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* MODE PINS: 1 us, 0.5 us from 20 us, 2 us from 40 us, 1 us again from 60 us;
* the test pulse off, TP at its idle level
VT0 t0src 0 PWL(0 0 20u 0 20.01u {dvdd} 40u {dvdd} 40.01u 0)
XT0 TSEL0 t0src driver
VT1 t1src 0 PWL(0 0 40u 0 40.01u {dvdd} 60u {dvdd} 60.01u 0)
XT1 TSEL1 t1src driver
VTPEN tpensrc 0 0
XTPEN TPEN tpensrc driver
RTP AVDD TP 1k

* REFERENCE, DETECTOR AND SIGNAL: 10 fC at 3 us and at 90 us
VMARK mark 0 PWL(0 0 3u 0 3.001u 1 3.010u 1 3.011u 0 90u 0 90.001u 1 90.010u 1 90.011u 0)
XH IN IREF AVDD mark harness idet={idet} q={q}

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.save v(OUT) v(mark)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "runs 2" > run.par
echo "changes 3" >> run.par
echo "change_1_us 20" >> run.par
echo "change_2_us 40" >> run.par
echo "change_3_us 60" >> run.par
echo "first_pulse_us 3" >> run.par
echo "second_pulse_us 90" >> run.par
echo "charge_fc 10" >> run.par
let k = 0
foreach leak 1e-9 10e-9
  let k = k + 1
  set kk = "$&k"
  alterparam idet = $leak
  reset
  tran 5n 96u 0 20n
  linearize v(out) v(mark)
  wrdata mode_change_{$kk}.dat v(out) v(mark)
  echo "idet_{$kk} $leak" >> run.par
  destroy all
end
.endc
.end
