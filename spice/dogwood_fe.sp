* dogwood-drain front end: the analog channel and the macro with its sequencer.
* Leaf cells come from their xschem netlists; shaper and integ from spice/.

.subckt dogwood_afe IN OUT AVDD AVSS DVDD DVSS IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP
* CONTROL LEVELS
xlspd PD pd_a pdb_a DVDD DVSS AVDD AVSS lvlshift
xlsrst CFRST cfrst_a cfrstb_a DVDD DVSS AVDD AVSS lvlshift

* PEAKING-TIME MODE: TSEL = 00 1 us, 01 0.5 us (sh_a), 1x 2 us (lg_a)
xlst0 TSEL0 tsel0_a tsel0b_a DVDD DVSS AVDD AVSS lvlshift
xlst1 TSEL1 lg_a lgb_a DVDD DVSS AVDD AVSS lvlshift
xdec tsel0b_a lg_a sh_a shb_a AVDD AVSS tsel_dec

* TEST PULSE: C_INJ's bottom plate (inj) on TP or AVSS
xlstp TPEN tpen_a tpenb_a DVDD DVSS AVDD AVSS lvlshift
xmux TP inj tpen_a tpenb_a AVDD AVSS tp_mux

* AVDD POWER-ON FLAG, into DVDD for the sequencer
xpor AVDDOK AVDD AVSS DVDD DVSS avdd_por

* BIAS
xbias IREF vinrep vgg ibcsa ibtia ibint pd_a pdb_a AVDD AVSS bias

* CHARGE AMPLIFIER AND RESET
xfe IN csaout fold vgg shin cfrst_a AVSS inj fe_core
xcsa fold csaout ibcsa pd_a pdb_a cfrst_a cfrstb_a AVDD AVSS csa_amp

* SHAPER AND INTEGRATOR
xsh shin shout vinrep ibtia pd_a pdb_a sh_a lg_a lgb_a AVDD AVSS shaper
xint shout OUT vinrep ibint pd_a pdb_a sh_a shb_a lg_a lgb_a AVDD AVSS integ

* WIRE LOADS BETWEEN BLOCKS (estimates)
CWVINREP vinrep AVSS 50f
CWSHOUT shout AVSS 30f
CWOUT OUT AVSS 30f
CWCTL cfrst_a AVSS 20f
.ends dogwood_afe

.subckt dogwood_fe IN OUT AVDD AVSS DVDD DVSS IREF PD CLK RST_N READY TSEL0 TSEL1 TPEN TP
* AVDD's power-on flag resets the sequencer until AVDD has been up for its
* timer, so the hold starts again whenever AVDD arrives late.
xseq CLK RST_N PD avddok cfrst READY DVDD DVSS seq
xafe IN OUT AVDD AVSS DVDD DVSS IREF PD cfrst avddok TSEL0 TSEL1 TPEN TP dogwood_afe
CWCFRST cfrst DVSS 10f
CWAVDDOK avddok DVSS 20f
.ends dogwood_fe
