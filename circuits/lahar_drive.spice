* LAHAR-DRIVE top cell

.include input_match.spice
.include driver.spice
.include interstage.spice
.include output_core.spice
.include output_match.spice

.subckt lahar_drive rfin rfout vcc vccpa vbias iref trim0 trim1 trim2 trim3 en band gnd
xinput rfin base vbd band en vbias vcc_switched gnd input_match
xdriver base collector vbd idrv gnd driver
xinterstage collector array_in vcc_switched band vbias gnd interstage
xcore array_in collectors vcc vbias iref trim0 trim1 trim2 trim3 en idrv vcc_switched gnd output_core
xoutput collectors rfout vccpa band en vbias vcc_switched gnd output_match
.ends lahar_drive
