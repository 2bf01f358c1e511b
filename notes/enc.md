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

## Where the noise is

Shares at ff_hot after attempt 1 and the wire-load estimates in every leaf (enc_*_e figures
of `signoff run signoff/dogwood.toml`, ENC 313 e-): csa_amp 145, bias 142, int_amp 139,
detector shot 94, R_F2 89, tia_amp 86, M1 74, R3 61, MIN 56, R4 23, M2 15, switch and RSW 12.

The charge amplifier's and the bias block's shares are the noise of the IREF and IBCSA
mirrors, which the fold source copies into the input branch, and of the fold mirror's own
diode. The integrator's share is its op-amp's white noise, which sees a noise gain of about
1 + C_in/C3 that stays flat out to the loop's bandwidth, so the 1 us shaping does not
filter it.

The stretch row (250 e-) is not met; closing it needs the bias lines filtered (a series
resistor and a large MOS capacitor on the mirror gates, settled within the wake-up time) and
a quieter integrator op-amp.
