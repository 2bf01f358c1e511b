dogwood-drain ipd: AVDD current in power-down at 1 nA, whole macro with its sequencer
.include $ROOT/benches/fixture.sp
.include $ROOT/build/seq/seq.sp

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* CONTROLS: power-down throughout, chip reset for the first 2 us, clock running
VPD pdsrc 0 {dvdd}
XPD PD pdsrc driver
VRSTN rstnsrc 0 PWL(0 0 2u 0 2.001u {dvdd})
XRSTN RST_N rstnsrc driver
XCLK CLK clock level={dvdd}

* REFERENCE AND DETECTOR, NO SIGNAL
VMARK mark 0 0
XH IN IREF AVDD mark harness idet=1n q=0

* MODE PINS: 1 us, the test pulse off
XMODE TSEL0 TSEL1 TPEN TP AVDD DVDD mode_pins

XDUT IN OUT AVDD 0 DVDD 0 IREF PD CLK RST_N READY TSEL0 TSEL1 TPEN TP dogwood_fe
COUT OUT 0 2p
CREADY READY 0 10f

.save i(VAVDD) i(VDVDD) i(v.xh.xiref.vmet) v(IREF) v(IN) v(OUT) v(AVDD)
.control
set num_threads=1
tran 10n 30u 0 50n
meas tran iavdd avg i(VAVDD) from=20u to=30u
meas tran idvdd avg i(VDVDD) from=20u to=30u
let iavdd_na = -iavdd * 1e9
let idvdd_na = -idvdd * 1e9
echo "iavdd_na = $&iavdd_na"
echo "idvdd_na = $&idvdd_na"
* What the open IREF pin still takes from the chip's reference.
meas tran imet avg i(v.xh.xiref.vmet) from=20u to=30u
let iref_na = imet * 1e9
echo "iref_na = $&iref_na"
* The highest level of an analog pin in power-down (IREF floats up toward
* AVDD with the reference out of compliance), and its margin under AVDD.
meas tran vmax_iref max v(IREF) from=20u to=30u
meas tran vmax_in max v(IN) from=20u to=30u
meas tran vmax_out max v(OUT) from=20u to=30u
let vpin_max = vmax_iref
if vmax_in > vpin_max
  let vpin_max = vmax_in
end
if vmax_out > vpin_max
  let vpin_max = vmax_out
end
let vpin_max_mv = vpin_max * 1e3
meas tran vavdd min v(AVDD) from=20u to=30u
let pin_margin_mv = (vavdd - vpin_max) * 1e3
let vmax_iref_mv = vmax_iref * 1e3
echo "vmax_iref_mv = $&vmax_iref_mv"
echo "vpin_max_mv = $&vpin_max_mv"
echo "pin_margin_mv = $&pin_margin_mv"
* The lowest: IN holds the detector's leakage with the amplifier off.
meas tran vmin_iref min v(IREF) from=20u to=30u
meas tran vmin_in min v(IN) from=20u to=30u
meas tran vmin_out min v(OUT) from=20u to=30u
let vpin_min = vmin_iref
if vmin_in < vpin_min
  let vpin_min = vmin_in
end
if vmin_out < vpin_min
  let vpin_min = vmin_out
end
let vpin_min_mv = vpin_min * 1e3
echo "vpin_min_mv = $&vpin_min_mv"
.endc
.end
