arbgyr datasheet
================

arbgyr multiplies a 47.5 to 52.5 MHz reference by 20 and delivers a 0.95 to
1.05 GHz CMOS clock to the sampler of a 1 GS/s converter. It is a type-II
charge-pump loop on SKY130 at 1.8 V ± 5 % from −40 to 125 °C, calibrated by
its own control logic at the reference rate.

The oscillator has no coil. A cross-coupled NMOS pair is loaded by two
floating active inductors in the places of the two coils of a cross-coupled LC
oscillator, after the floating active inductor of Hota et al. ("A High-Q
Floating Active Inductor Based VCO for L-Band and Lower C-Band Applications in
180 nm CMOS Technology", sections "Proposed FAI" and "Proposed VCO"). Each
inductor is a cascode gyrator (forward gm device, cascode, PMOS load and a
follower back to the tank) with its own cross-coupled negative-resistance
pair. The band DAC sets the gyrator's load current (16 bands), sliced PMOS
varactors on the gyrator nodes tune within a band, and the amplitude DAC sets
the negative-resistance pairs' tails and a share of the load current. The
varactor slices are biased from a replica of the varactor, so their taps
follow its threshold over corners.

The filter is a series R and C1 with C2 across them. R and the pump current
both come from res_high_po, so Icp × R is a gate-source voltage and stays
within a few percent over corners. vmid comes from a buffered ladder, which
presets the filter in well under 0.5 µs.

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
     - band code, from ``pll_ctrl``
   * - amp3 … amp0
     - in
     - amplitude code, from ``pll_ctrl``
   * - icp1, icp0
     - in
     - pump current, from the ICP register: 41, 55, 69, 83 µA for codes 0 to 3
   * - preset, presetb
     - in
     - hold vctrl and the C1 node at vmid
   * - pfd_en
     - in
     - phase detector enable; low holds up and dn low
   * - det_clk
     - in
     - strobe of the amplitude comparator
   * - clk_out
     - out
     - 1 GHz CMOS clock to the sampler (100 fF)
   * - div_out
     - out
     - divided clock, to ``pll_ctrl`` and the PFD
   * - amp_ok
     - out
     - tank amplitude above the detector's threshold, latched at det_clk
   * - vctrl
     - analog
     - control voltage, for observation only

The logic's ports, its calibration sequence and its registers are in
``doc/logic.rst``. ICP resets to code 0, which the loop uses at every
corner.

Performance
-----------

PERFORMANCE_TABLE

Model agreement is defined as follows. The loop bench runs the transistor loop
into lock and applies a 2 ns reference step. The model then runs on the same
band, amplitude code, pump code, preset and measured step, with its pump,
filter and phase detector fitted at the same corner. Each run's phase error is
taken relative to its own mean over the ten reference cycles before the step.
The two are compared cycle by cycle from the first reference edge after the
step, over the transistor run's cycles, and the largest difference is given as
a share of the measured step.

Jitter is an estimate. The noise bench takes each core device's noise from
``.noise`` runs at 16 points of a cycle and weights it by the impulse
sensitivity function measured with charge kicks on the tank and gyrator nodes.
The bias lines (vband, vamp, the load mirror node) enter through the measured
sensitivity of the frequency to each. The pump, the filter resistor and a
reference at −150 dBc/Hz are added, the loop fitted at that corner shapes each
source, and the sum is integrated from 10 kHz to 25 MHz (``model/budget.py``).

Blocks
------

BLOCKS_TABLE

Area
----

No block is drawn yet, so no area is given. The oscillator core is drawn
first, against the 3786 µm² of the reference paper's floating-active-inductor
oscillator.

Plots
-----

.. image:: bands_tt.png

.. image:: lock_tt.png

PLOTS_TEXT
