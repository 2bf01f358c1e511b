* DETECTOR
* A pixel of cdet (2 pF unless the bench sets it): leakage drawn out of IN, a signal current of q over the
* 10 ns that the 1 V marker is high, and a shot-noise generator that only
* .noise sees (the resistor's 4kT/R scaled to 2q*idet; no DC, silent in
* transient).
.subckt detector IN MARK params: idet=1n q=10f cdet=2p
CDET IN 0 {cdet}
ILEAK IN 0 {idet}
GSIG IN 0 MARK 0 {q/10n}
RSHOT shot 0 1k
BSHOT IN 0 I = V(shot)*sqrt(2*1.602176634e-19*idet/(4*1.380649e-23*(temper+273.15)*1k))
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
