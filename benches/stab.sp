dogwood-drain stab: loop gains by Tian probes at CSAOUT, SHOUT and the integrator's op-amp output, and the charge amplifier with its reset switch closed
.include $ROOT/benches/fixture.sp

.param vcsa=0 icsa=0 vtia=0 itia=0 vint=0 iint=0 rst=0 tsel=1

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active; the reset switch is set by rst
VPD pd 0 0
VRST rst_src 0 {rst*dvdd}
RRST rst_src CFRST 1k

* REFERENCE AND DETECTOR: 2 pF and 1 nA
VMARK mark 0 0
XH IN IREF AVDD mark harness idet=1n q=0

* THE CHANNEL, WIRED AS IN dogwood_afe WITH EACH LOOP OPENED AT ITS DRIVER
xlspd pd pd_a pdb_a DVDD 0 AVDD 0 lvlshift
xlsrst CFRST cfrst_a cfrstb_a DVDD 0 AVDD 0 lvlshift
xbias IREF vinrep vgg ibcsa ibtia ibint pd_a pdb_a AVDD 0 bias
xfe IN csa_y fold vgg shin cfrst_a 0 0 fe_core
xcsa fold csa_x ibcsa pd_a pdb_a cfrst_a cfrstb_a AVDD 0 csa_amp
xtia vinrep shin tia_x ibtia pd_a pdb_a AVDD 0 opamp
xmode sh_a shb_a lg_a lgb_a AVDD mode_levels tsel={tsel}
xtiafb tia_y shin sh_a lg_a lgb_a 0 shaper_fb
xintamp vinrep sum int_x ibint pd_a pdb_a AVDD 0 int_amp
xintfb tia_y sum int_y out sh_a shb_a lg_a lgb_a AVDD 0 integ_fb
COUT out 0 2p
CWVINREP vinrep 0 50f
CWSHOUT tia_y 0 30f
CWOUT out 0 30f
CWCTL cfrst_a 0 20f

* PROBES: v(y) - v(x) = V, and I pushed into x
VPcsa csa_y csa_x DC 0 AC {vcsa}
IPcsa 0 csa_x DC 0 AC {icsa}
VPtia tia_y tia_x DC 0 AC {vtia}
IPtia 0 tia_x DC 0 AC {itia}
VPint int_y int_x DC 0 AC {vint}
IPint 0 int_x DC 0 AC {iint}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the probe current from x to y is minus the source's branch current
let k = 0
foreach node csa tia int csa_hold
  let k = k + 1
  if k = 4
    alterparam rst = 1
    set loop = csa
  else
    set loop = $node
  end
  alterparam v{$loop} = 1
  alterparam i{$loop} = 0
  reset
  ac dec 20 0.01 1g
  let vr = real(v({$loop}_x))
  let vi = imag(v({$loop}_x))
  let ir = -real(i(vp{$loop}))
  let ii = -imag(i(vp{$loop}))
  wrdata stab_{$node}_v.dat vr vi ir ii
  destroy all
  alterparam v{$loop} = 0
  alterparam i{$loop} = 1
  reset
  ac dec 20 0.01 1g
  let vr = real(v({$loop}_x))
  let vi = imag(v({$loop}_x))
  let ir = -real(i(vp{$loop}))
  let ii = -imag(i(vp{$loop}))
  wrdata stab_{$node}_i.dat vr vi ir ii
  destroy all
  alterparam i{$loop} = 0
end
echo "loops 4" > run.par
.endc
.end
