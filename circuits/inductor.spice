* Lumped inductors

* Every RF inductor outside the core has Q = 10 at both 2.45 and 5.4 GHz. A
* series loss alone gives a Q that rises with frequency, so a parallel loss
* across the whole brings it back down. With rloss = 1.0622e9 * l ohm and
* rpar = 4.9583e11 * l ohm, Q is 10.0 at both band centres and 10.8 at
* 3.6 GHz between them. The coil is 0.53 % over l, so that the whole presents
* l at 2.45 GHz (0.996 l at 5.4 GHz). Keep .param out of these bodies, because
* ngspice stops on a subcircuit parameter of a definition that another include
* repeats.
.subckt lumped_inductor p n l=1n
rloss p mid {1.0622e9*l}
lcoil mid n {1.005263*l}
rpar p n {4.9583e11*l}
.ends lumped_inductor

* The choke keeps its DC resistance at rdc (1 ohm at most), so its RF loss is
* split between a resistor that a fifth of the coil shunts, about 11 ohm in
* series at both band centres and nothing at DC, and a parallel resistor whose
* share grows with frequency. Fitted at 10 nH and rdc = 0.5 ohm, both scale
* with l, and the whole presents l with Q = 10 at 2.45 GHz and 0.976 l with
* Q = 10 at 5.4 GHz. Below the band the fifth is not shunted, so the choke
* reads about 11.8 nH at DC.
.subckt lumped_choke p n l=10n rdc=0.5
rdc p top {rdc}
lmain top mid {0.97886*l}
lsplit mid n {0.2*l}
rsplit mid n {1.1945e9*l}
rpar p n {5.2419e11*l}
.ends lumped_choke
