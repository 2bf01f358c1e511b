dogwood-drain startup: AVDD and DVDD ramp from 0 in 10 us, chip reset to 20 us, against a channel on steady supplies
.include $ROOT/benches/fixture.sp
.include $ROOT/build/seq/seq.sp

* RAMPED SUPPLIES
VAVDD AVDD 0 PWL(0 0 10u {vdd})
VDVDD DVDD 0 PWL(0 0 10u {dvdd})

* MACRO CONTROLS: active, chip reset released at 20 us, clock from 12 us
VPD pdsrc 0 0
XPD PD pdsrc driver
VRSTN rstnsrc 0 PWL(0 0 20u 0 20.001u {dvdd})
XRSTN RST_N rstnsrc driver
XCLK CLK clock level={dvdd} delay=12u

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

.save v(OUT) v(OUTR) v(READY)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 250u 0 50n
linearize v(out) v(outr) v(ready)
wrdata startup.dat v(out) v(outr) v(ready)
echo "tolerance_mv 2" > run.par
echo "covers_us 100" >> run.par
echo "from_us 0" >> run.par
.endc
.end
