dogwood-drain startup_ref_rest: supplies ramp in 10 us and the reference starts from rest at 1 us; PD is held until the reference is within 1 % and released at 170 us, against a channel on steady supplies
.include $ROOT/benches/fixture.sp
.include $ROOT/build/seq/seq.sp

* RAMPED SUPPLIES
VAVDD AVDD 0 PWL(0 0 10u {vdd})
VDVDD DVDD 0 PWL(0 0 10u {dvdd})

* MACRO CONTROLS: chip reset released at 20 us, clock from 165 us (PD holds
* the sequencer until then), PD held until 170 us. The reference's diode is
* within 1 % of its current from 159 to 165 us over the corners (its 1 uA
* charges 100 pF from AVDD); the post-processing checks it at the release.
VPD pdsrc 0 PWL(0 {dvdd} 170u {dvdd} 170.001u 0)
XPD PD pdsrc driver
VRSTN rstnsrc 0 PWL(0 0 20u 0 20.001u {dvdd})
XRSTN RST_N rstnsrc driver
XCLK CLK clock level={dvdd} delay=165u

* REFERENCE CHANNEL ON STEADY SUPPLIES, reset switch open
VAVDDR AVDDR 0 {vdd}
VDVDDR DVDDR 0 {dvdd}
VPDR pdrsrc 0 0
XPDR PDR pdrsrc driver
VRSTR rstrsrc 0 0
XRSTR CFRSTR rstrsrc driver

* REFERENCES AND DETECTORS, NO SIGNAL: the channel's reference starts from rest
VMARK mark 0 0
XH IN IREF AVDD mark harness idet=1n q=0 ton=1u
XHR INR IREFR AVDDR mark harness idet=1n q=0

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CLK RST_N READY TSEL0 TSEL1 TPEN TP dogwood_fe
COUT OUT 0 2p
CREADY READY 0 10f
XREF INR OUTR AVDDR 0 DVDDR 0 IREFR PDR CFRSTR AVDDOKR TSEL0 TSEL1 TPEN TP dogwood_afe
COUTR OUTR 0 2p

.save v(OUT) v(OUTR) v(READY) i(v.xh.xiref.vmd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 300u 0 100n
let idiode = abs(i(v.xh.xiref.vmd))
linearize v(out) v(outr) v(ready) idiode
wrdata startup.dat v(out) v(outr) v(ready) idiode
echo "tolerance_mv 2" > run.par
echo "covers_us 100" >> run.par
echo "from_us 170" >> run.par
echo "reference_within_pct 1" >> run.par
.endc
.end
