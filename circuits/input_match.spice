* Input match

.include inductor.spice

.subckt input_match rfin base vbd band en vbias gnd

* C_in, 2.4 pF, series arm of the high-pass L match, 27 ohm at 2.45 GHz
xcin rfin base cap_cmim w=40u l=40u

* L_in, 5.8 nH, tunes out the base capacitance and forms the shunt arm
xlin base vbd lumped_inductor l=5.8n

* R_in, 109 ohm, brings the base node to about 67 ohm for a match Q near 0.6
xrin base vbd gnd rppd w=10u l=3.93u

* estimated wire loads
xwire_rfin rfin gnd cparasitic c=20f
xwire_base base gnd cparasitic c=20f
.ends input_match
