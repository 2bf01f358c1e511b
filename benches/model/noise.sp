dogwood-drain model block: the channel's output noise and its gain from IN, for the model's noise
* The channel as in benches/enc.sp: .noise at OUT over 10 Hz to 100 MHz with
* the detector's shot noise, input VMARK, whose 1 V drives q/10 ns = 1 uA/V
* out of IN (q 10 fC). onoise over inoise is |v(out)/v(mark)|. The totals at
* 0.1 and 10 nA are the .noise ENC that the model's own noise runs are set
* against (make model-noise).
.include $ROOT/benches/fixture.sp

.param idet=1n q=10f

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: active, reset switch open
VPD pdsrc 0 0
XPD PD pdsrc driver
VRST rstsrc 0 0
XRST CFRST rstsrc driver

* REFERENCE, DETECTOR AND THE AC INPUT
VMARK mark 0 DC 0 AC 1
XH IN IREF AVDD mark harness idet={idet} q={q}

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CFRST AVDDOK TSEL0 TSEL1 TPEN TP dogwood_afe
COUT OUT 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(OUT) VMARK dec 20 10 100meg 1
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
destroy all
alterparam idet = 0.1e-9
reset
noise v(OUT) VMARK dec 20 10 100meg 1
setplot noise1
wrdata noise_0p1n.dat onoise_spectrum inoise_spectrum
destroy all
alterparam idet = 10e-9
reset
noise v(OUT) VMARK dec 20 10 100meg 1
setplot noise1
wrdata noise_10n.dat onoise_spectrum inoise_spectrum
.endc
.end
