dogwood-drain model block: the transimpedance shaper, SHIN to SHOUT, and its passives alone
* The shaper as in the channel: its bias from the bias cell behind the PD level
* shifter, SHIN fed by a current source (N I_DET at DC, nidet) through the
* source impedance of C_O (c_o) to CSAOUT's level (vcs), and the integrator
* with 2 pF at OUT as its load. VSHIN, a 0 V source between the source with
* C_O and the shaper's SHIN, reads the current that enters the shaper, as the
* charge amplifier's deck reads it: v(shout)/i(VSHIN) is the transimpedance
* that the model chains after that deck's current (v(shout) over the source's
* 1 A would count the share lost into C_O twice). Beside it, its feedback network shaper_fb
* around an ideal amplifier (gain 1e6) on the same current: the passives'
* response, by which the real one is divided to give the op-amp's share.
* The same AC run at 0.1, 10 and 30 nA (scale) gives the stage's response at
* the levels that each leakage sets. tsel sets the peaking-time mode (0.5, 1
* or 2 us); leaks 0 runs the 1 nA level alone (the other modes' fits).
.include $ROOT/benches/fixture.sp

* the leakage relative to 1 nA: the runs at 0.1, 10 and 30 nA set it
.param scale=1 tsel=1 leaks=1
.csparam leaks={leaks}

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
XIREF IREF AVDD reference

* CONTROLS: active
VPD pdsrc 0 0
XPD PD pdsrc driver
xlspd PD pd_a pdb_a DVDD 0 AVDD 0 lvlshift
xbias IREF vinrep vgg ibcsa ibtia ibint pd_a pdb_a AVDD 0 bias
* the charge amplifier's 20 uA bias leg, its mirror diode stood in for by a
* resistor that holds IBCSA about a V_SG below AVDD
RIBCSA AVDD ibcsa 36k

* SOURCE: N I_DET and AC 1 A into SHIN, C_O to CSAOUT's level
ISRC 0 src DC {nidet*scale} AC 1
CO src cso {c_o}
VSHIN src shin 0
VCSO cso 0 {vcs}

* THE SHAPER, LOADED BY THE INTEGRATOR
xmode sh_a shb_a lg_a lgb_a AVDD mode_levels tsel={tsel}
xsh shin shout vinrep ibtia pd_a pdb_a sh_a lg_a lgb_a AVDD 0 shaper
xint shout out vinrep ibint pd_a pdb_a sh_a shb_a lg_a lgb_a AVDD 0 integ
CWVINREP vinrep 0 50f
CWSHOUT shout 0 30f
CWOUT out 0 30f
COUT out 0 2p

* THE PASSIVES ALONE: shaper_fb around an ideal amplifier
ISRCI 0 shini DC {nidet*scale} AC 1
VREFI vrefi 0 {vshin}
EOPI shouti 0 vrefi shini 1e6
XFBI shouti shini sh_a lg_a lgb_a 0 shaper_fb

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 30meg
let z_re = real(v(shout) / i(VSHIN))
let z_im = imag(v(shout) / i(VSHIN))
let zi_re = real(v(shouti))
let zi_im = imag(v(shouti))
wrdata shaper_ac.dat z_re z_im zi_re zi_im
if leaks = 0
  quit
end
destroy all
alterparam scale = 0.1
reset
ac dec 20 10k 30meg
let z_re = real(v(shout) / i(VSHIN))
let z_im = imag(v(shout) / i(VSHIN))
let zi_re = real(v(shouti))
let zi_im = imag(v(shouti))
wrdata shaper_ac_0p1n.dat z_re z_im zi_re zi_im
destroy all
alterparam scale = 10
reset
ac dec 20 10k 30meg
let z_re = real(v(shout) / i(VSHIN))
let z_im = imag(v(shout) / i(VSHIN))
let zi_re = real(v(shouti))
let zi_im = imag(v(shouti))
wrdata shaper_ac_10n.dat z_re z_im zi_re zi_im
destroy all
alterparam scale = 30
reset
ac dec 20 10k 30meg
let z_re = real(v(shout) / i(VSHIN))
let z_im = imag(v(shout) / i(VSHIN))
let zi_re = real(v(shouti))
let zi_im = imag(v(shouti))
wrdata shaper_ac_30n.dat z_re z_im zi_re zi_im
.endc
.end
