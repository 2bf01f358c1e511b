dogwood-drain opamps: white noise and open-loop gain of the shaper's and the integrator's op-amps, each alone on its own load
.include $ROOT/benches/fixture.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pd 0 0
RRST 0 CFRST 1k

* REFERENCE AND DETECTOR: 2 pF and 1 nA
VMARK mark 0 0
XH IN IREF AVDD mark harness idet=1n q=0

* THE CHANNEL, FOR VINREP AT ITS OWN LEVEL
xlspd pd pd_a pdb_a DVDD 0 AVDD 0 lvlshift
xlsrst CFRST cfrst_a cfrstb_a DVDD 0 AVDD 0 lvlshift
xbias IREF vinrep vgg ibcsa ibtia ibint pd_a pdb_a AVDD 0 bias
xfe IN csaout fold vgg shin cfrst_a 0 0 fe_core
xcsa fold csaout ibcsa pd_a pdb_a cfrst_a cfrstb_a AVDD 0 csa_amp
xmode sh_a shb_a lg_a lgb_a AVDD mode_levels
xsh shin shout vinrep ibtia pd_a pdb_a sh_a lg_a lgb_a AVDD 0 shaper
xint shout out vinrep ibint pd_a pdb_a sh_a shb_a lg_a lgb_a AVDD 0 integ
COUT out 0 2p

* OP-AMPS UNDER TEST, with 5 uA bias sinks as from the bias block. A copy of VINREP
* keeps the test loads off the channel's own VINREP.
EVR vr 0 vinrep 0 1
IBT1 ibt1 0 5u
IBT2 ibt2 0 5u
IBI1 ibi1 0 5u
IBI2 ibi2 0 5u

* followers for noise; load R_F2 || R3 and R4
VNT int 0 DC 0.5 AC 1
xnt int outnt outnt ibt1 pd_a pdb_a AVDD 0 opamp
RNT outnt vr 25.5k
VNI ini 0 DC 0.5 AC 1
xni ini outni outni ibi1 pd_a pdb_a AVDD 0 int_amp
RNI outni vr 127k

* open loop: a DC servo (1 Gohm, 1 F) holds each output at the level VSx sets above
* VINREP, and VSx also carries the AC test signal
xot vr inmt outot ibt2 pd_a pdb_a AVDD 0 opamp
ROT outot vr 25.5k
RBT outot fbt 1g
CBT fbt 0 1
VST fbt inmt DC 0 AC 1
xoi vr inmi outoi ibi2 pd_a pdb_a AVDD 0 int_amp
ROI outoi vr 127k
RBI outoi fbi 1g
CBI fbi 0 1
VSI fbi inmi DC 0 AC 1

.control
set num_threads=1
op
let vref = v(vinrep)
set vref = "$&vref"
alter VNT dc = $vref
alter VNI dc = $vref

* input-referred white noise at 100 kHz, nV/rtHz
noise v(outnt) VNT lin 1 100k 100k
let en_tia_nv = inoise_spectrum*1e9
print en_tia_nv
noise v(outni) VNI lin 1 100k 100k
let en_int_nv = inoise_spectrum*1e9
print en_int_nv

* open-loop gain in dB at 10 Hz over each output's swing, levels in mV: SHOUT
* falls from VINREP, OUT rises
foreach level 150 300 450
  alter VST dc = $level*1e-3 - $vref
  ac lin 1 10 10
  let a_tia_{$level}mv_db = db(v(outot))
  print a_tia_{$level}mv_db
end
foreach level 500 800 1100
  alter VSI dc = $level*1e-3 - $vref
  ac lin 1 10 10
  let a_int_{$level}mv_db = db(v(outoi))
  print a_int_{$level}mv_db
end
.endc
.end
