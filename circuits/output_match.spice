* Output match

.include inductor.spice

.subckt output_match in out vccpa gnd

* 10 nH choke, 0.5 ohm DC, tunes out the collector capacitance with C_out
xchoke vccpa in lumped_choke l=10n rdc=0.5

* C_out (2.6 pF) and L_out turn 50 ohm into about 23 ohm at the collectors.
* The load line sits under the planned 25 to 30 ohm because the stage's average
* current rises with drive, and a higher line swung the upper devices past 1.6 V
* at fast_cold before the 1 dB point.
xcout in out cap_cmim w=42u l=42u
xlout out gnd lumped_inductor l=3.0n

* estimated wire load at RFOUT
xwire_out out gnd cparasitic c=40f
.ends output_match
