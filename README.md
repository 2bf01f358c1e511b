# dogwood-drain

Dogwood-drain is a hard-macro charge-sensitive front end for one CdZnTe pixel on SKY130. A
folded-cascode charge amplifier with an NMOS input integrates the electrons on C_F. A long
pfet_01v8 across C_F, held in saturation with its gate at VGG, discharges C_F and carries the
detector leakage continuously. Its 24-unit copy drives the shaper through 24 copies of C_F, so
exactly 24 times the signal charge passes on, the reset's nonlinear tail cancels and the leakage
is supplied with no dead time. A transimpedance shaper and one active integrator give a CR-RC
pulse of 1 us peaking time at OUT. A bias block with power-down makes every bias, VINREP and VGG,
and a wake-up sequencer on its own supply (DVDD) holds a switch across C_F after power-down and
then raises READY.

```
 detector 2 pF, I_DET          fe_core                                  shaper         integ
 IN ---+-----||------+          C_F 300 fF, SWF + RSW 1 Mohm             R_F2 || C_F2   R3, R4 || C3
       |    C_F      |          M1: pfet W 0.84 L 40, drain IN          (tia_amp)      (int_amp)
       +--[M1]-------+--CSAOUT--||-- C_O (24 x C_F) -- SHIN ---> [ -A ]--SHOUT--> [ -A ]--> OUT
       |    VGG      |          M2: 24 x M1, drain SHIN                  +: VINREP      +: VINREP
      MIN (nfet lvt)-+ csa_amp (folded cascode)
 IREF, PD, CFRST --> lvlshift, bias (mirrors, VINREP, VGG, power-down) --> every block
 CLK, RST_N, PD --> seq (sky130_fd_sc_hd cells on DVDD) --> CFRST, READY
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| IN | in | 0.49 to 0.58 V | detector anode; electrons arrive, I_DET 0.1 to 10 nA is drawn out |
| OUT | out | baseline 0.49 to 0.79 V | shaped pulse, positive for electrons, 6.8 to 8.5 mV/fC over the corners; the baseline rises with I_DET (leak bench); loaded by 2 pF |
| AVDD, AVSS | supply | 1.62 to 1.98 V | analog supply; AVSS is the substrate |
| DVDD, DVSS | supply | 1.62 to 1.98 V | sequencer supply, independent of AVDD |
| IREF | in | | 1 uA sourced into the pin; shunted to AVSS in power-down |
| PD | in | DVDD | power-down, high = down, asynchronous |
| CLK | in | DVDD | 1 MHz clock for the sequencer |
| RST_N | in | DVDD | reset, low = reset, asynchronous |
| READY | out | DVDD | rises 60 clock cycles after power-down release |

## Results

All figures are from the schematic (leaf cells netlisted from xschem, estimated wire loads, no
layout), from one `signoff run signoff/dogwood.toml` on this tree, which ended SIGNOFF OPEN. Each
is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, R and C high) and ff_hot
(1.98 V, 70 C, R and C low) unless a corner is named.

| row | limit | result | worst at | bench |
|---|---|---|---|---|
| ENC, 2 pF, 1 nA | at most 350 e- | 313 e- (294 at tt) | ff_hot | enc |
| ENC, stretch | at most 250 e- | 313 e-, missed | ff_hot | enc |
| gain shift, 0.1 to 10 nA | at most 3 % | 0.37 % | ff_hot | leak |
| gain shift, 0.1 to 30 nA, stretch | at most 3 % | 1.08 % | ff_hot | leak |
| INL, 1 to 50 fC at 0.1, 1 and 10 nA | at most 1 % FS | 0.11 % FS | ff_hot | lin |
| INL, 8 mismatch samples | at most 1 % FS | 0.067 % FS | tt | lin |
| ripple, 10 mV at 1 MHz on AVDD | at most 500 e- | 467 e- | ss_cold | ripple |
| wake-up baseline error from 60 us | at most 2 mV | 0.011 mV | tt | wake |
| wake-up gain error at 60 us | at most 1 % | 0.36 % | ff_hot | wake |
| AVDD current in power-down, 70 C | at most 50 nA | 0.70 nA | ff_hot | ipd |
| AVDD current, active | at most 500 uA | 461 uA | tt | iact |
| peaking time, typical | 0.9 to 1.1 us | 1.02 us | tt | pulse |
| peaking time, every corner | 0.6 to 1.4 us | 0.85 to 1.22 us | | pulse |
| phase margin, charge amplifier | at least 55 deg | 95 deg | ff_hot | stab |
| phase margin, charge amplifier with SWF closed | at least 55 deg | 89 deg | ff_hot | stab |
| phase margin, shaper | at least 55 deg | 82 deg | ff_hot | stab |
| phase margin, integrator | at least 55 deg | 63 deg | ff_hot | stab |
| start-up, baseline within 2 mV | at most 100 us | 40 us | ss_cold | startup |
| INL at 10 nA (own row) | at most 1 % FS | 0.11 % FS | ff_hot | lin |
| reset switch opens after release (own row) | 15 to 17 us | 15.5 us | | wake |

Not built yet, and open in `signoff/pending`: the real-number model and its agreement row, the
sequencer's own bench, reset test and OpenROAD flow, the layout of the core (so ENC is judged on
the schematic, not yet on the extracted core) and the planted faults.

![OUT for 10 fC at 1 nA, tt, schematic](doc/pulse_tt.png)

The plot is written by `make pulse` (scripts/plot_pulse.tcl from the pulse bench's table) and
copied here; it shows the schematic at tt.

## Tools

The project needs `signoff`, the sign-off command on this machine: `signoff run` judges every
row of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN
means every failure is on the open list. It also needs ngspice, xschem, Yosys (with read_slang),
tclsh, GNU make and the sky130A kit under `$PDK_ROOT`; gnuplot draws the pulse plot
(`.ci/run` installs gnuplot-nox where it is missing).

## Commands

```
make pulse     # main job: 10 fC at 1 nA at tt, prints gain and peaking time, writes build/plots/pulse_tt.png
make test      # the measurement tests and the whole signoff run
```

`make` alone builds the netlists and the synthesised sequencer. One bench at one corner:
`make bench BENCH=lin CORNER=ss_cold`.

## Layout of the tree

| path | contents |
|---|---|
| xschem/ | leaf cells: fe_core, csa_amp, opamp (tia_amp and int_amp), bias, lvlshift |
| spice/ | shaper, integ and the top levels dogwood_afe and dogwood_fe |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | synthesis (Yosys), the sequencer's SPICE netlist, the pulse plot |
| benches/ | ngspice decks, one per bench, and the detector and driver fixtures |
| meas/ | ENC, INL, pulse, settling and loop-gain measurements in Tcl |
| tests/ | Tcl tests of the measurements and their cases |
| signoff/ | configuration, the locked limits and the open list |
| notes/, doc/ | design notes, failures, review tables |
