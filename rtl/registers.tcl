# Fields: name, lowest bit, width, reset value, meaning

register CTRL 0x0 rw "Calibration control" {
    field START   0 1 0 "write 1 to start a calibration, reads as 0"
    field MANUAL  1 1 0 "hold the sequencer and drive the band and amplitude codes from BAND and AMP"
    field RELEASE 2 1 0 "with MANUAL set, release the preset, enable the PFD and run lock detection"
}

register STATUS 0x1 ro "Calibration and lock status" {
    field LOCK     0 1 0 "six back-to-back 32-cycle windows with |D| <= 1"
    field LOL      1 1 0 "|D| reached 2 after release, held until the next calibration"
    field CAL_DONE 2 1 0 "calibration finished"
    field CAL_ERR  3 1 0 "final count outside the reach of LOCKCFG, or amp_ok low at the final codes"
    field AMP_OK   4 1 0 "last synchronized comparator decision"
    field BUSY     5 1 1 "calibration running, from reset on"
}

register BAND 0x2 rw "Band code" {
    field CODE 0 4 8 "band code driven to the oscillator, written only with MANUAL set"
}

# The start-up code must start every band at every corner from the DC point.
register AMP 0x3 rw "Amplitude codes" {
    field CODE  0 4 12 "amplitude code driven to the oscillator, written only with MANUAL set"
    field START 4 4 12 "safe start-up amplitude code used for the band search"
}

# The pump starts at its lowest code. Kvco at the lock points is 190 to 280
# MHz/V against the 140 of the plan, and 55 uA put the unity-gain frequency
# above 3 MHz at tt.
register ICP 0x4 rw "Pump current" {
    field CODE 0 2 0 "pump current code: 41, 55, 69 or 83 uA"
}

register COUNT 0x5 ro "Last divider count" {
    field VALUE 0 8 0 "divider edges in the last 64-cycle count window"
}

register LOCKCFG 0x6 rw "Reach test" {
    field REACH 0 4 3 "largest distance of the final count from 64 that releases the loop"
}
