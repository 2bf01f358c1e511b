dogwood-drain startup_avdd_late: DVDD first, chip reset released at 8 us, AVDD ramps from 0 at 25 us to full at 35 us, against a channel on steady supplies
.include $ROOT/benches/fixture.sp
.include $ROOT/build/seq/seq.sp

* SUPPLIES: DVDD ramps in 5 us; AVDD is 0 V until 25 us, after the hold
* counted from the chip reset's release would have run out (23.5 us), and
* ramps in 10 us
VAVDD AVDD 0 PWL(0 0 25u 0 35u {vdd})
VDVDD DVDD 0 PWL(0 0 5u {dvdd})

* MACRO CONTROLS: active, chip reset released at 8 us, clock from 6 us for 72
* cycles (to 78.5 us): the hold ends by 70 us at every corner, READY is not
* judged here
VPD pdsrc 0 0
XPD PD pdsrc driver
VRSTN rstnsrc 0 PWL(0 0 8u 0 8.001u {dvdd})
XRSTN RST_N rstnsrc driver
XCLK CLK clock_n level={dvdd} delay=6u cycles=72

* REFERENCE CHANNEL ON STEADY SUPPLIES, reset switch open
VAVDDR AVDDR 0 {vdd}
VDVDDR DVDDR 0 {dvdd}
VPDR pdrsrc 0 0
XPDR PDR pdrsrc driver
VRSTR rstrsrc 0 0
XRSTR CFRSTR rstrsrc driver

* REFERENCES AND DETECTORS, NO SIGNAL
VMARK mark 0 0
XH IN IREF AVDD mark harness idet=1n q=0
XHR INR IREFR AVDDR mark harness idet=1n q=0

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CLK RST_N READY TSEL0 TSEL1 TPEN TP dogwood_fe
COUT OUT 0 2p
CREADY READY 0 10f
XREF INR OUTR AVDDR 0 DVDDR 0 IREFR PDR CFRSTR AVDDOKR TSEL0 TSEL1 TPEN TP dogwood_afe
COUTR OUTR 0 2p

.save v(OUT) v(OUTR) v(READY) v(xdut.avddok)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* to 110 us after the ramp's end: a settling time up to the row's 100 us is
* read, a longer one is not settled by the record's end and fails
tran 10n 145u 0 100n
linearize v(out) v(outr) v(ready) v(xdut.avddok)
wrdata startup.dat v(out) v(outr) v(ready) v(xdut.avddok)
echo "tolerance_mv 2" > run.par
echo "covers_us 100" >> run.par
echo "from_us 35" >> run.par
echo "ready_judged 0" >> run.par
.endc
.end
