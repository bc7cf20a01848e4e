* Input match

.include inductor.spice

.subckt input_match rfin base vbd band en vbias supply gnd

* C_in, 2.4 pF, series arm of the high-pass L match, 27 ohm at 2.45 GHz.
* C_in is split. At 2.45 GHz the branch C_b, L_b and the block acts as about
* 0.4 pF beside the 2.1 pF C_a. At 5.4 GHz the switch grounds the split, so
* C_b becomes a shunt capacitor at RFIN and L_b a second shunt inductor at
* the base, which brings the base node under 50 ohm and the match back.
xcin rfin base cap_cmim w=37.4u l=37.4u
xcin_split rfin split cap_cmim w=16.6u l=16.6u
xlin_split split tap lumped_inductor l=2.36n
* 2 pF block keeps the base's 0.9 V off the switch
xblock tap base cap_cmim w=36.5u l=36.5u

* L_in, 5.8 nH, tunes out the base capacitance and forms the shunt arm
xlin base vbd lumped_inductor l=5.8n

* R_in, 109 ohm, brings the base node to about 67 ohm for a match Q near 0.6
xrin base vbd gnd rppd w=10u l=3.93u

* Band switch
* 100/0.45 um, about 20 ohm on at slow_hot and VBIAS 2.7 V, 0.05 pF off
xswitch_input split gate gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* 20 kohm holds the split at the switched supply while the switch is off and
* at 0 V while it is on
xhold split hold gnd rppd w=0.5u l=39u

* BAND input
* EN gates the pull-down, so a BAND pin held at VBIAS draws nothing in
* sleep, and the keeper then holds a pin that reads 0 at 0
xpull_band band en gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep_band band band_n gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Keeper's inverter
xband_invert_p band_n band vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xband_invert_n band_n band gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate driver
* The NAND of BAND and EN closes the switch only while the macro runs, so the
* gate divider draws nothing in sleep. The divider sets the gate at 0.96 of
* VBIAS, so that the drain's swing while the switch is on (up to about 80 mV at
* the 1 dB point in the output match) keeps the gate-drain voltage under 3.3 V
* when VBIAS is 3.3 V. It costs about 5 % of Ron at VBIAS 2.7 V.
xband_nand_band_p band_off band vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xband_nand_enable_p band_off en vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xband_nand_band_n band_off band stack gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xband_nand_enable_n stack en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xband_drive_p drive band_off vbias vbias sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xband_drive_n gate band_off gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 0.5 and 100 kohm gate divider, about 30 uA at VBIAS 3 V while the switch is on
xband_top drive gate gnd rppd w=0.5u l=1u
xband_bottom gate gnd gnd rhigh w=0.5u l=34u

* Hold level, the switched supply while the gate is low and 0 V while it is high
xband_hold_p hold gate supply supply sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xband_hold_n hold gate gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
xwire_rfin rfin gnd cparasitic c=20f
xwire_base base gnd cparasitic c=20f
xwire_split split gnd cparasitic c=10f
xwire_tap tap gnd cparasitic c=10f
xwire_gate gate gnd cparasitic c=5f
xwire_band band gnd cparasitic c=5f
xwire_band_n band_n gnd cparasitic c=5f
xwire_band_off band_off gnd cparasitic c=5f
xwire_drive drive gnd cparasitic c=5f
xwire_stack stack gnd cparasitic c=2f
xwire_hold hold gnd cparasitic c=5f
.ends input_match
