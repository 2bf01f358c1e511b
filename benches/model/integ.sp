dogwood-drain model block: the integrator with its output pole, SHOUT to OUT, and its passives alone
* The integrator as in the channel: driven by the shaper (itself fed by N I_DET
* and AC 1 A into SHIN through C_O, as in the shaper's deck), its bias from
* the bias cell, 2 pF and the wire at OUT. v(out)/v(shout) is its response
* with the real source and load. Beside it, integ_fb (R3, R4 || C3, R_OUT,
* C_OUT) around an ideal amplifier (gain 1e6), driven by 1 V AC and loaded the
* same: the passives' response, by which the real one is divided to give the
* op-amp's share. A DC sweep of the source gives the two stages' static laws
* on their loads: SHOUT against the current into SHIN, OUT against SHOUT.
* The same AC run at 0.1, 10 and 30 nA (scale) gives the stage's response at
* the levels that each leakage sets. tsel sets the peaking-time mode (0.5, 1
* or 2 us); leaks 0 runs the 1 nA level alone, without the DC sweep (the
* other modes' fits).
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

* SOURCE: the shaper, fed as in the channel
ISRC 0 shin DC {nidet*scale} AC 1
CO shin cso {c_o}
VCSO cso 0 {vcs}
xmode sh_a shb_a lg_a lgb_a AVDD mode_levels tsel={tsel}
xsh shin shout vinrep ibtia pd_a pdb_a sh_a lg_a lgb_a AVDD 0 shaper

* THE INTEGRATOR, 2 pF AT OUT
xint shout out vinrep ibint pd_a pdb_a sh_a shb_a lg_a lgb_a AVDD 0 integ
CWVINREP vinrep 0 50f
CWSHOUT shout 0 30f
CWOUT out 0 30f
COUT out 0 2p

* THE PASSIVES ALONE: integ_fb around an ideal amplifier, the same load
VSI shi 0 DC {vshout} AC 1
VREFI vrefi 0 {vshin}
EOPI oai 0 vrefi sumi 1e6
XFBI shi sumi oai outi sh_a shb_a lg_a lgb_a AVDD 0 integ_fb
CWOUTI outi 0 30f
COUTI outi 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 30meg
let h = v(out) / v(shout)
let h_re = real(h)
let h_im = imag(h)
let hi_re = real(v(outi))
let hi_im = imag(v(outi))
wrdata integ_ac.dat h_re h_im hi_re hi_im
if leaks = 0
  quit
end
destroy all
alterparam scale = 0.1
reset
ac dec 20 10k 30meg
let h = v(out) / v(shout)
let h_re = real(h)
let h_im = imag(h)
let hi_re = real(v(outi))
let hi_im = imag(v(outi))
wrdata integ_ac_0p1n.dat h_re h_im hi_re hi_im
destroy all
alterparam scale = 10
reset
ac dec 20 10k 30meg
let h = v(out) / v(shout)
let h_re = real(h)
let h_im = imag(h)
let hi_re = real(v(outi))
let hi_im = imag(v(outi))
wrdata integ_ac_10n.dat h_re h_im hi_re hi_im
destroy all
alterparam scale = 30
reset
ac dec 20 10k 30meg
let h = v(out) / v(shout)
let h_re = real(h)
let h_im = imag(h)
let hi_re = real(v(outi))
let hi_im = imag(v(outi))
wrdata integ_ac_30n.dat h_re h_im hi_re hi_im
destroy all

alterparam scale = 1
reset

* STATIC LAWS: the current into SHIN from 0 to 2 uA (SHOUT about 335 mV down)
dc ISRC 0 2u 10n
wrdata integ_dc.dat v(shout) v(out)
.endc
.end
