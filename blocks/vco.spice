* arbgyr oscillator: FAI core with its band and amplitude DACs

.subckt vco vdd vss iref vctrl band3 band2 band1 band0 amp3 amp2 amp1 amp0 outp outn

* DACS
xband vdd vss iref band3 band2 band1 band0 vband band_dac
xamp vdd vss iref amp3 amp2 amp1 amp0 vamp amp_dac

* CORE
xcore vdd vss vctrl outp outn vband vamp vco_core

* WIRE LOAD ESTIMATES
* Tank routes to the detector and buffer, and the two DAC lines across the
* block; removed once the block is drawn and extracted.
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_vband vband vss 3f
cw_vamp vamp vss 3f
.ends vco
