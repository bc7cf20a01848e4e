* Lumped inductors

* Series loss sets Q = 10 at 2.45 GHz. Every RF inductor outside the core
* uses this model. Keep .param out of these bodies, because ngspice stops on a
* subcircuit parameter of a definition that another include repeats.
.subckt lumped_inductor p n l=1n
rloss p mid {2*3.14159265*2.45e9*l/10}
lcoil mid n {l}
.ends lumped_inductor

* The choke keeps its DC resistance at rdc (1 ohm at most), so its loss at
* 2.45 GHz sits in a parallel resistor that brings the whole to Q = 10 there.
.subckt lumped_choke p n l=10n rdc=0.5
rdc p mid {rdc}
lcoil mid n {l}
rpar p n {2*3.14159265*2.45e9*l/(0.1 - rdc/(2*3.14159265*2.45e9*l))}
.ends lumped_choke
