Design notes
============

Each design failure met while building the circuits is kept here with its cause
and its fix. Figures name the run that made them, and all come from the schematic
unless a note says otherwise.

Upper cascode device near 1.6 V at compression
----------------------------------------------

With the cascode base held 0.12 V under VCC, a scratch run of the output array
alone (typical corner, ideal base drive, feed held at 0.89 V for 24 mA) showed the
upper devices at 1.52 V collector-emitter with the stage still 0.6 dB short of
compression. The stage compresses softly, because its average current rises with
drive, so the swing kept growing past the planned +6 dBm. The cause was the upper
devices' idle Vce of about 0.94 V. The fix raises the cascode base to about 50 mV
under VCC (R_top of 140 ohm in place of 370 ohm), which brings the idle Vce to about
0.88 V. The same run then read 1.53 V at the 1 dB point, at +11.3 dBm out.
