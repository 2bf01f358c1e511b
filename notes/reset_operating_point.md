# Operating point of the reset unit

The reset device M1 and each of the 24 units of M2 carry the detector leakage
(M2: 24 times it) with the gate at VGG and the source on CSAOUT. Its V_SG at the
leakage sets CSAOUT, so it sets both the saturation margin at low leakage
(V_SD = CSAOUT - V(IN) >= 5 U_T at ff_hot, 0.1 nA) and the swing left for the
signal at high leakage (CSAOUT + Q/C_F under the charge amplifier's top of
swing at ss_cold).

## Runs

One unit, drain at 0.5 V, gate at 0 V, body on the source, source swept; V_SG in
volts where the drain current reaches each value.

First survey: plain ngspice on `libs.tech/combined/sky130.lib.spice` with the
process corner's `.lib` section (tt 27 C, ss 0 C, ff 70 C); the unit as four or two
L = 20 um devices in series.

| W (um) | L (um) | corner | 0.1 nA | 1 nA | 10 nA | 30 nA |
|---|---|---|---|---|---|---|
| 0.84 | 80 | tt | 0.791 | 0.934 | 1.115 | 1.255 |
| 0.84 | 80 | ss_cold | 0.868 | 1.001 | 1.171 | 1.305 |
| 0.84 | 80 | ff_hot | 0.682 | 0.834 | 1.034 | 1.184 |
| 1.5 | 80 | ss_cold | 0.866 | 0.996 | 1.149 | 1.255 |
| 3 | 80 | ss_cold | 0.854 | 0.980 | 1.122 | 1.209 |
| 3 | 80 | ff_hot | 0.689 | 0.821 | 0.986 | 1.087 |
| 5 | 80 | ss_cold | 0.848 | 0.968 | 1.103 | 1.179 |
| 0.42 | 40 | tt | 0.740 | 0.875 | 1.049 | 1.188 |
| 0.42 | 40 | ff_hot | 0.648 | 0.799 | 0.987 | 1.129 |
| 0.84 | 40 | tt | 0.759 | 0.897 | 1.052 | 1.158 |
| 0.84 | 40 | ss_cold | 0.837 | 0.966 | 1.111 | 1.212 |
| 0.84 | 40 | ff_hot | 0.648 | 0.793 | 0.966 | 1.081 |
| 1.5 | 40 | ss_cold | 0.837 | 0.963 | 1.099 | 1.183 |
| 1.5 | 40 | ff_hot | 0.660 | 0.796 | 0.958 | 1.056 |

The chosen unit is kept under the bench `reset_op`, which signoff runs at every
corner (`signoff sim signoff/dogwood.toml reset_op --corner C`; its figures are
vsg_0p1n_v, vsg_1n_v, vsg_10n_v, vsg_30n_v and agree with the last three rows of
0.84 x 40 to 1 mV).

## Choice

- V_SG at 0.1 nA hardly moves with W: the narrow-width threshold rise and the
  lower overdrive cancel. What W buys is a lower V_SG at 10 and 30 nA, by
  giving the device less overdrive.
- At ss_cold the architecture's unit (W 0.84, L 80) needs 1.17 V at 10 nA; with
  50 fC on a 200 fF C_F that is 1.42 V, above the charge amplifier's top of
  swing (about AVDD - 0.3 V = 1.32 V). The linearity row covers 50 fC at any
  leakage in range, so this case must hold.
- W 0.84, L 40 (two 20 um devices) gives 1.11 V at 10 nA and ss_cold and still
  0.65 V at 0.1 nA and ff_hot, where V(IN) is about 0.44 V: V_SD = 0.21 V against
  5 U_T = 0.15 V. Its area (34 um2) halves the gate capacitance that the array
  puts on CSAOUT and VGG; the mismatch of one unit rises to about 3 % in weak
  inversion, which the rows can take (the e - d term moves the gain shift by
  about 0.4(e - d) at 10 nA and the INL by far less).
- C_F is raised to 300 fF: 10 nA + 50 fC then needs 1.11 + 0.17 = 1.28 V at
  ss_cold, and 30 nA + 10 fC needs 1.21 + 0.03 = 1.25 V.
- VGG = 0 V at every corner. Any positive VGG costs swing at ss_cold one for one,
  and no corner needs it for saturation at 0.1 nA.
