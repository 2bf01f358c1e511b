# dogwood-drain: charge-sensitive front end for one CdZnTe pixel

Dogwood-drain is a hard macro on SKY130 that turns the electrons collected on one CdZnTe pixel
into a shaped voltage pulse of 1 us peaking time. It is DC-coupled to the detector and supplies
the detector's leakage continuously, so there is no reset dead time and the gain barely moves
while the leakage changes by two decades. It has a power-down mode of under a nanoamp on AVDD
and a defined wake-up, sequenced by a small logic block on its own supply.

## How it works

```
 detector 2 pF, I_DET          fe_core (drawn)                          shaper           integ
 IN ---+-----||------+          C_F 300 fF, SWF + RSW 1 Mohm             R_F2 168k        R3 30k, R4 127k || C3 4.1p
       |    C_F      |          M1: pfet W 0.84 L 40, drain IN          || C_F2 5.8p     R_OUT 10.9k, C_OUT 6p
       +--[M1]-------+--CSAOUT--||-- C_O (24 x C_F) -- SHIN ---> [ -A ]--SHOUT--> [ -A ]--R_OUT--+--> OUT
       |    VGG      |          M2: 24 x M1, drain SHIN          tia_amp (opamp)  int_amp      C_OUT
      MIN (nfet lvt)-+ csa_amp (folded cascode)                  +: VINREP        +: VINREP
 IREF, PD, CFRST --> lvlshift, bias (mirrors, VINREP, VGG, power-down) --> every block
 CLK, RST_N, PD --> seq (sky130_fd_sc_hd cells on DVDD) --> CFRST, READY
```

A folded-cascode charge amplifier with an NMOS input device (MIN) integrates the signal on
C_F (300 fF). A long pfet_01v8 (M1, W 0.84 um, L 40 um) across C_F, source on the amplifier
output CSAOUT and gate at VGG, stays in saturation and carries the detector leakage. After a
pulse it discharges C_F along a curve that speeds up with the charge, which is the nonlinear
tail of a saturated-PMOS reset.

The compensation is a copy of that reset scaled by N = 24: 24 units of M1 (M2) and 24 units of
C_F (C_O) from CSAOUT to the shaper's virtual ground SHIN. Because M2 sees the same V_SG and
V_SD as M1, its current is 24 times M1's at every instant, so the shaper receives exactly 24
times the signal charge with the reset's tail cancelled, and 24 times the leakage as a DC
current that the shaper's feedback resistor turns into a baseline.

The transimpedance shaper (R_F2 168 kohm || C_F2 5.76 pF) and one active integrator
(R3 30 kohm, R4 127 kohm || C3 4.11 pF, gain 4.25) give a CR-RC pulse; a passive pole
(R_OUT 10.9 kohm, C_OUT 6 pF) on the integrator's output cuts the op-amp's output noise band.
Both op-amps are two-stage Miller amplifiers with PMOS input pairs whose positive inputs sit at
VINREP, a replica of the input device's V_GS, so IN, SHIN and the integrator's input sit at the
same level.

The bias block makes every bias current from the 1 uA reference at IREF, and VINREP and VGG.
In power-down every current source is cut at its gate, CSAOUT is clamped to AVSS, the switch
SWF across C_F closes and the leakage flows from AVSS.

### Power-down and wake-up

The sequencer (rtl/seq.sv, sky130_fd_sc_hd cells on DVDD) resets asynchronously while PD is
high or RST_N is low: CFRST high (SWF closed), READY low. On release it counts CLK cycles
through a two-flop synchroniser:

| event | CLK cycles after release | time at 1 MHz |
|---|---|---|
| bias and amplifiers settle, SWF closed | | within 10 us |
| CFRST falls, SWF opens | 16 | 15.5 us |
| READY rises, the channel meets its rows | 60 | 59.5 us |

After READY the sequencer stops its own clock, so no logic toggles in the signal band.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| IN | in | 0.49 to 0.58 V | detector anode; electrons arrive, I_DET is drawn out |
| OUT | out | 0.48 to 1.35 V | shaped pulse, positive for electrons; driven through 10.9 kohm |
| AVDD, AVSS | supply | 1.62 to 1.98 V | analog supply; AVSS is the substrate |
| DVDD, DVSS | supply | 1.62 to 1.98 V | sequencer supply, independent of AVDD |
| IREF | in | 0.90 to 1.04 V | 1 uA sourced into the pin; shunted to AVSS in power-down |
| PD | in | DVDD | power-down, high = down, asynchronous, works with no clock |
| CLK | in | DVDD | 1 MHz clock for the sequencer |
| RST_N | in | DVDD | reset, low = reset, asynchronous |
| READY | out | DVDD | rises 60 CLK cycles after power-down release |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.8 | 1.98 | V |
| DVDD | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| detector capacitance | | 2 | | pF |
| detector leakage I_DET | 0.1 | 1 | 10 (30) | nA |
| signal charge (electrons) | 1 | | 50 | fC |
| IREF | | 1 | | uA |
| CLK | | 1 | | MHz |
| load on OUT | | 2 | | pF |

The corners are tt (1.8 V, 27 C), ss_cold (AVDD 1.62 V, DVDD 1.98 V, 0 C, resistors and
capacitors high) and ff_hot (AVDD 1.98 V, DVDD 1.62 V, 70 C, resistors and capacitors low).

ELECTRICAL

NOISE

## Layout

![The core, fe_core: 152 x 158 um](fe_core_layout.png)

The core (MIN, C_F, the reset and its 24 copies, SWF and RSW) is drawn by layout/fe_core.tcl in
Magic with the kit's device generators: a 7 x 7 MIM array with C_F at its centre, 24 C_O and a
dummy ring; a 7 x 7 PMOS array with M1 at its centre, 24 M2 stacks, a dummy ring and one n-well
on CSAOUT; MIN with end dummies. It is 152 x 158 um, DRC-clean and LVS-matched
(`signoff run signoff/fe_core.toml`). The picture is written by `make layout-png`
(scripts/plot_layout.py). The other analog blocks are schematics.

![The routed sequencer](seq_layout.png)

The sequencer is placed and routed by the kit's stock OpenROAD flow (`make flow`, flow/run.tcl)
in a 50 x 50 um block; the picture is written by `make flow-png`.
