arbgyr datasheet
================

arbgyr multiplies a 47.5 to 52.5 MHz reference by 20 and delivers a 0.95 to
1.05 GHz CMOS clock to the sampler of a 1 GS/s converter. It is a type-II
charge-pump loop on SKY130 at 1.8 V ± 5 % from −40 to 125 °C. Its oscillator
is a cross-coupled NMOS pair loaded by a floating active inductor: on each
side a gyrator (forward gm device, cascode, PMOS load and a follower back to
the tank) with a cross-coupled negative-resistance pair across the two
gyrator nodes, after the floating active inductor of Hota et al. ("A High-Q
Floating Active Inductor Based VCO for L-Band and Lower C-Band Applications in
180 nm CMOS Technology", sections "Proposed FAI" and "Proposed VCO").

This sheet gives the first-cut figures of the schematic at the typical
corner. Nothing here comes from an extracted layout, and the behavioural
model is not built yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ± 5 % analog supply and ground
   * - ref_in
     - in
     - reference clock, 47.5 to 52.5 MHz, CMOS levels
   * - en
     - in
     - bias enable, active high
   * - band3 … band0
     - in
     - band code of the gyrator bias (16 bands)
   * - amp3 … amp0
     - in
     - amplitude code of the negative-resistance bias
   * - icp1, icp0
     - in
     - pump current: 41, 55, 69, 83 µA for codes 00 to 11
   * - preset, presetb
     - in
     - hold vctrl and the C1 node at vmid
   * - pfd_en
     - in
     - phase detector enable; low holds up and dn low
   * - det_clk
     - in
     - strobe of the amplitude comparator, at the reference rate
   * - clk_out
     - out
     - 1 GHz CMOS clock to the sampler (100 fF)
   * - div_out
     - out
     - divided clock, 50 MHz
   * - amp_ok
     - out
     - tank amplitude above the detector's threshold, latched at det_clk
   * - vctrl
     - analog
     - control voltage, for observation only

Blocks at the typical corner
----------------------------

Each figure comes from the block's own bench, run as
``signoff sim signoff/arbgyr.toml BENCH --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure at tt
     - Bench
   * - bias
     - unit current 10.0 µA, ibias 10.1 µA, vmid 894 mV, 0.10 mW, up in 32 ns
     - bias
   * - pfd
     - reset pulse 228 ps, gain 1.03 at ±5 ps, outputs held with en low
     - pfd
   * - cp
     - 41.3 / 55.4 / 69.5 / 83.5 µA, mismatch at most 1.1 %, compliance 0.28 to
       1.67 V, ripple fundamental 0.012 µA, PFD and pump 0.21 mW
     - pump
   * - lpf
     - R 29.9 kΩ, C1 13.6 pF, C2 0.70 pF, preset gate 2.1 kΩ, preset from an
       empty filter 9.8 µs (set by vmid's source impedance)
     - pump
   * - vco (core and DACs)
     - bands 0.782 to 1.632 GHz at vmid, span-to-step at least 2.40, Kvco
       169 MHz/V at 1.0 GHz, 1.8 to 4.3 mW, tank common mode 0.65 V
     - vco
   * - band_dac, amp_dac
     - 16 monotonic levels each, settling within 5 ns
     - dac
   * - peakdet
     - threshold 158 mV differential peak at a 0.6 to 0.8 V common mode,
       0.20 mW, 9.1 fF a side on the tank
     - peakdet
   * - outbuf
     - duty 50.5 % at 1.0 GHz and 46.8 % at 2.2 GHz, 0.72 mW at 1.0 GHz,
       3.1 fF a side on the tank
     - dividers
   * - div2_tspc, div2, div5
     - count 0.5 to 2.2 GHz at the chain's input, divide-by-5 self-starts from
       every state, 0.08 mW
     - dividers

Closed loop
-----------

The loop bench finds its own presets on transistors, starts the dividers and
the filter from ``.ic`` with the tank kicked, runs 0.4 µs in lock, delays the
reference by 2 ns and runs 1.2 µs more. The phase error is taken from each
reference edge to the matching divider edge at the PFD inputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
     - ss
   * - Band, amplitude code, vctrl preset
     - 5, 5, 0.877 V
     - 0, 14, 0.811 V
     - 6, 3, 1.269 V
   * - Phase error before the step
     - 3.2 ps
     - 37.9 ps
     - no lock
   * - Measured step
     - 2.001 ns
     - 2.000 ns
     - no lock
   * - Settling to within 100 ps
     - 572 ns
     - 531 ns
     - no lock
   * - Phase error, last ten reference cycles
     - 16.4 ps
     - 19.9 ps
     - no lock (cycle slips, vctrl at 1.69 V)
   * - Supply power of the IP
     - 3.40 mW
     - 3.78 mW
     - no lock
   * - Bench CPU time
     - 1395 s
     - 1299 s
     - not printed (the bench stopped)

All three come from ``signoff sim signoff/arbgyr.toml loop --corner CORNER``
on the schematic, run side by side on 2026-12-21.

Plots
-----

.. image:: bands_tt.png

.. image:: lock_tt.png

Both plots come from the loop bench's run at tt (schematic) and are drawn by
``scripts/plots.tcl``.
