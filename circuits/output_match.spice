* Output match

.include inductor.spice

.subckt output_match in out vccpa band vbias gnd

* 10 nH choke, 0.5 ohm DC, tunes out the collector capacitance with C_out
xchoke vccpa in lumped_choke l=10n rdc=0.5

* C_out (2.8 pF) and L_out turn 50 ohm into about 20 ohm at the collectors.
* The stage's average current rises with drive, so it compresses on current.
* A line of 20 ohm keeps the upper devices between about 0.35 V and 1.5 V
* collector-emitter up to the 1 dB point at every corner.
xcout in out cap_cmim w=43u l=43u
xlout out gnd lumped_inductor l=2.6n

* estimated wire load at RFOUT
xwire_out out gnd cparasitic c=40f
.ends output_match
