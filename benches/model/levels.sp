dogwood-drain model block: the channel's levels against I_DET, AVDD to OUT at 1 MHz, OUT in power-down
* The whole channel as in benches/pulse.sp, no signal. Its operating point at
* four leakages gives OUT's baseline against I_DET and the levels the block
* decks hold their pins at; an AC run from AVDD gives the ripple coefficient;
* a transient with PD high gives OUT's power-down level.
.include $ROOT/benches/fixture.sp

.param idet=1n pdon=0

* SUPPLIES; AC 1 on AVDD alone
VAVDD AVDD 0 DC {vdd} AC 1
VDVDD DVDD 0 {dvdd}

* CONTROLS: reset switch open; PD high when pdon is 1
VPD pdsrc 0 {pdon*dvdd}
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE AND DETECTOR, NO SIGNAL
VMARK mark 0 0
XH IN IREF AVDD mark harness idet={idet} q=0

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.control
set num_threads=1
* OPERATING POINT AGAINST I_DET
foreach leak 0.1e-9 1e-9 10e-9 30e-9
  alterparam idet = $leak
  reset
  op
  let l_out = v(out)
  let l_in = v(in)
  let l_csaout = v(xdut.csaout)
  let l_shin = v(xdut.shin)
  let l_shout = v(xdut.shout)
  let l_vgg = v(xdut.vgg)
  let l_fold = v(xdut.fold)
  let l_vinrep = v(xdut.vinrep)
  echo "level_op $leak out $&l_out in $&l_in csaout $&l_csaout shin $&l_shin shout $&l_shout vgg $&l_vgg fold $&l_fold vinrep $&l_vinrep"
  destroy all
end

* AVDD TO OUT AT 1 MHz, 1 nA
alterparam idet = 1e-9
reset
ac lin 1 1meg 1meg
let r_re = real(v(out))
let r_im = imag(v(out))
echo "level_ripple 1e6 re $&r_re im $&r_im"
destroy all

* POWER-DOWN LEVEL OF OUT: PD high from the start, 20 us
alterparam pdon = 1
reset
save v(out)
tran 20n 20u 0 100n
meas tran l_pd avg v(out) from=15u to=20u
echo "level_pd out $&l_pd"
.endc
.end
