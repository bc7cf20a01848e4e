* Interstage

.include inductor.spice

.subckt interstage in out supply band vbias gnd

* L_is, 9 nH, feeds the collector and cancels most of its 0.42 pF (driver
* output, wire and array input through C_is)
xlis in vcd lumped_inductor l=9n

* 55 ohm damping burns about 18 dB of gain and holds the collector node at
* a Q near 0.3. Without it the chain has 38 dB of gain and K falls to 1.5.
xdamp in vcd gnd rppd w=10u l=1.85u

* R_drop, 134 ohm, 0.67 of one unit of the 17 that feed IDRV from the
* switched VCC. It carries about 22 times IDRV, so its drop follows VCC - VBE, and with the
* 0.2 V across the emitter resistors the driver idles near 1.1 V
* collector-emitter at every supply and rppd corner.
xdrop supply vcd gnd rppd w=15u l=7.47u

* 6.6 pF VCD bypass, 10 ohm at 2.45 GHz. R_drop of 122 ohm against 4 pF let
* VCC couple into the driver's collector near 0.9 GHz, and mu with 0.2 nH of
* ground return fell to 1.013 at fast_cold.
xbypass vcd gnd cap_cmim w=66.3u l=66.3u

* C_is, 2 pF, 32 ohm at 2.45 GHz against the 50 - j147 ohm array input
xcis in out cap_cmim w=36.5u l=36.5u
.ends interstage
