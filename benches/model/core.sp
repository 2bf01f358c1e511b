dogwood-drain model block: the core alone, the reset's law, C_F, C_O and the reset switch
* fe_core with its pins held at the channel's levels at 1 nA (vin, vshin, vgg,
* vfold from the levels deck): IN and SHIN by sources, as the charge amplifier
* and the shaper hold them; CSAOUT swept, as V_SD, from a copy of IN's level.
* The current into IN is M1's, into SHIN M2's (24 units). An AC run at the
* 1 nA point (vcs) gives C_F and C_O, a sweep with CFRST at AVDD (swon 1) the
* switch and RSW. The AC run at levels about the 1 nA point gives C_F and C_O
* against CSAOUT's level.
.param swon=0 dvcs=0
VIN IN 0 {vin}
VREF inref 0 {vin}
VSH SHIN 0 {vshin}
VGG VGG 0 {vgg}
VFOLD FOLD 0 {vfold}
VCS CSAOUT inref DC {vcs-vin+dvcs} AC 1
VCF CFRST 0 {swon*vdd}
XFE IN CSAOUT FOLD VGG SHIN CFRST 0 0 fe_core $ INJ on 0, as the test-pulse mux holds it with TPEN low

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* THE RESET'S LAW: M1 and M2 against V_SD = CSAOUT - IN, switch open
dc VCS -0.15 1.05 0.002
let i_m1 = i(VIN)
let i_m2 = i(VSH)
wrdata law.dat i_m1 i_m2
destroy all

* C_F AND C_O AT 1 MHz, at the 1 nA point
ac lin 1 1meg 1meg
let c_f = imag(i(VIN)) / (2 * pi * 1e6)
let c_o = imag(i(VSH)) / (2 * pi * 1e6)
echo "core_caps 1e6 c_f $&c_f c_o $&c_o"
destroy all

* THE SAME AGAINST CSAOUT'S LEVEL, -0.2 to +0.3 V about the 1 nA point (the
* leakages' levels and a 50 fC pulse's swing): C_O/C_F against the level
foreach d -0.2 -0.15 -0.1 -0.05 0.05 0.1 0.15 0.2 0.25 0.3
  alterparam dvcs = $d
  reset
  ac lin 1 1meg 1meg
  let c_f = imag(i(VIN)) / (2 * pi * 1e6)
  let c_o = imag(i(VSH)) / (2 * pi * 1e6)
  echo "core_caps_at $d c_f $&c_f c_o $&c_o"
  destroy all
end
alterparam dvcs = 0

* THE SWITCH AND RSW, CFRST at AVDD
alterparam swon = 1
reset
dc VCS -0.01 0.01 0.001
let i_sw = i(VIN)
wrdata switch.dat i_sw
.endc
.end
