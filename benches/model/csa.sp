dogwood-drain model block: the charge amplifier with the reset and its compensation, detector to SHIN
* The detector (2 pF, I_DET) drives IN; fe_core and csa_amp with the bias and
* the level shifters as in dogwood_afe; the shaper and the integrator load
* SHIN as in the channel. VSHIN, a 0 V source between the core's SHIN and the
* shaper's, reads the current that the core passes on. AC 1 A drawn out of IN:
* i(VSHIN) is the charge gain, N C_O/C_F times the charge amplifier's share,
* with its closed-loop rise. The same at 0.1, 10 and 30 nA gives the charge
* amplifier's share against CSAOUT's level, which the leakage sets. tsel sets
* the peaking-time mode (0.5, 1 or 2 us): the shaper's input impedance, which
* takes the current from C_O, follows its feedback network. leaks 0 runs the
* 1 nA level alone (the other modes' fits).
.include $ROOT/benches/fixture.sp

.param idet=1n tsel=1 leaks=1
.csparam leaks={leaks}

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND THE AC SIGNAL, drawn out of IN
VMARK mark 0 0
XH IN IREF AVDD mark harness idet={idet} q=0
IAC IN 0 DC 0 AC 1

* THE CHANNEL'S FRONT, AS IN dogwood_afe
xlspd PD pd_a pdb_a DVDD 0 AVDD 0 lvlshift
xlsrst CFRST cfrst_a cfrstb_a DVDD 0 AVDD 0 lvlshift
xbias IREF vinrep vgg ibcsa ibtia ibint pd_a pdb_a AVDD 0 bias
xfe IN csaout fold vgg shin_core cfrst_a 0 0 fe_core $ INJ on 0, as the test-pulse mux holds it with TPEN low
xcsa fold csaout ibcsa pd_a pdb_a cfrst_a cfrstb_a AVDD 0 csa_amp
VSHIN shin_core shin 0

* THE LOAD: SHAPER AND INTEGRATOR, 2 pF AT OUT
xmode sh_a shb_a lg_a lgb_a AVDD mode_levels tsel={tsel}
xsh shin shout vinrep ibtia pd_a pdb_a sh_a lg_a lgb_a AVDD 0 shaper
xint shout out vinrep ibint pd_a pdb_a sh_a shb_a lg_a lgb_a AVDD 0 integ
CWVINREP vinrep 0 50f
CWSHOUT shout 0 30f
CWOUT out 0 30f
CWCTL cfrst_a 0 20f
COUT out 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 30meg
let h_re = real(i(VSHIN))
let h_im = imag(i(VSHIN))
wrdata csa_ac.dat h_re h_im
if leaks = 0
  quit
end
destroy all
alterparam idet = 0.1e-9
reset
ac dec 20 10k 30meg
let h_re = real(i(VSHIN))
let h_im = imag(i(VSHIN))
wrdata csa_ac_0p1n.dat h_re h_im
destroy all
alterparam idet = 10e-9
reset
ac dec 20 10k 30meg
let h_re = real(i(VSHIN))
let h_im = imag(i(VSHIN))
wrdata csa_ac_10n.dat h_re h_im
destroy all
alterparam idet = 30e-9
reset
ac dec 20 10k 30meg
let h_re = real(i(VSHIN))
let h_im = imag(i(VSHIN))
wrdata csa_ac_30n.dat h_re h_im
.endc
.end
