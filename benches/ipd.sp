dogwood-drain ipd: AVDD current in power-down at 1 nA, whole macro with its sequencer
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/shaper.sp
.include $ROOT/spice/integ.sp
.include $ROOT/spice/dogwood_fe.sp
.include $ROOT/build/seq/seq.sp

* SUPPLIES AND REFERENCE
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFSUP refsup 0 {vdd}
IREF refsup IREF 1u

* CONTROLS: power-down throughout, chip reset for the first 2 us, clock running
VPD pdsrc 0 {dvdd}
XPD PD pdsrc driver
VRSTN rstnsrc 0 PWL(0 0 2u 0 2.001u {dvdd})
XRSTN RST_N rstnsrc driver
XCLK CLK clock level={dvdd}

* DETECTOR, NO SIGNAL
VMARK mark 0 0
XDET IN mark detector idet=1n q=0

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CLK RST_N READY dogwood_fe
COUT OUT 0 2p
CREADY READY 0 10f

.save i(VAVDD) i(VDVDD)
.control
set num_threads=1
tran 10n 30u 0 50n
meas tran iavdd avg i(VAVDD) from=20u to=30u
meas tran idvdd avg i(VDVDD) from=20u to=30u
let iavdd_na = -iavdd * 1e9
let idvdd_na = -idvdd * 1e9
echo "iavdd_na = $&iavdd_na"
echo "idvdd_na = $&idvdd_na"
.endc
.end
