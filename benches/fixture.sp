* SPICE LEVELS ABOVE THE LEAVES
.include ../spice/shaper.sp
.include ../spice/integ.sp
.include ../spice/tsel_dec.sp
.include ../spice/tp_mux.sp
.include ../spice/dogwood_fe.sp

* DETECTOR
* A pixel of cdet (2 pF unless the bench sets it): leakage drawn out of IN, a signal current of q over the
* collection time tcoll (10 ns unless the bench sets it): q/tcoll while the 1 V
* marker is high, so a marker of tcoll - 1 ns between 1 ns edges carries q (a
* longer tcoll, the same charge collected slower: ballistic deficit). A
* shot-noise generator that only .noise sees (the resistor's 4kT/R scaled to
* 2q*idet; no DC, silent in transient).
.subckt detector IN MARK params: idet=1n q=10f cdet=2p tcoll=10n
CDET IN 0 {cdet}
ILEAK IN 0 {idet}
GSIG IN 0 MARK 0 {q/tcoll}
RSHOT shot 0 1k
BSHOT IN 0 I = V(shot)*sqrt(2*1.602176634e-19*idet/(4*1.380649e-23*(temper+273.15)*1k))
.ends

* REFERENCE
* IREF as a chip gives it: the output of a 1:1 pfet_01v8 mirror on AVDD's level,
* its diode fed by an ideal sink and its gate line decoupled to AVDD. The diode
* stands on a copy of AVDD (ripple and ramps too), so that AVDD's source meters
* the output device alone, as the macro's own share of the chip's reference.
* VMET meters what reaches the pin: v.xh.xiref.vmet in a deck with a harness XH;
* VMD meters the diode. ton = 0: the sink is on from the operating point;
* ton > 0: it switches on at ton, and the gate line charges from AVDD (a
* reference starting from rest).
.subckt reference IREF AVDD params: iref=1u ton=0
ECOPY sup 0 AVDD 0 1
VMD gate dd 0
XMD dd gate sup sup sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
VMET out IREF 0
XMO out gate AVDD AVDD sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
CDEC gate AVDD 100p
ISINK gate 0 PWL(0 {ton > 0 ? 0 : iref} {ton + 1n} {ton > 0 ? 0 : iref} {ton + 2n} {iref})
.ends

* HARNESS
* What every channel deck puts around the macro: the chip's reference into
* IREF and the detector on IN (its charge q collected over tcoll).
.subckt harness IN IREF AVDD MARK params: idet=1n q=10f cdet=2p tcoll=10n iref=1u ton=0
XIREF IREF AVDD reference iref={iref} ton={ton}
XDET IN MARK detector idet={idet} q={q} cdet={cdet} tcoll={tcoll}
.ends

* MODE PINS
* The macro's mode pins as a chip sets them: TSEL0 and TSEL1 at DVDD's level
* through 1 kohm for the peaking time tsel (0.5, 1 or 2 us), TPEN likewise, and
* the test-pulse line TP as a chip's global pulser drives it through 1 kohm: at
* its idle level, AVDD, and falling by tpdv in 10 ns at tpt.
.subckt mode_pins TSEL0 TSEL1 TPEN TP AVDD DVDD params: tsel=1 tpen=0 tpdv=0 tpt=1
E0 s0 0 DVDD 0 {tsel < 0.75 ? 1 : 0}
R0 s0 TSEL0 1k
E1 s1 0 DVDD 0 {tsel > 1.5 ? 1 : 0}
R1 s1 TSEL1 1k
EP sp 0 DVDD 0 {tpen > 0.5 ? 1 : 0}
RP sp TPEN 1k
VSTEP step 0 PWL(0 0 {tpt} 0 {tpt + 10n} {-tpdv})
ETP tps step AVDD 0 1
RTP tps TP 1k
.ends

* MODE LEVELS
* For a bench of blocks without the level shifters: the decoder's AVDD-level
* lines for the peaking time tsel (0.5, 1 or 2 us).
.subckt mode_levels SH SHB LG LGB AVDD params: tsel=1
ESH SH 0 AVDD 0 {tsel < 0.75 ? 1 : 0}
ESHB SHB 0 AVDD 0 {tsel < 0.75 ? 0 : 1}
ELG LG 0 AVDD 0 {tsel > 1.5 ? 1 : 0}
ELGB LGB 0 AVDD 0 {tsel > 1.5 ? 0 : 1}
.ends

* LOGIC DRIVER
* A DVDD-level control through 1 kohm.
.subckt driver OUT SRC
RDRV SRC OUT 1k
.ends

* CLOCK
* 1 MHz at the level given, 1 ns edges through 1 kohm, first rising edge at
* delay + 0.5 us. Each edge is given in four steps: the kit cells' latches
* switch within an edge, and longer time steps there let ngspice jump a latch,
* so that the sequencer's counter miscounts.
.subckt clock OUT params: level=1.8 delay=0
VCLK src 0 PWL(0 0 0.5u 0 0.50025u {0.25*level} 0.5005u {0.5*level} 0.50075u {0.75*level}
+ 0.501u {level} 0.999u {level} 0.99925u {0.75*level} 0.9995u {0.5*level}
+ 0.99975u {0.25*level} 1u 0) r=0 td={delay}
RDRV src OUT 1k
.ends

* CLOCK OF N CYCLES
* The clock above, stopped after its cycles: the sum of four pulse trains of a
* quarter level each, 0.25 ns apart, gives the same four-step edges. For a
* bench that needs the sequencer's hold and not READY, so that the edges do
* not set the time step after the count.
.subckt clock_n OUT params: level=1.8 delay=0 cycles=1
VQ1 q1 0 PULSE(0 {level/4} {delay+0.5u} 0.25n 0.25n 0.49875u 1u {cycles})
VQ2 q2 q1 PULSE(0 {level/4} {delay+0.50025u} 0.25n 0.25n 0.49875u 1u {cycles})
VQ3 q3 q2 PULSE(0 {level/4} {delay+0.5005u} 0.25n 0.25n 0.49875u 1u {cycles})
VQ4 src q3 PULSE(0 {level/4} {delay+0.50075u} 0.25n 0.25n 0.49875u 1u {cycles})
RDRV src OUT 1k
.ends
