* Lumped inductors

* Series loss sets Q = 10 at 2.45 GHz. Every RF inductor outside the core
* uses this model.
.subckt lumped_inductor p n l=1n
.param rloss = {2*3.14159265*2.45e9*l/10}
rloss p mid {rloss}
lcoil mid n {l}
.ends lumped_inductor

* The choke keeps its DC resistance at rdc (1 ohm at most), so its loss at
* 2.45 GHz sits in a parallel resistor that gives Q = 10 there.
.subckt lumped_choke p n l=10n rdc=0.5
.param reactance = {2*3.14159265*2.45e9*l}
.param rpar = {reactance/(0.1 - rdc/reactance)}
rdc p mid {rdc}
lcoil mid n {l}
rpar p n {rpar}
.ends lumped_choke
