# Mismatch where matching matters

The compensation (M1 against the 24 M2 units, C_F against the 24 C_O units) sets how well the
reset's tail cancels, and the two op-amps' offsets set OUT's baseline. Each sample below is
one fixed-seed mismatch draw of every device, at tt, with the core extracted and every other
block from its schematic.

## The compensation

The core's own row (`signoff run signoff/fe_core.toml`, 8 samples) gives a one-sigma spread
of I_M2/I_M1 at 1 nA of 1.87 % (row: at most 3 %) on the tree of commit ab215b4, and gave
1.13 % before the tie-down diode D1 on SWF's gate. D1 changes no current in the ratio bench
(CFRST and AVSS both at 0 V there), but its line in the extracted netlist shifts the
fixed-seed draws of every device after it: sample 1 gives I_M2/I_M1 3.64 % under 24 with D1,
and 0.88 % under, as before D1, with D1's line deleted or moved to the end of the netlist
(ngspice on that sample's deck, in a scratch folder). On the schematic of the core alone, run
before the layout existed (`signoff sim signoff/fe_core.toml ratio --corner tt --samples 8`),
the spreads are 1.34 % for I_M2/I_M1 and 1.48 % for C_O/C_F, so single samples reach 2.2 % off 24 and a
per-sample bound of 1 % could not hold with one unit of each.

The channel's gain shift over 0.1 to 10 nA is a row with 8 samples (gain_shift_mismatch in
`signoff run signoff/dogwood.toml`): 0.27 to 0.59 % against 3 % on the tree of commit
ab215b4 (0.26 to 0.38 % before D1, which changed the core's netlist and so the draws). The tail that the shaper sees
moves far less with e - d than the plan's estimate of 0.4 (e - d) suggests.

## OUT's baseline

8 samples of the pulse bench at tt (`signoff sim signoff/dogwood.toml pulse --corner tt
--samples 8`): OUT's baseline at 1 nA is 547.7 to 559.7 mV, sigma 4.1 mV, around the nominal
554.2 mV. The spread is the op-amps' offsets and VINREP's against IN.

The band the next stage must accept, from the leak bench at the three corners of the same
signoff run and three sigma of mismatch:

| leakage | lowest baseline (ff_hot) | highest baseline (ss_cold) |
|---|---|---|
| 0.1 nA | 491 mV | 579 mV |
| 1 nA | 505 mV | 595 mV |
| 10 nA | 644 mV | 762 mV |

So the next stage must take a baseline from 0.48 V to 0.78 V over 0.1 to 10 nA (0.49 to
0.76 V nominal, 12 mV of mismatch either side), and pulses of up to 0.42 V on top of it
(50 fC at 8.4 mV/fC, ff_hot), so OUT spans 0.48 to 1.2 V.
