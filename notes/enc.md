# ENC: attempts

The row is ENC at most 350 e- rms at 2 pF and 1 nA, from .noise at OUT over 10 Hz to
100 MHz, divided by the gain of a 10 fC pulse in the same bench. Figures are from the
schematic.

| attempt | change | ENC tt / ss_cold / ff_hot (e-) | run | kept |
|---|---|---|---|---|
| 0 | first cut of every block | 319 / 311 / 354 | `signoff run signoff/dogwood.toml` | - |
| 1 | IBCSA 10 -> 40 uA, csa_amp's fold mirror 24:1 -> 6:1 (MPB 160/2, MPBC 320/1), bias output MNC 160/4 with four RNC in parallel | 294 / 294 / 314 | `signoff run signoff/dogwood.toml` | yes |
| 2 | op-amp Miller cap 3.6 -> 7.2 pF, to narrow the integrator's flat noise band | tt 288, ff_hot 303 | `signoff sim ... enc --corner tt`, `--corner ff_hot` on a copy | no: peaking time 1.10 us at tt and gain down 4 % |
| 3 | bias output MNC 480/12, for output resistance against AVDD ripple | ff_hot 295 | `signoff sim ... enc --corner ff_hot` on a copy | no: ripple 955 e- at ss_cold (its drain-gate capacitance couples the pin's ripple into the whole mirror) |
| 4 | bias and fold: IBCSA cascode MKC biased from the IREF pin, mirror degeneration 1.2x, output sink degeneration, fold node at 0.45 V, 10 pF on IBINT and IBTIA | 277 / 280 / 292 | `signoff sim ... enc --corner C`, schematic | superseded by 5 |
| 5 | attempt 4 with mirror degeneration 1.3x and a 4 uA VBNC leg | 272 / 276 / 285 | `signoff sim ... enc --corner C`, schematic | yes |
| 6 | back end: lvt op-amp pairs 480/2 and lvt mirrors, an integrator op-amp of its own, R_OUT C_OUT output pole, 4.2 mV/fC at SHOUT and A_I 4.25 (on the first cut's bias) | 228 / 219 / 252 | `signoff sim ... enc --corner C`, schematic | yes |
| 7 | attempts 5 and 6 together, core drawn | 209 / 204 / 228 | `signoff run signoff/dogwood.toml`, extracted core | yes |

## Where the noise is

Shares at each corner after attempt 7 (enc_*_e of `signoff run signoff/dogwood.toml`, core
extracted, e- rms):

| share | tt | ss_cold | ff_hot |
|---|---|---|---|
| csa_amp | 100 | 89 | 121 |
| bias | 76 | 62 | 99 |
| detector shot | 97 | 107 | 88 |
| M1 | 74 | 79 | 70 |
| R_F2 | 71 | 72 | 73 |
| MIN | 45 | 39 | 56 |
| tia_amp | 41 | 37 | 48 |
| R3 | 44 | 44 | 44 |
| int_amp | 28 | 26 | 32 |
| R4 | 21 | 22 | 21 |
| switch and RSW | 21 | 21 | 20 |
| R_OUT | 18 | 18 | 18 |
| M2 | 15 | 16 | 15 |
| total | 209 | 204 | 228 |

The charge amplifier's and the bias block's shares are the IREF line (its diode MN0 and
degeneration, about 95 e- at tt before attempt 4) and the fold mirror's relative noise, a
40 uA diode copied six times. The fold source's gate line cannot be filtered with a resistor:
its diode node is about 2 kohm, so a series resistor is noisier than what it removes, and the
IREF line already has a pole near 2 us, set by the wake-up. The cascode bias lines partly
cancel the fold line's noise, so filtering them alone made ENC worse.

The integrator's share was the op-amp's output stage, flat from 5 to 50 MHz with nothing after
OUT to filter it; a larger Miller cap (attempt 2) could not reach that band. The passive output
pole after the integrator's op-amp took it from 148 to 56 e-, the quieter op-amp to 28 e-.

Both the design target (at most 300 e- at every corner with the core extracted) and the
stretch row (250 e-) are met. A further step was found and not built: IREF at 4 uA with the
reference diode and RX scaled, which gave 266 / 271 / 276 e- on the bias work's schematic
(before the back end's change) and settles faster, but it changes the reference pin's level.

## With the chip's reference: design target 200 e-

From here every bench feeds IREF from the harness in `benches/fixture.sp` (a pfet_01v8 W 10
L 10 mirror on AVDD's level, its gate line decoupled by 100 pF), not from an ideal source, and
the design target is ENC at most 200 e- at every corner, core extracted, the other blocks from
their schematics. Runs are `signoff sim signoff/dogwood.toml enc --corner C` unless named.

| attempt | change | ENC tt / ss_cold / ff_hot (e-) | reference's share (e-) | run | kept |
|---|---|---|---|---|---|
| 8 | attempt 7 fed by the harness | 225.9 / 217.7 / 249.5 | 84.6 / 74.5 / 101.5 | schematic of attempt 7 with the harness | the baseline |
| 9a | FG alone filtered: 4 Mohm (20 x res_high_po_0p35 L 200) and 40 pF of pfet gate to AVDD, bypassed while CFRST is high | ff_hot 218.9 | | experiment netlist, not committed | no: csa_amp's share rose to 140 e- (notes/failures.md) |
| 9b | FG, VBPC and VBNC filtered (2 Mohm, 10 pF each for the cascode lines) | ff_hot 192.4 | | experiment netlist, not committed | superseded by 9 |
| 9 | FG, VBPC, VBNC and VBN filtered (VBN 2 Mohm, 10 pF of nfet gate to AVSS), W 1 L 0.5 bypasses | 173.6 / 178.0 / 175.8 | 8.9 / 9.4 / 9.2 | `signoff sim signoff/dogwood.toml enc`, committed schematic (cdb1d64) | yes |
| 10 | attempt 9 with W 4 L 0.15 bypasses (wake: notes/failures.md) and IBCSA 20 uA (12:1 fold mirror) | 173.7 / 178.1 / 175.9 | 9.1 / 9.6 / 9.3 | `signoff sim signoff/dogwood.toml enc`, schematic of c9b3009 | yes |

Attempt 9 meets the design target at every corner; the rows enc_target (own, at most 200 e-)
and the locked enc and enc_stretch judge it. Shares after attempt 9 at ff_hot: csa_amp 48.8,
bias 29.5, reference 9.2, detector 87.8, M1 69.8, R_F2 72.9 e-. The filters' own resistors
add about 20 e- in quadrature (the FG chain's share of the csa_amp group).

A fault (tests/faults/fg_bypass_on_pd.patch: FG's bypass gates on PDB and PD, so it stays
closed while active) gives 247.7 to 284.5 e-, above the target at every corner
(`signoff sim signoff/dogwood.toml enc` on a patched copy): worse than no filter at all, as in
attempt 9a.
