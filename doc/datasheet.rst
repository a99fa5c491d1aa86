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

The README's results table gives every row of the specification at tt, ss and
ff, with the run that made each figure. In short, from those runs on the
schematic (loop, bands, spur and buffer benches) and from the model fitted on
it (model bench, named in that table):

* The loop locks at tt, ss and ff. In the loop bench's settling run
  (oscillator and dividers behavioural, bias, PFD, pump and filter on
  transistors) the phase error over the last ten reference cycles reads 48.6,
  48.9 and 47.7 ps, because the run ends ten cycles after the error has held
  below 50 ps. Ten reference cycles with every block on transistors show the
  right count and a correction of the right sign at every corner, and the loop
  draws 6.46 mW at tt there.
* The band chain covers 0.80 to 1.23 GHz at the three corners, at least
  0.838 to 1.193 GHz at every one, with amp_ok read at the logic's own read
  time.
* The model gives 2.26 to 2.89 MHz of bandwidth and at least 53.8° of margin
  over the references and band hand-offs, and locks from a cold start in
  21.3, 17.9 and 23.1 µs at tt, ss and ff. Bandwidth is the open-loop
  unity-gain frequency, and the phase margin is taken there with the pump's
  half-period sampling lag.
* The jitter estimate is 43.1, 42.7 and 56.9 ps at tt, ss and ff, against
  12 ps. The oscillator's inductors and their load mirror carry most of it.
* The reference spur is −85.0, −72.8 and −67.3 dBc at tt, ss and ff, and the
  output's duty cycle stays within 48.98 to 51.55 % over 30 mismatch samples.

These figures come from the clean-clone CI run of commit 3f5f0c2, on the
schematic (the model where the row says so).

Model agreement is defined as follows. The loop bench's settling run (the
oscillator and dividers behavioural and fitted at the corner, the bias, phase
detector, pump and filter on transistors) runs the loop into lock and applies
a 2 ns reference step. A second run of ten reference cycles with every analog
block on transistors, started in lock, shows the divider's count and a
correction of the right sign, and gives the power. The model then runs on the same
band, amplitude code, pump code, preset and measured step, with its pump,
filter and phase detector fitted at the same corner. Each run's phase error is
taken relative to its own mean over the ten reference cycles before the step.
The two are compared cycle by cycle from the first reference edge after the
step, over the transistor run's cycles, and the largest difference is given as
a share of the measured step.

Jitter is an estimate. The noise bench runs the model bench's calibration at
the corner, settles the oscillator at the 50 MHz case's band, trimmed code and
lock point, and takes each core device's noise from
``.noise`` runs at 16 points of a cycle and weights it by the impulse
sensitivity function measured with charge kicks on the tank and gyrator nodes.
The bias lines (vband, vamp, the load mirror node) enter through the measured
sensitivity of the frequency to each. The pump, the filter resistor and a
reference at −150 dBc/Hz are added, the loop fitted at that corner shapes each
source, and the sum is integrated from 10 kHz to 25 MHz (``model/budget.py``).
The loop of every reference and band hand-off that calibration reaches shapes
the noise in turn, and the worst case is given.

Whole loop on transistors
-------------------------

The loop also runs into lock and through the 2 ns step with every analog
block on transistors, outside CI (``make loop-transistors``, bench
``loop_transistors``). The presets, the ``.ic`` on the divider states and the
filter, the tank's kick and the alignment of the first reference edge are
those of the loop bench. One transient then runs to 2.4 µs with the step at
0.8 µs. The phase error is the worst of the last ten reference cycles, the
pre-step error the worst of the ten before the step, and the settle time runs
from the step to the reference edge after which the error stays below 100 ps.
Agreement is that of the model on this run, as defined above, and power is
the mean over the last ten reference cycles. The divider gave 20 tank cycles
in each of the 119 divider periods at every corner.

The runs were made on commit c768c7b (schematic, the cells of the CI run of
commit 3f5f0c2), one corner a core, and none failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase error
     - Pre-step error
     - Step
     - Settle
     - Agreement
     - Power
     - CPU
   * - tt
     - 14.34 ps
     - 13.64 ps
     - 2.00 ns
     - 532 ns
     - 5.63 %
     - 6.47 mW
     - 719 s
   * - ss
     - 6.28 ps
     - 10.97 ps
     - 2.00 ns
     - 552 ns
     - 5.08 %
     - 7.01 mW
     - 702 s
   * - ff
     - 17.66 ps
     - 21.26 ps
     - 2.00 ns
     - 434 ns
     - 5.47 %
     - 6.10 mW
     - 743 s

CPU is the bench's own. Before the step the error misses 10 ps at every
corner here (pending row loop_prestep_error). The same runs on commit 486f0ff,
before four devices were moved off failing kit model bins, gave 13.36, 6.25
and 17.52 ps after the step, 9.43, 11.34 and 19.30 ps before it, and 6.21,
5.18 and 5.17 % agreement, in 632 to 723 s of CPU a corner.

Blocks
------

Each block has its own bench (``signoff sim signoff/arbgyr.toml BENCH --corner
CORNER``, or ``make benches`` at tt). CI runs only the benches that carry a
row of the specification, so the block benches' figures come from the runs
named here. The
short block benches also ran at four crossings of the corner ranges, and their
figures are in ``doc/crossings.rst``. From the pump, bias and peakdet benches
on the schematic at the three corners and the crossings: the pump current is 41 µA at code 0 with
at most 2.3 % up/down mismatch, Icp × R stays within 2.2 % of tt at every
corner and crossing, and the preset from an empty filter takes 0.15 to 0.35 µs.
The detector's threshold rises with temperature: 163, 199 and 256 mV on a sine
at ff, tt and ss (peakdet bench, commit 1a3b8e5, schematic). The crossings
ran before the threshold was lowered to 0.85 of its old value, and gave 179 mV
when cold to 320 mV when hot.

Area
----

The oscillator core is the one block drawn so far (``layout/vco_core.tcl``,
``doc/layout.rst``). Its area is the bounding box that signoff's LVS reports
(``vco_core.area_um2``), measured on the drawn layout. Every other block is
still a schematic, and its area is an estimate by
``scripts/area_estimate.tcl``: the sum of its device areas (each MOS finger
with its diffusions, MIM plates, resistor bodies with their heads) times the
packing of the drawn core, 3.75. The drawn core is loosely packed, so these
estimates err high for the analog cells, and the small digital cells will be
drawn from far denser rows.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - vco_core
     - 20,444 µm²
     - drawn, ``signoff run signoff/vco_core.toml`` on commit 3f5f0c2
   * - lpf
     - 26,989 µm²
     - estimate (C1 and C2 are most of it)
   * - peakdet
     - 12,125 µm²
     - estimate
   * - bias
     - 7,547 µm²
     - estimate
   * - cp
     - 3,026 µm²
     - estimate
   * - band_dac
     - 2,183 µm²
     - estimate
   * - outbuf
     - 1,247 µm²
     - estimate
   * - amp_dac
     - 298 µm²
     - estimate
   * - pfd, div2_tspc, div2, div5
     - 273, 59, 41, 137 µm²
     - estimate
   * - the loop without pll_ctrl
     - about 74,000 µm²
     - drawn core and estimates

The stretch row core_area asks for at most 3,786 µm², the oscillator of the
reference paper, which holds neither a slice ladder nor a cascode replica.
Our core misses it by about 5.4 times.

The drawn core alone (bench core, extracted) covers every band at both ends
of the pump's range at amplitude code 15, with its DAC inputs from kit diodes
at the design currents:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
     - Smallest overlap
   * - tt
     - 0.594 GHz
     - 1.249 GHz
     - 68.7 %
   * - ss
     - 0.495 GHz
     - 1.279 GHz
     - 42.8 %
   * - ff
     - 0.764 GHz
     - 1.332 GHz
     - 85.2 %

These come from the clean-clone CI run of commit 3f5f0c2, on the merged
extraction. The extracted core runs about 18 % below its schematic at the same currents,
because the drawn gyrator nodes carry far more wire than the schematic's
estimates. The loop's own configuration still simulates the schematic core,
so the trimmed range in the results above is the schematic's. With the drawn
core's loads the top band no longer reaches 52.5 MHz at ss, nor at −40 °C and
1.71 V with typical transistors, and with slow transistors at −40 °C no band
reaches 47.5 MHz. These cases fail (pending rows core_wire_loads,
extracted_core_in_loop and range_crossings).

Plots
-----

.. image:: bands_tt.png

.. image:: lock_tt.png

Both plots come from the loop bench at tt on commit 6b80b77 (the core with
the cascode replica, schematic) and are drawn by ``scripts/plots.tcl`` from
that run's folder.

.. image:: phase_noise_tt.png

The phase noise by source is an estimate from device noise and the measured
sensitivities, at the worst case of the noise bench at tt (the hand-off
between bands 6 and 7, one count low) on commit 1d37f43, schematic. It is
drawn by ``scripts/plots.tcl`` from that run's folder.

.. image:: vco_core_layout.png

The drawn oscillator core, drawn by ``layout/plot.tcl`` from the GDS that
``make layout`` writes.
