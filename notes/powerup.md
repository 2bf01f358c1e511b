# Power-up

The bias filters' bypasses (csa_amp) are closed while CFRST is high and open when it falls.
The sequencer times that by its count; AVDD's power-on flag (cell avdd_por) holds the count in
reset while AVDD is absent and for a timer after it arrives. Design and sizes are in
`xschem/avdd_por.sch`; the plan and its two readings in `notes/plan_changes.md` and
`doc/design_review.rst` (X, F, G).

## The flag alone

Scratch decks of the cell avdd_por alone (its schematic netlist, `make netlists`), AVDD ramped
from 0 at 10 us, DVDD steady, 20 fF on OK; the kit's corner files as signoff's decks include
them. "ss, 70 C" is ss at AVDD 1.62 V and DVDD 1.98 V; "ff, 0 C" is ff at 1.98 V on both. These
runs had the keeper at L 2 (now L 8, which does not set the timer).

| corner | flag after a 10 us ramp's end | AVDD at the flag, 100 us ramp | AVDD at the flag, 1 ms ramp | AVDD current once settled |
|---|---|---|---|---|
| tt, 27 C | 8.4 us | 1.62 V | 1.21 V | 14 pA |
| ss_cold (ss, 0 C) | 13.7 us | 1.62 V | 1.20 V | 34 pA |
| ff_hot (ff, 70 C) | 5.8 us | 1.58 V | 1.09 V | 23 pA |
| ss, 70 C | 13.4 us | 1.60 V | 1.11 V | 56 pA |
| ff, 0 C | 5.2 us | 1.64 V | 1.29 V | 16 pA |

Dips of AVDD from its level, 1 us edges (tt, ss_cold, ff_hot): to 1.0 V for 20 us and to 1.2 V
for 200 us the flag stays high (FLK falls only to 1.13 to 1.20 V); to 0.5 V for 20 us it falls
and rises again within 0.6 us of AVDD's return (FLK stays at 0.82 to 0.97 V, so the timer is
skipped, and the sequencer's hold runs again); to 0 V for 20 us it reruns its timer at tt and
ff_hot (7.8 and 6.4 us) but not at ss_cold; to 0 V for 1 ms it reruns it (8.6, 12.5 and 7.1 us).
Hence the datasheet's rules: AVDD from 0 to 1.62 V within 100 us, and PD or RST_N held by the
chip through any excursion of AVDD below its range.

The DVDD keeper against the AVDD inverter, both on, operating point of the two devices with
the DVDD inverter's trip: keeper W 0.42 L 2 held OKA at 0.68 V against a trip of 0.82 V at ss,
0 C (AVDD 1.62, DVDD 1.98), a flag that might never rise; with L 8, OKA is 1.50 V (ss, 0 C),
1.53 V (ss, 70 C), 1.73 V (tt) and 1.93 V (ff_hot) against trips of 0.82, 0.85, 0.74 and 0.67 V.

## The channel

`signoff sim signoff/dogwood.toml startup_avdd_late startup_ref_rest -j 6` (core extracted,
other blocks from their schematics; keeper L 2; startup_avdd_late in its first version, DVDD
ramped to 10 us, RST_N released at 20 us, AVDD ramped from 40 to 50 us, which its present
version, DVDD to 5 us, RST_N at 8 us, AVDD from 25 to 35 us, a clock of 89 cycles and a
100 ns step limit, repeats to within 0.04 us with keeper L 8 in
`signoff sim signoff/dogwood.toml startup_avdd_late startup_ref_rest -j 6`, where
startup_ref_rest, its clock from 165 us and a 100 ns step limit, repeats to within 0.01 us;
the run of commit 74eeee9 gives the same figures):

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup_avdd_late | settle_us (from AVDD's ramp end) | 26.2 | 33.0 | 23.6 |
| | flag_us (flag after the ramp's end) | 8.4 | 13.7 | 5.8 |
| | ready_us (after the ramp's end; first version only) | 67.5 | 73.5 | 65.5 |
| startup_ref_rest | reference_err_pct at PD's release | 0.47 | 0.58 | 0.37 |
| | settle_us (from PD's release at 170 us) | 17.9 | 19.2 | 17.3 |
| | ready_us (after the release) | 59.5 | 59.5 | 59.5 |

Records, scratch copies of the configured decks of that run at tt:

- The rule broken: startup_ref_rest's deck with PD low from the start (the reference from
  rest, its sink on at 1 us): OUT is within 2 mV of the always-on channel only 286.5 us after
  the supplies' start; READY rose at 79.5 us.
- AVDD first: startup_avdd_late's deck with AVDD ramping 0 to 10 us, DVDD 0 V until 40 us and
  ramping to 50 us, the clock from 52 us and RST_N released at 60 us: AVDD draws 10.9 nA
  with DVDD absent (mean over 30 to 39 us; the level shifters' latches start in power-down),
  the flag reaches the sequencer with DVDD at 45 us, and OUT is within 2 mV 18.2 us after
  RST_N's release (CFRST_A falls 15.5 us and READY rises 59.5 us after it). The channel
  draws 449 uA at the end.
- A slow ramp: startup_avdd_late's deck (its first version: DVDD ramped to 10 us, RST_N
  released at 20 us) with AVDD ramping from 40 us to 1040 us and the record to 1250 us: the
  flag rose at 881 us with AVDD at 1.51 V, CFRST_A fell at 897 us and READY rose at 941 us
  with AVDD at 1.62 V; from READY on, OUT stayed within 0.53 mV of the always-on channel, and
  within 2 mV from 900 us. The cell alone at tt puts the flag at AVDD 1.21 V on a ramp of the
  same slope; the difference was not traced. The datasheet keeps the 100 us rule, which the
  cell alone bears out at all five corners and temperatures.

## The filters' kicks (X3)

INL at ff_hot rose from 0.12 to 0.19 % FS and gain shift from 0.42 to 0.60 % when the bias
filters came in. Each filter's bypass was held closed for good in a scratch copy of the tree
at commit 81dbf7a (in `build/xschem/csa_amp.spice`, the bypass nfet's gate on AVDD and the
pfet's on AVSS), and `signoff sim signoff/dogwood.toml lin --corner ff_hot` and
`... leak --corner ff_hot --samples 0` were run on each:

| filters bypassed | INL at 0.1 nA | INL at 1 nA | INL at 10 nA | INL, worst | gain shift 0.1 to 10 nA |
|---|---|---|---|---|---|
| none (as built) | 0.117 % | 0.187 % | 0.121 % | 0.187 % FS | 0.598 % |
| cascodes (VBPCF, VBNCF) | 0.119 % | 0.189 % | 0.120 % | 0.189 % FS | 0.587 % |
| sink (VBNF) | 0.110 % | 0.179 % | 0.121 % | 0.179 % FS | not run |
| fold source (FG) | 0.052 % | 0.106 % | 0.122 % | 0.122 % FS | 0.463 % |
| all four | 0.051 % | 0.100 % | 0.120 % | 0.120 % FS | not run |

FG's filter alone accounts for the rise: a pulse moves the fold node, MPF's gate-drain
capacitance kicks FG, and FG's 4 Mohm and 40 pF hold the kick for some 160 us, so the fold
current carries a charge-dependent tail. The cascode and sink filters move neither figure.
FG's filter is the one the noise needs (it keeps the reference's and the bias chain's noise out
of the fold current), so every filter stays; INL and gain shift are far inside their 1 % and
3 % rows.

## The fault

tests/faults/avdd_ok_strapped.patch ties the sequencer's avdd_ok to DVDD. On a patched copy,
`signoff sim signoff/dogwood.toml startup_avdd_late` gives settle_us = 110 at tt, ss_cold and
ff_hot: OUT is still outside 2 mV at the record's end, 110 us after the ramp, and the post
prints that length as a lower bound (covers_us 100), so the row fails with a figure. The
bench's clock stops after 89 cycles and its step limit is 100 ns, so that the fault's three
sequential runs take about 2.3 min each (tt, alone: 187 s with the clock to the end and a
50 ns limit, 139 s as now).
