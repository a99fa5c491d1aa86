Corner crossings
================

The sign-off corners pair slow devices with a hot, low supply and fast devices
with a cold, high one, which hides every effect that moves with temperature
against the process. We run the short block benches at four crossings as
well, from ``crossings/arbgyr_crossings.toml`` through ``make crossings``
(``scripts/crossings.tcl``). They are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.89 V
     - −40 °C
     - high
   * - ff_hot
     - ff
     - 1.71 V
     - 125 °C
     - low
   * - ss_rc_low
     - ss
     - 1.71 V
     - 125 °C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - −40 °C
     - high

Results
-------

All figures are from the schematic, run with ``make crossings`` on
2026-12-22 (pfd, pump, bias, dividers, spur) and with ``signoff sim
crossings/arbgyr_crossings.toml peakdet --corner CROSSING`` the same day.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - PFD reset pulse
     - 246 ps
     - 213 ps
     - 287 ps
     - 184 ps
   * - Pump, code 0
     - 38.0 µA
     - 42.7 µA
     - 45.6 µA
     - 37.2 µA
   * - Pump up/down mismatch, code 0
     - 2.0 %
     - 0.8 %
     - 2.3 %
     - 1.2 %
   * - Icp × R against tt
     - −1.6 %
     - −1.7 %
     - −0.6 %
     - +1.0 %
   * - Preset from an empty filter
     - 0.27 µs
     - 0.21 µs
     - 0.24 µs
     - 0.24 µs
   * - Detector threshold (differential peak)
     - 185 mV
     - 314 mV
     - 320 mV
     - 179 mV
   * - Buffer duty at 1.0 GHz
     - 49.4 %
     - 50.8 %
     - 50.8 %
     - 50.3 %
   * - Divider chain at 2.5 GHz, divide-by-5 self-start
     - counts, starts
     - counts, starts
     - counts, starts
     - counts, starts
   * - Reference spur at 47.5 MHz
     - −78.3 dBc
     - no figure
     - −71.5 dBc
     - −74.9 dBc

Icp × R stays within 1.7 % of tt, so the loop's bandwidth holds at the
crossings (R13). The spur bench at ff_hot stops because no band reaches
1.0 GHz within 0.35 to 1.35 V there. That case, and the detector's threshold
at the hot crossings against the oscillator's swing, belong to the band table
and the amplitude trim, which stay open in ``signoff/pending`` (rows
range_crossings and vco_amplitude_ff). The oscillator, bands and loop benches
have not run at the crossings except for the scratch bands runs that row
range_crossings names.
