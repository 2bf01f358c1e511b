dogwood-drain tp: the test pulse, C_INJ's charge for a 0.25 V and a 1.25 V falling step on TP, referred through the detector's gain, and the step with TPEN low
.include $ROOT/benches/fixture.sp

.param idet=1n q=10f tsel=1 tpen=1 tpdv=0.25 tpt=25u

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND SIGNAL: 10 fC at 3 us in the first run
VMARK mark 0 PULSE(0 1 3u 1n 1n 9n)
XH IN IREF AVDD mark harness idet={idet} q={q}

* MODE PINS: the peaking time tsel; TPEN set per run (static from the operating
* point: it is changed only in power-down); TP falls by tpdv at tpt
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins tsel={tsel} tpen={tpen} tpdv={tpdv} tpt={tpt}

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.save v(OUT) v(mark) v(TP) v(xdut.inj)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "runs 3" > run.par
echo "charge_fc 10" >> run.par
* 1: TPEN high, 10 fC from the detector at 3 us, TP down 0.25 V at 25 us, when
* the detector's pulse has died away in the 2 us mode too
tran 2n 34u 0 5n
linearize v(out) v(mark) v(tp)
wrdata tp_1.dat v(out) v(mark) v(tp)
echo "tpen_1 1" >> run.par
echo "tpdv_1 0.25" >> run.par
destroy all
* 2: TPEN high, no detector charge, TP down 1.25 V at 3 us
alterparam q = 0
alterparam tpdv = 1.25
alterparam tpt = 3u
reset
tran 2n 12u 0 5n
linearize v(out) v(mark) v(tp)
wrdata tp_2.dat v(out) v(mark) v(tp)
echo "tpen_2 1" >> run.par
echo "tpdv_2 1.25" >> run.par
destroy all
* 3: the same step with TPEN low, from its own operating point
alterparam tpen = 0
reset
tran 2n 12u 0 5n
linearize v(out) v(mark) v(tp)
wrdata tp_3.dat v(out) v(mark) v(tp)
echo "tpen_3 0" >> run.par
echo "tpdv_3 1.25" >> run.par
.endc
.end
