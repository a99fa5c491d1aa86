Control logic and behavioural loop
==================================

``pll_ctrl`` (``rtl/pll_ctrl.sv``) finds the band, trims the amplitude and
watches lock. It runs on ref_clk. rst_n clears every flop at once and is
released through a two-flop synchronizer. The divider output clocks an 8-bit
Gray counter of its own, which is sampled into ref_clk through two flops, so a
count is exact to ±1. We check the logic around a behavioural loop in ngspice
(``model/``), where it runs through d_cosim.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk, rst_n
     - in
     - reference clock, asynchronous reset (active low)
   * - div_clk
     - in
     - divider output, asynchronous to ref_clk
   * - amp_ok
     - in
     - comparator decision, latched by the detector at det_clk
   * - addr[3:0], wdata[7:0], wr, rd
     - in
     - register access, sampled at the rising edge of ref_clk
   * - rdata[7:0]
     - out
     - register read back, one cycle after rd
   * - band[3:0], amp[3:0], icp[1:0]
     - out
     - oscillator and pump codes (icp follows the ICP register at all times)
   * - preset, pfd_en
     - out
     - filter preset and PFD enable, from one flop, so they never overlap
   * - det_clk
     - out
     - one-cycle strobe of the amplitude comparator
   * - lock, lol, cal_done, cal_err
     - out
     - status

Sequence
--------

After reset the logic presets the filter and starts the oscillator on band 8
at the start-up amplitude code (AMP.START). Every code change is followed by
16 cycles before anything is measured, and a count is 64 cycles long with a
target of 64 divider edges.

#. Start-up: 32 cycles, which also serve as the settling time of the first
   count.
#. Band search: a binary search over the four band bits. A count above 64
   clears the bit under test. If every count was high, band 0 is counted as
   well.
#. Neighbour: the band beyond the target (one up if the kept count is at or
   below 64, one down otherwise) is counted, and the nearer of the two is
   kept. Their difference is the band step, in counts. Band 15 below the
   target and band 0 above it have no such neighbour, and the step is then
   taken from the search's own count of band 14 or band 1.
#. Amplitude trim: a binary search over codes 0 to 15 for the lowest code
   with amp_ok, four strobes, each 16 cycles after its code change.
#. Re-count. If the count lies more than half a band step from 64, the band
   moves one step toward the target, unless that would pass band 0 or 15. A
   move is followed by a second trim and one more count.
#. The comparator is strobed once more at the final codes. cal_err is set
   when amp_ok is low or the final count lies more than LOCKCFG.REACH counts
   from 64. At bands 0 and 15 this reach test alone decides. Otherwise preset
   falls and pfd_en rises with cal_done.
#. Lock detection starts 64 cycles after the release. D = G(tn) − G(t0) − 32n
   is kept over back-to-back 32-cycle windows. lock is set after six windows
   with \|D\| ≤ 1, and lol when \|D\| reaches 2. lol clears lock and is held until
   the next calibration.

Lock holds only near the temperature and supply at which the band was
calibrated. A later drift of either, within its specified range, can carry
the target out of the calibrated band and raise lol, and only a new
calibration (CTRL.START) restores lock, with clk_out not valid meanwhile.

The longest path (every search count high, band 0 and its neighbour counted, a
move with its second trim) takes 1093 cycles from the end of reset to lock,
23.0 µs at 47.5 MHz.

Writing 1 to CTRL.START restarts the calibration from step 1 unless MANUAL is
set. Setting CTRL.MANUAL stops the sequencer, holds the preset, and drives
band and amp from BAND and AMP, which accept writes only in this mode. CTRL.RELEASE then
releases the loop and runs lock detection as in step 7, so a bench or the
bring-up code can set its own codes.

Registers
---------

``rtl/registers.tcl`` describes the registers once.
``scripts/registers.tcl`` writes ``rtl/pll_regs_pkg.sv`` and
``firmware/pll_regs.h`` from it (``make registers``), and ``make test`` fails
when the committed files differ from what it gives.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Fields (bits)
     - Reset
   * - 0
     - CTRL
     - rw
     - START (0), MANUAL (1), RELEASE (2)
     - 0x00
   * - 1
     - STATUS
     - ro
     - LOCK (0), LOL (1), CAL_DONE (2), CAL_ERR (3), AMP_OK (4), BUSY (5)
     - 0x20
   * - 2
     - BAND
     - rw
     - CODE (3:0)
     - 0x08
   * - 3
     - AMP
     - rw
     - CODE (3:0), START (7:4)
     - 0xCC
   * - 4
     - ICP
     - rw
     - CODE (1:0)
     - 0x00
   * - 5
     - COUNT
     - ro
     - VALUE (7:0), the last 64-cycle count
     - 0x00
   * - 6
     - LOCKCFG
     - rw
     - REACH (3:0)
     - 0x03

The start-up amplitude code defaults to 12. The vco bench runs of the landed
core started every band at code 8 at tt, ss and ff, and the lowest code that
started the bands next to 1 GHz at ff was 6, so 12 leaves margin until the
bands bench gives the code at every corner.

The logic compiles in Icarus and Verilator and synthesises in Yosys without a
latch (``make rtl-check``, which ``make test`` runs).

Behavioural loop
----------------

``model/loop.tcl`` writes one ngspice deck for a case and runs it. The blocks
are:

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - oscillator
     - ``model/osc_fai.va`` under OpenVAF: two integrators whose rate comes from
       f(band, amp, vctrl) and whose radius relaxes to a(band, amp), both from
       table2d code models on the band table; a decaying current starts it
   * - amplitude detector
     - the envelope against the table's threshold, latched by det_clk in an
       XSPICE flop
   * - dividers
     - XSPICE d_fdiv, 2 × 2 × 5
   * - PFD
     - two XSPICE flops, reset through an AND gate whose delay sets the reset
       pulse, held in reset while pfd_en is low
   * - pump
     - a current source switched by up and dn, scaled by ICP and shaped over
       vctrl by pump_up and pump_dn
   * - filter
     - R, C1 and C2, with switches of preset_ohm from vctrl and the C1 node to
       vmid
   * - logic
     - ``pll_ctrl`` through d_cosim, compiled by Verilator

The trapezoidal rule turns an oscillator of h-long steps by 2 atan(ωh/2) a
step instead of ωh, so the oscillator raises ω to cancel it at the step
tmax_s. With 40 ps steps the model locked the tt table at vctrl 0.861 V where
the table gives 0.862 V. Zero crossings of the oscillator reach the digital
side at the next step, so the divider edges carry up to one step of jitter.
The ladder drift after a code change is not modelled.

Interface
~~~~~~~~~

``loopmodel::build DIR`` compiles the logic and the oscillator into DIR. ``loopmodel::run DIR NAME PARAMETERS`` writes
``NAME.sp`` and its stimulus files there, runs it, and returns a dict with
``digital`` (each node as a flat list of time and value), ``analog`` (when
``save`` names nodes), ``deck`` and ``log``. ``loopmodel::write`` writes the
deck without running it. ``value_at``, ``bus_at``, ``edges`` and
``first_edge`` read the digital result. The digital nodes are ref, div, up, dn,
slip_n, rst_n, wr, rd, amp_ok and every output of the logic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - table
     - (required)
     - band table, from ``loopmodel::read_table``
   * - fref_hz, divide
     - 50e6, 20
     - reference frequency and division ratio
   * - first_edge_s, ref_steps
     - 10e-9, {}
     - first reference edge, and pairs of time and delay added to every later edge
   * - icp_ua
     - 41.3 55.4 69.5 83.5
     - pump current for each ICP code
   * - pump_up, pump_dn
     - flat from 0.15 to 1.6 V and from 0.2 V up
     - share of that current over vctrl, pairs of volts and ratio
   * - r_ohm, c1_f, c2_f
     - 30e3, 13.6e-12, 0.70e-12
     - filter
   * - vmid_v, preset_ohm
     - table's vmid, 2e3
     - preset level and switch resistance
   * - gate_delay_s, pfd_reset_s
     - 10e-12, 200e-12
     - delay of every gate, flop and bridge, and of the PFD reset gate
   * - amp_tau_s
     - 20e-9
     - time constant of the oscillator amplitude
   * - reset_release_s
     - 100e-9
     - end of the power-up reset
   * - events
     - {}
     - stimulus events, below
   * - tstop_s, tmax_s
     - 30e-6, 20e-12
     - run length and largest step
   * - save, save_step_s
     - {}, 1e-9
     - analog nodes to write, and their spacing
   * - ic
     - {}
     - initial voltages by node (vctrl and c1 default to vmid)

Events are lists: ``{reset START END}`` holds rst_n low, ``{write TIME
REGISTER VALUE}`` and ``{read TIME REGISTER}`` drive the bus at the next
falling edge of ref_clk for one cycle, ``{shift TIME FRACTION}`` multiplies
the oscillator frequency by 1 + FRACTION from TIME, and ``{slip TIME
CYCLES}`` cuts CYCLES × divide oscillator edges from the divider input,
starting half an oscillator cycle after the next reference edge.

Band tables
~~~~~~~~~~~

A band table is a text file of keyword lines, where ``#`` starts a comment:

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``source TEXT``
     - the run that made the table
   * - ``corner NAME``
     - corner of that run
   * - ``vmid VOLTS``
     - vctrl of the band counts
   * - ``threshold_mv MV``
     - detector threshold, differential peak
   * - ``amp_ref CODE``
     - amplitude code of the freq lines
   * - ``freq BAND V GHZ V GHZ ...``
     - tuning of one band at amp_ref, vctrl rising
   * - ``swing BAND CODE MV ...``
     - differential peak amplitude over codes
   * - ``ampfreq BAND CODE RATIO ...``
     - frequency at a code over that at amp_ref (1 where left out)

Every band from 0 to 15 needs a freq and a swing line. Values between points
are interpolated linearly and held flat beyond the ends.
``scripts/bands_table.tcl`` makes a table from the ``bands: point`` lines of
a bands bench run (``tclsh scripts/bands_table.tcl LOG CORNER RUN_TEXT OUT``).
The run holds every band at vmid and the start-up code, the codes of each
trim, and the tuning of the bands near the range at their trimmed codes. The
freq lines are taken at the start-up code, each band's tuning shape comes
from its own trimmed code, and a band that the run did not tune or trim takes
the shape, swing curve and frequency ratio of the nearest band that it did.
The detector threshold is the swing that puts the fewest settled points on
the wrong side of their amp_ok. Where amp_ok is low at every point, the table
puts it 1 mV above the largest swing, so the model's trim fails as the bench's
did. The tables ``tests/cases/bands_tt.table``, ``bands_ss.table`` and
``bands_ff.table`` come from bands bench runs at each corner, named in their
source lines.

Logic bench
-----------

``benches/logic.tcl`` (``signoff sim signoff/arbgyr.toml logic``) runs 21
cases of about 26 µs each around the behavioural loop with 40 ps steps, and
judges each one from the band table:

* A calibration that should succeed must raise cal_done without cal_err,
  release preset and pfd_en with it, end on the lowest amplitude code with
  amp_ok, keep a band no more than one count farther from the target than the
  nearest band (each at its own trimmed code) and within reach, raise lock
  within 25 µs of reset without lol, and leave the loop locked (the last ten
  reference edges within 300 ps of a divider edge, no cycle lost in the last
  microsecond).
* A calibration that cannot succeed must raise cal_err with cal_done, and
  never release preset, enable the PFD or raise lock.

When cal_err rises in a case that should calibrate, the check names the band
and, from the logic's own amp_ok at cal_done, whether the amplitude or the
count failed, for example ``cal_err rose (amp_ok low at amplitude code 15 on
band 0)``. The band checks (distance to the nearest band, reach and any
expected band) still run, so a wrong band is caught under cal_err as well, and
preset, pfd_en and lock must stay off.

A failed check counts in ``logic.failures`` unless it is a listed miss.
``benches/logic_misses.txt`` holds one Tcl list a line with the case, the
exact text of the one check expected to fail and the reason, for example::

    ss_47.5MHz {amplitude code 4, the lowest with amp_ok on band 10 is 3} {...}

Only that check of that case is kept out, band included, and every other
failure of the case still counts. The bench prints each listed miss that
failed as listed and their number as ``logic.listed_misses``. A listed check
that passes is printed as ``listed miss passed: CASE: CHECK``, so its line and
its row ``logic_miss_CASE`` in ``signoff/pending`` can go. A missing or
garbled list, a case listed twice and a listed case that the bench does not
run stop the bench.

.. list-table::
   :header-rows: 1

   * - Case
     - Table and reference
     - Expected
   * - cold starts
     - tt, ss and ff at 47.5, 50 and 52.5 MHz
     - calibrates and locks
   * - handoff_tt
     - tt, midway between the two bands with the largest step in 0.95 to 1.05 GHz
     - calibrates and locks
   * - trim_moves_band
     - pull (trim raises the frequency 4 %), 50 MHz
     - band 9 kept, moved to 8, locks
   * - past_band_15
     - top (band 15 below 1.05 GHz), 52.5 MHz
     - move clamped, reach passes, locks
   * - below_band_0
     - bottom (band 0 above 0.95 GHz), 47.5 MHz
     - move clamped, reach fails, cal_err
   * - band_0_counted
     - zero (band 0 0.8 % above 0.95 GHz, bands 4 % apart), 47.5 MHz
     - every search count high, band 0 counted and kept, locks
   * - gap_7_8
     - gap (no band within 6.8 % of 1.0 GHz), 50 MHz
     - cal_err
   * - weak_amplitude
     - weak (130 mV against 150 mV), 50 MHz
     - trim ends at 15, cal_err
   * - held_1.2pct_low, held_2.5pct_high
     - flat (no tuning), target 1.2 % above and 2.5 % below band 8
     - released, no lock, lol
   * - slip_after_lock
     - tt, 50 MHz, three divider cycles cut at 20 µs (two lost net)
     - lol within two windows
   * - reset_mid_calibration
     - tt, 50 MHz, rst_n low from 6.0 to 6.2 µs
     - reset values, then calibrates and locks
   * - manual_registers
     - tt, 50 MHz, codes written through the registers
     - released at the write, locks, BAND and STATUS read back

The reset test (``benches/reset.tcl``, Icarus) samples every output of the
logic at each clock edge from power-up through two more resets, one in the
middle of calibration and one with the divider stopped, counts the output bits
that are ever unknown, and reads every register back against the description
after each reset.

Results
~~~~~~~

Logic bench (``signoff sim signoff/arbgyr.toml logic``, no corner, behavioural
model on the band tables from the bands bench at tt, ss and ff, commit
f462132) and reset test (``signoff sim signoff/arbgyr.toml reset``, Icarus,
commit c6dffd2):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - logic.cases
     - 21
     - logic_cases, at least 5, met
   * - logic.failures
     - 0
     - logic_bench, at most 0, met
   * - logic.listed_misses
     - 0
     -
   * - reset.unknown_outputs
     - 0
     - reset_test, at most 0, met
   * - reset.reset_value_errors
     - 0
     -
   * - logic bench CPU time
     - 347 s
     -

The tables come from the bands bench at tt, ss and ff on commit 468e804, and
every cold start calibrates and locks within 21.5 µs of reset. The list of
misses is empty. Its last entry, ss at 47.5 MHz, where the earlier ss table
put band 10's swing at code 3 on the threshold, passed on these tables (band
10 trimmed to code 4, as the bands bench's own read gives at 47.5 MHz) and
was taken off the list.

Two copies of the logic were run once and not committed (commit c594682, model).
With R5's code-0 count removed from the search, 3 checks failed in the cases
band_0_counted and below_band_0, both of which ended on band 1. With the band
search stepping the wrong way (``tests/faults/band_search_direction.patch``),
49 checks failed in 17 of the 21 cases, every tt cold start among them, and the
listed miss did not occur.
