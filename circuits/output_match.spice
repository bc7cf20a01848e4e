* Output match

.include inductor.spice

.subckt output_match in out vccpa gnd

* 10 nH choke, 0.5 ohm DC, tunes out the collector capacitance with C_out
xchoke vccpa in lumped_choke l=10n rdc=0.5

* C_out and L_out turn 50 ohm into about 27 ohm at the collectors
xcout in out cap_cmim w=40u l=40u
xlout out gnd lumped_inductor l=3.6n

* estimated wire load at RFOUT
xwire_out out gnd cparasitic c=40f
.ends output_match
