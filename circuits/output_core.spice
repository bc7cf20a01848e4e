* Output core

.include output_array.spice
.include bias.spice

.subckt output_core in out vcc vbias iref trim0 trim1 trim2 trim3 en idrv vcc_switched gnd
xarray in out feed vcc gnd output_array
xbias feed idrv vcc_switched vcc vbias iref trim0 trim1 trim2 trim3 en gnd bias
.ends output_core
