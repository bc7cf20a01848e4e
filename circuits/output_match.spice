* Output match

.include inductor.spice

.subckt output_match in out vccpa band en vbias supply gnd

* 10 nH choke, 0.5 ohm DC, tunes out the collector capacitance with C_out
xchoke vccpa in lumped_choke l=10n rdc=0.5

* C_out (2.8 pF) and L_out turn 50 ohm into about 20 ohm at the collectors.
* The stage's average current rises with drive, so it compresses on current.
* A line of 20 ohm keeps the upper devices between about 0.35 V and 1.5 V
* collector-emitter up to the 1 dB point at every corner.
* C_out is split. With the switch open, at 2.45 GHz, C_a and the branch of
* C_b, L_b and C_c act as the 2.8 pF, and the network alone presents
* 20.8 + j3.9 ohm (19.9 + j3.5 ohm before the split, AC runs at slow_cold).
* The branch's values also set the harmonics at the collectors, 40.5 + j8.8 ohm
* at 4.9 GHz and 41.9 + j0.7 ohm at 7.35 GHz (34.3 + j12.3 and 41.9 + j9.7 ohm
* before), because under a -5 dBm tone they set the upper devices' peak Vce.
* A branch tuned near 5 GHz put 63 ohm on the second harmonic and 1.64 V on
* them at slow_cold. At 5.4 GHz the switch grounds the split, so C_b becomes
* a shunt capacitor at the collectors and L_b with C_c a second shunt arm at
* RFOUT, and the pi presents 20.3 + j4.5 ohm.
xcout in out cap_cmim w=42u l=42u
xcout_split in split cap_cmim w=17u l=17u
xlout_split split tap lumped_inductor l=3.26n
* C_c, 0.4 pF, also keeps RFOUT's 0 V off the switch
xblock tap out cap_cmim w=16u l=16u
xlout out gnd lumped_inductor l=2.6n

* Band switch
* 400/0.45 um, about 5.1 ohm on at slow_hot and VBIAS 2.7 V, 0.19 pF off.
* The branch carries the difference of C_b's and L_b's currents, so a larger
* switch gains little at 5.4 GHz and its off capacitance detunes 2.45 GHz.
* At 300 um the closed switch's drain swung 0.102 V under ground at the 1 dB
* point at fast_hot.
xswitch_output split gate gnd gnd sg13_hv_nmos w=400u l=0.45u ng=40 as=80p ad=76p ps=442.7u pd=415.2u

* 30 kohm from the hold level and 100 kohm to ground hold the split at 0.77
* of the switched supply while the switch is off. The split follows RFOUT's
* swing of up to 1.3 V peak, so it stays between about 0.3 and 2.9 V. While
* the switch is on, and in sleep, the hold level is 0 V and no current flows.
* In the 2.45 GHz band the divider draws up to 16 uA from VCC, none from VCCPA.
xhold split hold gnd rppd w=0.5u l=58.5u
xhold_ground split gnd gnd rppd w=0.5u l=195u

* Gate driver
* The NAND of BAND and EN closes the switch only while the macro runs, so the
* gate divider draws nothing in sleep. The divider sets the gate at 0.96 of
* VBIAS, so that the drain's swing while the switch is on (up to about 80 mV at
* the 1 dB point) keeps the gate-drain voltage under 3.3 V when VBIAS is 3.3 V.
* The split's swing kicks the gate by up to 0.43 V through the gate-drain
* capacitance while the switch is off, under its threshold. A 1.5 pF gate
* bypass held the gate still, but the operating point at fast_cold then
* failed to converge, so the gate is left unbypassed.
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
xwire_out out gnd cparasitic c=40f
xwire_split split gnd cparasitic c=20f
xwire_tap tap gnd cparasitic c=10f
xwire_gate gate gnd cparasitic c=10f
xwire_band_off band_off gnd cparasitic c=5f
xwire_drive drive gnd cparasitic c=5f
xwire_stack stack gnd cparasitic c=2f
xwire_hold hold gnd cparasitic c=5f
.ends output_match
