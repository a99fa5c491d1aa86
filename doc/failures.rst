Design failures
===============

Each note gives what failed, its cause and the fix. The run that showed it is
named where there was one.

Ideal loop: repeated times in the waveform file
-----------------------------------------------

At ngspice's default precision, ``wrdata`` wrote the same time on two lines,
and ``measure::crossings`` stopped because time was not increasing. The
benches and the ideal loop now set ``numdgt=15`` in their ``.spiceinit``.

Ideal loop: edge errors from the analog-to-digital bridge
---------------------------------------------------------

The bridge that turns the ideal oscillator into a digital clock fires at the
first time step after a crossing, so with a 20 ps maximum step the divider
edges were off by up to 20 ps. A 1 fF load on the edge did not help, because
its charge is below ngspice's charge tolerance. The oscillator edge is now
sharpened (tanh with a gain of 30) and loaded with 1 nF, which makes the step
control take short steps on every edge. The edge error is below 1 ps.

Ideal loop: start-up offset of the first reference edge
-------------------------------------------------------

The first reference edge was 9.4 ps ahead of the divider because of the
bridge and divider delays. The first reference edge was moved from 10.25 ns
to 10.26 ns.

Pump: PMOS pins swapped in the first netlist
--------------------------------------------

The kit's pfet symbol has its source at the top, so the first hand-placed
labels swapped drain and source. The labels now follow the pin positions read
from the symbol files.

Pump: current code pull-up on the wrong signal
----------------------------------------------

The PMOS pull-up of each code bit was driven by the inverted bit, so it fought
the pass gate and pushed the PMOS gate line up, and Icp came out at 4 µA. The
pull-up is now driven by the bit itself.

Pump: replica loop oscillated in lock
-------------------------------------

In a lock run the replica node swung from 0.3 to 1.5 V with a 180 ns period,
which the DC sweep could not show. The capacitance on the PMOS gate line and
the high-impedance replica node formed two slow poles. A Miller capacitor
(10 × 10 µm MIM) with a 6.8 kΩ series resistor from the gate line to the
replica node fixed it. A step now settles in 20 ns, and the pump bench prints
``replica_swing_mv`` to catch a relapse.

Bias: constant-gm pump current did not track the filter resistor
-----------------------------------------------------------------

With ibias from the constant-gm core, Icp × R moved +19 % at ss and −15 % at
ff. ibias now comes from a second core whose current is an NMOS gate voltage
across a res_high_po resistor, of the same type as the filter's R. Icp × R now
moves −3.6 % at ss and +2.9 % at ff (pump bench, schematic).

Bias: start-up latched on
-------------------------

The new core sat at 70 µA at tt, and the constant-gm core's start-up stayed on
at ff. The kick devices were made weaker and the turn-off devices stronger.

Bias: start-up pull-up outside the model's bins
-----------------------------------------------

A W 0.42 L 20 pfet tripped the BSIM parameter check at ss (seen only in
scratch runs without ``ng_nomodcheck``). It is now L 8.

PFD: reset pulse too long at ss
-------------------------------

With minimum devices the reset pulse was 304 ps at ss. The reset path was
upsized, and the pulse is now 184 to 287 ps over the three corners (pfd bench,
schematic).

PFD and pump: gap between the up switches
-----------------------------------------

upb fell 14 ps after up rose, so both up switches were briefly off. That gave
a mean pump current of 96 nA and a 0.18 µA ripple fundamental at tt. The PFD's
pass gate was lengthened to L 0.3 to line the edges up, giving −0.3 nA and
0.003 µA (pump bench, tt, schematic).

Pump bench: time step too small
-------------------------------

A 5 ps skew between clocks with 50 ps edges stopped ngspice with "timestep too
small". The bench now sets a 10 ps maximum step.

Output buffer: keepers on a low-swing node
------------------------------------------

Cross-coupled keepers on the second-stage outputs (about 0.4 V peak-to-peak)
latched, so nothing toggled at 2.2 GHz with a 200 mV drive. The keepers moved
to the third-stage outputs, where the swing is rail to rail.

Output buffer: too little gain in the first stages
--------------------------------------------------

With 0.42/0.84 µm stages the first stage had a gain of 1.6 at 1 GHz, and
mismatch spread the duty cycle from 41 to 54 %. The first two stages were
doubled, the second was AC-coupled and self-biased (32 fF MIM and
res_high_po), and the third is now 1/2 µm. The spread in 12 scratch mismatch
runs is 49.1 to 51.1 %.

Output buffer: driver ratio
---------------------------

A 2/5 µm driver gave 44 % duty at 2.2 GHz. A 3/8 µm driver centres the duty
at 1 GHz.

Peak detector: offset current rose with temperature
---------------------------------------------------

An offset current of (vdd − Vgs)/R rises with temperature while the
rectifier's conversion falls, so the threshold moved −7 % and +13 % from −40
to 125 °C. The offset current is now Vgs/R, which gives −1 % and +3 % (scratch
runs on tt models with the temperature changed).

Peak detector: no headroom for the bias loop when cold
------------------------------------------------------

At −40 °C the PMOS diode (about 1.14 V) and the NMOS Vgs left the follower
0.03 V. The current was lowered to 2 µA and both devices were widened, which
leaves 0.13 V.

Peak detector: designed for the wrong tank
------------------------------------------

The first detector assumed a 1.0 V tank common mode and a 250 mV threshold,
but the oscillator as built sits at 0.69 V with 64 to 135 mV of differential
peak, so amp_ok never rose in the loop bench's trim. The detector was
retargeted to a 95 mV differential-peak threshold.

Peak detector: PMOS followers out of headroom
---------------------------------------------

With a 0.7 V gate, a pfet_01v8 follower (threshold magnitude about 0.95 V) put its source at
1.67 V, past the supply at the slow end. The tank is now AC-coupled to a gate
level of about 1.0 V, and the followers stay NMOS.

Peak detector: too little rectifier gain
----------------------------------------

With AC coupling alone, the rectified shift at 95 mV was only 6.5 mV, because
weak-inversion rectification grows with the square of the amplitude. A
resistively loaded preamplifier (gain 2.4 at 1 GHz) raised the conversion to
0.45 mV per mV.

Peak detector: preamplifier offset upset the rectifier
------------------------------------------------------

A 20 to 47 mV offset at the preamplifier's output (mismatch) raised the
rectified level and made rectification one-sided. A second coupling now feeds
the followers, whose gates are held at the sensed output common mode.

Peak detector: tank load at the limit
-------------------------------------

The preamplifier's Miller capacitance brought the tank load to 10 fF a side.
Cross-coupled off devices whose overlap cancels it, and shorter gate bias
resistors, bring it to 9.1 fF.

Peak detector: comparator kickback
----------------------------------

The wide input pair kicked a 0.2 pF threshold node and a 0.5 pF peak node
unequally, which read 135 mV instead of about 97 mV. Both inputs now carry
equal 16 × 16 µm MIM capacitors.

Peak detector: threshold spread under mismatch (open)
-----------------------------------------------------

In 24 scratch mismatch runs (seeds 1 to 24, tt) the threshold has a mean of
98.9 mV and a standard deviation of 17.1 mV, from 65.8 to 130.9 mV. Six of 24
fall outside a window of 74 to 120 mV. The detector
converts about 0.45 mV of rectified level per mV of amplitude, so every
millivolt of follower and comparator offset is magnified. A second
preamplifier stage or an auto-zeroed comparator is the next step. Earlier, the
first detector's minimum-size followers gave 112 to 320 mV in ten runs at its
250 mV design value.

Bench: vectors lost between analyses
------------------------------------

Vectors made with ``let`` after an analysis belong to that analysis's plot and
disappear at the next ``tran``. The benches declare loop vectors before the
first analysis, or write each run's vectors out before the next.

Bench: input capacitance at a metastable point
----------------------------------------------

A small-signal AC run put the buffer's operating point at the keepers' trip
point and gave a meaningless 0.4 fF. The input capacitance is now taken from
the quadrature part of the source current at the fundamental in a transient,
which reads 9.97 fF on a 10 fF capacitor.

Bench: run folder
-----------------

ngspice ran from the project root, so it read no ``.spiceinit`` of the run and
the loop bench's ``wrdata`` files landed in the root. ``bench::ngspice`` now
runs ngspice inside the run folder.

Oscillator: gyrator out of headroom
-----------------------------------

The first cut put the tank pair on a tail and used a narrow gm device. The
gyrator node sat at 1.6 V, the PMOS loads went into triode, and bands above
about 1.5 GHz did not oscillate. The tank pair's sources now go to vss and
the gm device is W 96, which brings the tank to 0.7 V and the gyrator node to
1.4 V.

Oscillator: lossy tank
----------------------

The follower's output conductance loaded the tank as much as the gyrator's own
gm, for a net loss of 1.3 mS. The tank pair is sized to cancel it, and the
negative-resistance pair at the gyrator node sets Q and amplitude.

Oscillator: stronger tank pair killed the tuning
------------------------------------------------

A W 72 tank pair raised the swing to 0.2 V, but the coupling of amplitude to
frequency cancelled the varactor's tuning. The pair stays at W 44.

Oscillator: vctrl through a bare resistor
-----------------------------------------

With vctrl fed through a resistor alone, the frequency rose about 7 % and the
swing fell about 20 %. The varactor wells carry second-harmonic current, and
the filter's C2 is its only return path. Every bench now keeps C2 (or the
real filter) on vctrl.

Band DAC: not monotonic from code 7 to 8
----------------------------------------

Four units through a W 1 switch pushed the mirror into triode, so bit 3 came
out 15 % short. Each switch's width now scales with its weight.

DAC bench: false 150 ns settling
--------------------------------

PWL times rounded to four digits merged the 50 ps edges, which looked like a
slow DAC. The bench writes the times in ns with three decimals. The current
steering into a copy diode that was added while chasing this was kept.

Oscillator bench: time-out
--------------------------

The first ``vco`` bench ran about 90 transients of 50 ns at a 10 ps step and
passed its 20-minute limit. It now runs 40 ns at 14 ps with fewer points.

Bench: CPU time read as 1 s
---------------------------

A lazy regular expression captured too little of ngspice's CPU time. The
match is now anchored on the white space after the number.

Oscillator: band table too narrow in the first cut
--------------------------------------------------

The first cut spanned 0.70 to 1.43 GHz at tt against 0.73 to 1.67 GHz, and its
swing was 64 to 135 mV of differential peak. With the varactors on the tank,
the amplitude rose as their capacitance fell, and the frequency fell with
amplitude, which cancelled about a third of the tuning. A wider tank pair
(W 88) doubled the swing but left almost no tuning (0.887 to 0.881 GHz over
0.35 to 1.35 V). The slices were moved to the gyrator node, where the
amplitude no longer depends on their capacitance, and the table now spans
0.735 to 1.671 GHz with about 200 mV of swing at mid amplitude codes (scratch
runs at tt, schematic).

Oscillator: frequency fell with the amplitude code
--------------------------------------------------

With the amplitude share into the gyrator loads sized exactly to the
negative-resistance tail (W 0.42), the frequency fell 28 % from amplitude
code 2 to 15, because the gyrator's large-signal gm shrinks with amplitude.
A W 1.5 share over-compensates slightly and holds the frequency within 2 %
from code 4 to 15.

Oscillator: short tank pair lost its Q
--------------------------------------

Making both the gm device and the tank pair L 0.15 stopped oscillation in
several bands, because the short pair's output conductance lowered the tank
Q. Only the gm device is short now.

Band DAC: a linear DAC cannot cover the range
---------------------------------------------

A linear DAC over a 2.29 × frequency range gives a bottom step of 9 to 11 %
against a 16 % span, so span-to-step falls below 2. The band DAC is now a
chain of four multiplying mirrors, so each step is a near-constant ratio.

Band DAC: narrow-width effect broke the ratios
----------------------------------------------

The first geometric DAC was not monotonic (−2.4 % from code 3 to 4, +13 %
from 1 to 2), because single W 1 pfets sat next to W 8 ones. Every mirror is
now built from identical fingers.

Oscillator: Kvco spread after the slices moved
----------------------------------------------

With the slices on the gyrator node, the old ladder taps (0.7 to 1.45 V) made
Kvco rise from 85 to 241 MHz/V across vctrl. Taps at 0.40 to 1.36 V, 0.32 V
apart, were meant to flatten it. An earlier version of this note gave the
spread as 8 % over 0.4 to 1.3 V, which was wrong. The vco bench on the core
with those taps (tt, schematic) tunes band 5 from 0.884 GHz at 0.35 V to
1.025 GHz at 1.3 V, the curve flattens above 1.15 V (21 MHz/V between 1.15
and 1.35 V against 186 MHz/V near 0.7 V), and it prints
``kvco_spread_pct = 70.42``.

Loop bench: open-loop presets off by 0.5 %
------------------------------------------

The vctrl preset found on the open-loop oscillator (60 ns runs) was 44 mV
below the lock point of the whole loop, so the loop was still settling when
the step came (206 ps before the step in a scratch run at tt). The bench now
measures the tank's frequency in the closed-loop deck with the phase detector
held off, and corrects the preset once before the locked run.

Divide-by-5: shared node name
-----------------------------

The first TSPC divide-by-5 used one name for both the NOR stage's series
node and the output stage's node of its first flip-flop, which would have
shorted them. Reading the netlist before simulating caught it.

Divide-by-5: held output drooped
--------------------------------

With the data-gated NMOS next to the output, a held-high output shared charge
with the inner node at each falling clock and sagged to 1.55 V over a 2 ns
hold at 250 MHz. The clock-gated NMOS now sits on the output side, and the
held level stays at 1.8 V.

Loop bench: initial conditions on nodes that no longer exist
------------------------------------------------------------

After the divide-by-5 was rebuilt, the loop bench still set ``.ic`` on its old
master-latch nodes. ngspice ignores such a line with only a warning, so the
bench would have started from an unknown count without saying so.
``bench::ngspice`` now stops on that warning, and the bench names the new
nodes.

Loop bench: vctrl initial condition ignored
-------------------------------------------

vctrl is a port of the loop's subcircuit, so its node is the top-level
``vctrl``, not ``xpll.vctrl``. ngspice ignored the ``.ic`` with a warning, and
the loop started from the operating point's vctrl. The bench names the
top-level node, and ``bench::ngspice`` stops on that warning.

Oscillator: start-up drift of the slice ladder
----------------------------------------------

At its DC operating point the FAI's gyrator nodes sit near 0 V, while in
oscillation they average about 1.4 V. At start-up they jump, kick the varactor
gates through their 100 fF couplers, and the slice ladder (about 190 kΩ,
without decoupling) recovers over about 150 ns. The frequency drifted 4 %
upward meanwhile, so presets measured in 60 ns runs were 0.24 V off and the
loop was 3 ns from lock when the step came (loop bench at tt, scratch). The
benches now start the gyrator nodes at their oscillating mean, measured in the
bench's own runs, and the drift after 40 ns is below 0.4 %. In the product the
calibration must wait about 200 ns after the oscillator starts; the ladder
itself is unchanged for now.

Loop: no lock at ss (open)
--------------------------

At ss (1.71 V, 125 °C) the bench chose band 6, whose frequency at vmid was
0.923 GHz, and a vctrl preset of 1.269 V, because Kvco there was only
76 MHz/V. In lock the frequency fell further, vctrl reached 1.69 V, past the
pump's compliance (1.61 V at ss), and the divider slipped cycles, so the
bench stopped with no phase-error figure (loop bench at ss, schematic, first
attempt). The causes are the Kvco spread of the sliced varactor (70 % over
0.4 to 1.3 V at tt) and the band choice at vmid rather than at the pump's
centre. The next attempt chooses the band whose lock point lies nearest vmid
and flattens Kvco.

Bench library: non-finite figures accepted
-------------------------------------------

``bench::figures`` took ``nan`` and ``inf`` as numbers, because Tcl's
``string is double`` accepts them, so a figure that ngspice could not evaluate
would have passed as printed. The test of the library caught it; the check now
also requires a finite value.

Bench library: wall time reported as CPU time
---------------------------------------------

ngspice in batch mode printed no CPU time, so the benches fell back to wall
time, which grows when other runs share the cores. Each ngspice run now goes
through ``/usr/bin/time``, and a run without a CPU figure stops the bench.

Logic testbench: no reset edge at time zero
-------------------------------------------

A scratch testbench declared rst_n with an initial value of 0, so no negative
edge ever reached the asynchronous reset, every flop of ``pll_ctrl`` stayed
unknown, and the testbench's divider clock, timed from the unknown band code,
looped at time zero. The reset test now declares rst_n without a value and
drives it low at time zero, which is an edge from x.

Behavioural loop: Icarus through d_cosim
----------------------------------------

With the logic in Icarus (``ivlng``), 2 µs of the loop took 4.1 s, of which
about 2 s went to keeping the Icarus thread in step with ngspice, and the same
deck without the logic took 2.2 s. Over a whole calibration it also stopped
with "time reversal in Icarus Shim VPI" at each band change, where ngspice
rejected a step after Icarus had already moved on (scratch run, tt table,
50 MHz). The loop now loads a Verilator build of ``pll_ctrl``, which took
1.9 s for the same 2 µs and gave no such error. Icarus still runs the reset
test, where it drives the logic alone.

Behavioural loop: ngspice's vlnggen built no library
----------------------------------------------------

``ngspice vlnggen`` compiled the Verilator model but stopped before it linked
the shared library, with no message. ``loopmodel::build`` runs the script's
steps itself: Verilator, the port headers for the shim, the build, and
``g++ --shared``.

Behavioural loop: band tables as sums of pwl terms
--------------------------------------------------

The first deck chose the band's tuning curve inside one B source, a sum of
sixteen terms each with a pwl over vctrl and one over the amplitude code. It
was half of a 7.5 s run of 2 µs. The tables are now table2d code models on
grids common to all bands, which hold every band's own points, so the curves
are unchanged.

Behavioural loop: frequency error of the trapezoidal rule
---------------------------------------------------------

Two integrators stepped by the trapezoidal rule turn by 2 atan(ωh/2) a step,
so the oscillator ran 0.13 % slow at 20 ps steps and would run 0.5 % slow at
40 ps. The oscillator now raises ω by that amount for the largest step, and
with 40 ps steps the tt table locked at vctrl 0.861 V against 0.862 V from the
table itself (scratch run, tt table, 50 MHz).

Behavioural loop: register writes a cycle late
----------------------------------------------

A write asked for at 1.0 µs landed at 1.02 µs, because the number of reference
cycles to the next falling edge came out as 49.0000000001 and was rounded up.
The stimulus writer now allows for that rounding, and a test holds a write to
its falling edge.

Peak detector bench: no crossing at ss
--------------------------------------

At ss the detector's threshold lies above the bench's search range (40 to
200 mV differential peak), so the bench stops with "no crossing" (peakdet
bench, ss, schematic). A scratch copy of the bench searched to 400 mV and
found 209.8 mV, which the ss band table of the logic bench uses. The bench's
own range is still 200 mV.

Logic bench: slip of two divider cycles lost one
------------------------------------------------

Cutting two divider cycles (40 oscillator edges) from a locked loop lost only
one cycle net, because the PFD won the other back once the divider ran again,
and lol rose only because a window ended before that. The slip case now cuts
three divider cycles, and the bench measures the net slip from the edge counts
and requires it to be two (logic bench, scratch run, tt table, 50 MHz).

Logic bench: lock shown for one window at 1.2 %
-----------------------------------------------

With the oscillator held 1.2 % low, the phase drifts 0.38 cycles in a 32-cycle
window, and 1.54 cycles over the four windows that lock needed. Whether \|D\|
reaches 2 within those four windows depends on where the divider edges sit
against the sampling edge at t0, and for about half of the phases it does not.
In the bench's case lock rose at the fourth window and lol at the fifth, so
lock showed for one window (logic bench, flat table). Four windows hold off
lock only for offsets above 2 cycles in 128, or 1.56 %. Lock now needs six
windows, over which a 1.2 % offset drifts 2.3 cycles, so \|D\| reaches 2 before
lock can rise for any offset above 1.04 %. The longest calibration grows by 64
cycles, to 23.0 µs at 47.5 MHz.

Logic bench: ff cold starts end in cal_err (open)
-------------------------------------------------

On the ff table of the landed core the top amplitude code gives 130 mV on band
1 against a 132.3 mV threshold (vco and peakdet benches, ff, schematic), so
the trim ends at code 15 without amp_ok and the logic sets cal_err at 47.5, 50
and 52.5 MHz. This is R16 seen through the logic, which behaves as it must.
The cases stay in as misses until the new core's tables replace these.

Logic bench: no lock at ss and 52.5 MHz (open)
----------------------------------------------

On the ss table of the landed core, band 7 falls from 0.964 GHz at 0.9 V to
0.955 GHz at 1.35 V, so above vmid the loop's gain changes sign. At 52.5 MHz
the target lies above band 7's vmid frequency after the trim, vctrl runs up,
and the loop slips and raises lol (logic bench, ss table). This is R15 seen
through the logic. The case stays in as a miss until the new core's tables
replace these.

Filter: preset through the vmid ladder
--------------------------------------

vmid came straight from the 300 kΩ ladder, so preset from an empty filter
took 7.5 to 12.7 µs over the three corners and the two crossings (pump bench,
schematic, first cut). vmid is now the output of a unity-gain amplifier on the
ladder tap (NMOS pair, a 100 µA tail from the ibias core, 1.7 pF at its
output), and the preset gates on C1 are twice as wide. Preset takes 0.15 to
0.35 µs from an empty filter and about the same from one charged to vdd (pump
bench, schematic).

Bias: ibias loop oscillated at ss and fast-hot
----------------------------------------------

In a start-up transient at ss (1.71 V, 125 °C) ibias swung between 5.8 and
10.7 µA with a period of about 350 ns, and between 5.9 and 15.8 µA at ff,
125 °C, 1.71 V. The pump bench took its currents from an operating point and
ten locked cycles, which could not show it, although its replica node moved
22 mV in lock at ss. The follower MNB sat near triode (0.17 V across it) and
the loop's two high-impedance nodes, g and pv, had poles close together. A
1 pF capacitor on g now sets the dominant pole. The bias bench watches ibias
over the last microsecond of a start-up and prints ``ibias_swing_pct``.

Bias: both start-up circuits latched at slow-cold
-------------------------------------------------

At ss, −40 °C, 1.89 V the bias bench came up with iref at 1.6 µA instead of
7 µA and ibias at 31 µA instead of 9 µA. The turn-off devices MS2 and MS6 were
L 0.5, whose threshold at slow-cold lies above that of the L 1 devices that
they sense, so both kicks stayed on. MS3 then tied iref to the constant-gm
diode, and the strong MS7 pulled pv down until MNB had no drain voltage left.
MS2 and MS6 are now L 1 and twice as wide as MN1 and MNA, and MS7 is L 8.
iref keeps its first-cut value at every corner, and ibias runs 8.2 to 12.3 µA
(bias start-up transients at the three corners and the two crossings,
schematic).

Peak detector: threshold moved with temperature and process
-----------------------------------------------------------

With the resistively loaded preamplifier, the threshold was 126 mV at ss,
−40 °C, 1.89 V and above 200 mV at ff, 125 °C, 1.71 V, where the bench found
no crossing at all (peakdet bench, first crossing runs). The preamplifier's
gain and the followers' rectification both move with the corner. The
preamplifier is gone. The tank drives two small AC-coupled followers, and a
replica pair held at vb + VT and vb − VT sets the threshold, with VT the
nVt ln 8 of a weak-inversion core scaled by a resistor ratio. The threshold is
now 3.36 to 3.56 times VT over the three corners and the two crossings (peakdet
bench, schematic).

Peak detector: start-up kick left on
------------------------------------

In the first cut of the PTAT core the start-up pull-down (W 10) could not
overcome its pull-up at ss, the kick device stayed on and held VT at about
83 mV at every corner instead of following temperature. The pull-down is now
twice the core diode.

Peak detector: threshold spread under mismatch
----------------------------------------------

The first cut of the new detector spread 35.6 mV about 162 mV in 25 scratch
mismatch runs at tt. The rectifier turns 1 mV of tank amplitude into only
0.3 to 0.5 mV at the comparator, so the latch's own offset dominated. Four
changes brought it down: a static preamplifier (gain about 9) ahead of the
latch, strong-inversion PMOS mirrors in the core, L 2 core devices with a
ratio of 8, and a threshold of about 230 mV, where the rectifier converts
better. In 24 scratch runs (seeds 1 to 24, tt) the spread is now 10.6 mV
about 231 mV (4.6 %), from 218 to 258 mV. The earlier preamplifier design
spread 17.1 mV about 98.9 mV.

Peak detector: read before the rectifier settled
------------------------------------------------

With 0.5 pF hold capacitors the rectifier needed about 150 ns to settle after
an amplitude step, and the bench read amp_ok at 68 ns, which put the threshold
17 mV high. The hold capacitors are now 8 × 8 µm, the latch pair is small so
that the preamplifier settles in about 70 ns, and the bench reads amp_ok at
128 ns, after the sixth strobe.

Spur bench: aligned edges hid a pump with no lock point
-------------------------------------------------------

With the replica amplifier's inputs swapped, the replica node falls to about
0.1 V, the up current collapses and each up pulse takes charge off vctrl.
With the reference and divider edges aligned, vctrl's ripple still read
−35 dBc at tt, inside the row, although no loop could lock on that pump. The
spur bench now searches the skew at which the pump's mean current is nil, as
the loop would, and reports 0 dBc when no skew within a quarter period gives
it.

PFD bench: state at slow-cold
-----------------------------

At ss, −40 °C, 1.89 V the PFD's flip-flops came out of the operating point
with dn set, because the bench holds en high from the start. With ref leading
by 1 ns the PFD then sat in the state where the divider leads by 19 ns, and
the bench printed a dn pulse of −733 ps. The PFD itself is sound: en low
resets both flip-flops. The bench should hold en low until just before the
first edge.

Noise bench: the two kick runs drifted apart
--------------------------------------------

The first kick runs gave every kick the same sign and used the same static
step on every line. The ISF's mean made the two runs of opposite sign drift
60 ps apart, and the 2 mV step on vband moved the frequency by 16 MHz, so the
runs ended a whole cycle apart and their zero crossings could not be paired.
Successive kicks now alternate in sign, and each line has its own step
(2 mV on vctrl, 50 µV on vband, 100 µV on vamp, 20 nA into the load mirror
node), each worth a few hundred kHz (noise bench at tt, scratch runs).

Noise bench: kick phases bunched in part of the cycle
-----------------------------------------------------

The kicks were placed at fixed fractions of the period measured in the
settling run, but the frequency was still drifting with the slice ladder, and
the phases of the tank node's kicks covered only 0.02 to 0.65 of the cycle.
The phases now step by the golden ratio, which spreads them over the cycle
whatever the drift.

Model bench: filter fit diverged
--------------------------------

Fitting C1 from the series branch and C2 from the rest diverged on the
landed filter, because a small error in C2 takes most of the susceptance at
10 MHz. The fit now takes C1 as the low-frequency capacitance less C2, solves
R from the branch's conductance and C2 from what is left, and reads 29.94 kΩ,
13.61 pF and 0.710 pF at tt.

Budget: shares did not add up
-----------------------------

Each source's closed-loop spectrum was interpolated and integrated on its
own, so on the coarse grid of a test case the shares added up to 81 %. Every
spectrum is now interpolated onto one fine grid before the loop shapes it,
and the shares add up to 100 %.

Oscillator: noise of the FAI's bias path (open)
-----------------------------------------------

The first noise estimate of the landed core gives −66.1 dBc/Hz at 1 MHz
(band 5, amplitude code 8, noise bench at tt) and −66.4 dBc/Hz at the trimmed
code 5 (model bench at tt), against −92 dBc/Hz, all from the schematic and an
estimate. The gyrator loads' mirror carries most of it (39 % of the total):
the band current enters a W 4 device and is mirrored ten times into the
loads, so 20 nA at the mirror node moves the frequency by 0.55 MHz, and the
mirror devices' flicker noise gives −72.3 and −73.9 dBc/Hz on their own. The
band line adds 33 % and the bias cell 22 %, through a band-line sensitivity
of 7.8 GHz/V. With the loop at 1.1 to 2.5 MHz the jitter estimate is 145 ps
at tt and 94 ps at ss. The second core cut must lower this noise at its
source (R11, R22); a higher swing alone does not reach it.

Model: kept band does not reach the lock point (open)
-----------------------------------------------------

With counts exact to ±1, calibration can keep the lower band of a hand-off
for a target one count above the midpoint. At tt, bands 4 and 5 then do not
reach the target within vmid ± 0.4 V, and at ss bands 5, 6 and 7 do not reach
even the midpoint, nor does band 7 the 52.5 MHz target, so the loop would
rail vctrl (model bench, tt and ss, schematic). The bench prints
bandwidth_mhz = 0 for that. Over the cases that lock, the bandwidth is 1.12
to 2.55 MHz at tt and 1.67 to 2.26 MHz at ss. At ss the cold start at
52.5 MHz did not lock within 30 µs. This is the reach rule of R21, for the
second oscillator cut.

Noise bench: time step too small at a charge kick
-------------------------------------------------

On the two-FAI core (wt-osc 880f1cb, model bench at tt, scratch run) a 10 ps
triangular kick of 0.2 fC on the tank stopped ngspice with "timestep too
small" at a source node of the detector's input stage. The kicks are now
20 ps raised-cosine pulses of the same charge, whose slope has no corner.

PFD bench: flip-flops powered up with dn set
--------------------------------------------

At ss, −40 °C and 1.89 V the PFD's flip-flops came out of the operating point
with dn set while en was already high, so the detector ran a whole cycle off
and the bench read −733 ps pulses in the 1 ns cases (pfd bench at that
crossing, schematic). The PFD itself was right: a tri-state detector keeps
whatever state it starts in. The bench now holds en low until 15 ns, after the
first edges, and reads 1247 ps and 1248 ps there.

Oscillator: one-sided negative-resistance pair latched
------------------------------------------------------

With the two inductors in the places of the two coils, each one runs from a
tank node to its own centre node, which sits at AC ground, so its
negative-resistance pair sees the signal on one side only. On a single tail
the pair steered its current towards the tank-side gyrator node as the two
gyrator nodes drifted apart in DC, and a W 32 pair latched with the tank near
0.1 V and no oscillation (scratch runs at tt, schematic). Each pair device now
has its own tail, and a 450 fF capacitor joins the two sources, so each side
draws exactly its own tail at DC and the pair cannot latch.

Oscillator: shared centre node
------------------------------

One centre node for both inductors, held by a diode, gave the difference of
the two centre-side gyrator nodes no DC feedback, and they ran apart under the
pairs. Each inductor now has its own centre node (vcenp, vcenn) with a diode
sink of half a tank device, which puts it at the tank's DC level.

Oscillator: frequency fell with the amplitude code again
--------------------------------------------------------

With the amplitude share sized to the pairs' DC draw alone, band 7 fell from
0.68 to 0.35 GHz between amplitude codes 2 and 10, because the gyrator
devices run in moderate inversion and lose large-signal gm with swing
(scratch runs at tt). The share now supplies about 3.6 times the pairs' DC
draw. The frequency moves -3.8 % from code 4 to 15 on band 7 (vco bench,
tt, schematic).

Oscillator: slice taps from fractions of vdd
--------------------------------------------

The C-V curve of the slice varactor (pfet W 9 L 0.5, wells at vctrl) was run
at tt, ss, ff and the two crossings. Its accumulation edge and its inversion
edge both move with the Vsg of the same device at 2 uA, within 0.02 V, by
+0.16 V at ss and -0.11 V at ff, so taps at fixed fractions of vdd let the
slices at ss reach inversion inside the window (scratch runs, schematic). The
taps now come from a replica of the varactor: vdd minus its Vsg across
207 kOhm, mirrored twice into the tap string. The string is 26 to 104 kOhm a
step with 1.8 pF on each tap.

Oscillator: start-up drift of the slice ladder, fixed
-----------------------------------------------------

With the taps driven from the replica string and decoupled, the frequency from
the DC operating point settles within the first 40 ns, and after a four-code
band change within 40 ns, to 0.1 % (vco bench, tt, schematic). The benches
no longer start the gyrator nodes at their running mean.

Band DAC: NMOS switches against strong-inversion diodes
-------------------------------------------------------

With the mirrors moved into strong inversion, the diode nodes of bits 1 and 3
sit near 1.0 V, and an NMOS switch into them had too little gate drive above
its body-raised threshold. Bit 1 gave a gain of 0.98 instead of 1.18
(scratch DAC runs, tt). Bits 1 and 3 now switch their PMOS fingers through
PMOS switches, each driven by a local inverter.

Bias: iref low at slow and cold (open)
--------------------------------------

At ss, -40 C and 1.89 V the landed band DAC gave 3 to 11 uA against 17 to
59 uA at tt, with iref at 0.66 V (scratch DAC run on the landed cells). The
cause in the bias cell has not been looked at.

Oscillator: phase noise far above the budget (open)
---------------------------------------------------

The estimates below are thermal channel noise of the core devices from their
gm over one cycle, weighted by an impulse sensitivity taken from 16 charge
kicks per node, at 1 MHz. Flicker up-conversion is not counted. All are scratch
runs at tt on the schematic.

* Two inductors on the first cut's sizes, band 4, 1.23 GHz, 125 mV, 4.0 mW:
  -75.0 dBc/Hz.
* Stronger pairs and share, band 4, 1.02 GHz, 195 mV, 4.8 mW: -79.5 dBc/Hz.
* The core as built, band 5, 0.94 GHz, 158 mV, 3.4 mW: -78.3 dBc/Hz, without
  the tails and the centre-side followers, whose kicks were not run.

The tank-side load, gm device, follower and tank pair each carry about
3.5 mS and give -83 to -87 dBc/Hz apiece. The swing stays near 80 mV on each
tank node, because the gyrator node sits a follower Vgs above the tank, about
1.3 V under a 1.71 V supply, so the devices cannot move into strong inversion
and keep their gm over a larger swing.

The band path is worse. A ``.noise`` run of the band line at code 7 gives
6.1e-7 of its current per root hertz at 1 MHz, of which an ideal iref removes
all but 2.4e-7, so the bias cell carries most of it. Through the measured
sensitivity of frequency to band current (0.51) this is about -71 dBc/Hz.
A filter that cuts it by 30 dB at 1 MHz needs a time constant near 5 us,
which the band settling and the start-up time do not allow.

Oscillator: too little swing at ff (open)
-----------------------------------------

At ff the second core swings 78 mV differential peak at amplitude code 8,
against 219 to 226 mV at tt and about 330 mV at ss, and the top code gives
116 mV on bands 1 and 2 (vco bench at the three corners, schematic). The
gyrator devices run in moderate inversion and compress at a few nVt, which is
smallest when cold. With the detector of the first loop (132 mV at ff,
peakdet bench) no code gives amp_ok, and the loop bench at ff stops in its
trim with "no amplitude code of band 0 gives amp_ok". A stronger tail (1.5
times) raised the top code to 148 mV at ff but took ss to 400 mV and made
the frequency rise 15 % over the codes at ff (scratch runs), so it was not
kept.

Oscillator: amplitude at ff, cause
----------------------------------

The scratch runs below use the vco bench's deck (bias, DACs, core, detector,
buffer and sampler, vctrl at vmid through the bench's kit resistor and
capacitor) and run each band and code for 40 ns from the DC point, on the
landed schematic. Swings are differential peaks. The band at each corner is
the one calibration keeps near 1.0 GHz there: band 1 at ff, band 6 at tt and
band 11 at ss.

==== ================= ================= =================
Code ff, band 1        tt, band 6        ss, band 11
==== ================= ================= =================
0    no oscillation    111 mV, 1.019 GHz 247 mV, 1.023 GHz
4    48 mV, 0.941 GHz  169 mV, 0.958 GHz 300 mV, 0.983 GHz
8    81 mV, 0.957 GHz  218 mV, 0.928 GHz 341 mV, 0.968 GHz
12   104 mV, 1.001 GHz 263 mV, 0.917 GHz 367 mV, 0.972 GHz
15   117 mV, 1.042 GHz 294 mV, 0.917 GHz 375 mV, 0.975 GHz
==== ================= ================= =================

The amplitude DAC is not the cause. Its tail current at code 8 is 38.8, 39.2
and 40.0 µA at ff, tt and ss. The tank pair is. It has no tail, so its current
is set by the tank's DC level, which is the gate voltage at which the
gyrator's gm device carries its load current. At code 8 the pair carries 0.52,
0.97 and 1.38 times the gm device's current at ff, tt and ss (0.47, 0.90 and
1.36 at code 0). At ff the pair's negative conductance is therefore about half
of its tt value, on the band with the least load current, while at ss the pair
alone holds 247 mV with no tail at all.

Much of that ratio comes from the gm device's drain. The cascode above it has
its gate at vdd, so the drain sits a Vgs below vdd, highest at ff (1.89 V).
Drain-induced barrier lowering in the L 0.15 gm device then lets it carry the
load current at a lower gate voltage, and the L 0.3 pair on that voltage
carries less. With the cascode gates held at 1.4 V the pair carries 0.90 times
the gm device's current at ff and 1.60 at ss, and at 1.2 V it carries 1.23 and
1.79 (scratch runs, band 1 at ff and band 11 at ss, code 8, schematic).

Oscillator: amplitude at ff, attempt 1
--------------------------------------

We matched the pair's length to the gm device: pair L 0.15 W 100, centre sinks
L 0.15 W 50, and a 20 × 20 µm MIM capacitor from each tank node to vss to take
back the frequency. Without the capacitors, L 0.15 W 62 ran band 6 at 1.53 GHz
at tt against 0.93 GHz. With them, the top code gave 174 mV at ff (band 1),
261 mV at tt and 216 mV at ss, and code 8 gave 116, 181 and 200 mV (scratch
runs, schematic). The corner ratio is gone, but ss now stops near 216 mV from
code 8 up, because the gyrator node runs into the load's headroom at 1.71 V,
and the PTAT threshold (299 mV at ss) lies above it. Band 1 at ff also fell
from 0.877 to 0.820 GHz between codes 4 and 15. Not kept.

Oscillator: amplitude at ff, attempt 2
--------------------------------------

A pair of L 0.2 (W 110 and W 130, 15 × 15 µm capacitors) lowered the swing at
every corner: the top code gave 96 and 105 mV at ff, 200 and 231 mV at tt and
215 and 251 mV at ss (scratch runs, schematic). Not kept.

Oscillator: amplitude at ff, attempt 3
--------------------------------------

A second pair of L 0.15 beside the landed one adds a current that follows the
gm device at every corner. With W 32 the top code gave 177 mV at ff, 408 mV at
tt and 510 mV at ss, and band 6 at tt fell from 0.92 to 0.76 GHz. With W 64 it
gave 239, 505 and 612 mV, and band 6 ran at 0.65 GHz (scratch runs,
schematic). The added gain raises the swing most where it is already large,
and the gyrator's compression pulls the frequency down with it. Not kept.

Oscillator: amplitude at ff, attempt 4
--------------------------------------

We AC-coupled the tank pair (30 × 30 µm capacitors) and biased its gates from
a diode fed by a 1:10 copy of the gyrator load current, so that the pair's
current is a fixed share of the load current at every corner. With the diode
at W 13 (about 1.2 times the load current in the pair) code 8 gave 345, 415
and 337 mV at ff, tt and ss, so the corner spread is gone. The swing is far
too large at tt and ss, and the frequency moves with it: band 11 at ss ran at
1.48 GHz at code 0 and 1.06 GHz at code 15. With the diode at W 19.5 and W 24
the top code gave 458 and 265 mV at ff, 497 and 292 mV at tt, but only 219 and
131 mV at ss, where band 11 moved up to 1.4 to 1.7 GHz. Band 1 at ff fell from
1.21 to 0.85 GHz between codes 4 and 15 (scratch runs, 48 ns, schematic). Not
kept.

Oscillator: amplitude at ff, attempt 5
--------------------------------------

Splitting the pair into a DC-coupled part (W 75) and an AC-coupled part (W 55,
biased at 0.56 times the gm device's current) puts the pair at 0.87, 1.1 and
1.34 times the gm device's current at ff, tt and ss. The top code gave 246 mV
at ff (band 1), 503 mV at tt and 435 mV at ss, and code 12 gave 200, 431 and
422 mV (scratch runs, schematic), so the top code clears 1.2 times the
detector's threshold at all three corners. Against the peakdet bench's
thresholds the trim would end near code 12 at ff, code 5 at tt and code 4 at
ss, and band 6 at tt runs at 0.996 GHz at code 4 and 0.850 GHz at code 12,
three band steps. A W 65 and W 65 split was worse (575 mV at the top code at
tt). Not kept.

The first five attempts change the tank pair itself. Each moved the band table
and the frequency's dependence on the swing, and none kept tt where it is
while lifting ff.

Oscillator: amplitude at ff, attempt 6
--------------------------------------

We left the pair alone and moved the cascode gates from vdd to a node vcas, so
that the gm device's drain can come down at ff. A replica of the gm device (L
0.15) and one of the tank pair (L 0.3), both at an eighth and both on the
tank's common mode, take the difference of their currents. Whatever the gm
replica carries beyond the pair replica pulls vcas down through 95 kOhm, 4.5
times mirrored. At tt and ss the pair replica carries more and vcas stays at
vdd.

In the vco bench's deck, started from the operating point, band 6 at tt was
unchanged (217 and 293 mV at codes 8 and 15, 0.933 GHz), and at ff band 4 gave
188, 238, 278 and 297 mV at codes 4, 8, 12 and 15, with 0.934 GHz at code 8
and 0.965 GHz at code 12 (scratch runs, schematic). The loop bench at tt met
lock_typical with 19.73 ps after the step, 35.9 ps before it, 6.46 mW, band 8
after one move, code 11 and 262 mV (loop bench at tt, schematic).

The replicas sit inside a loop. A lower vcas raises the tank's DC level, which
raises the replicas' currents and their difference, which lowers vcas further,
so the cell has two operating points. In the bands bench's deck at ff, band 4
at code 12 settled at vcas 1.04 V with 393 mV and 0.778 GHz, against 1.60 V,
278 mV and 0.965 GHz from the operating point (scratch runs on the bench's own
deck, schematic). The bands bench at ff did not finish within its 30 minutes,
and the loop bench at ff showed a band table of 0.67 to 2.23 GHz with Kvco 519
MHz/V at its preset (band 6, code 8, 239 mV), before we stopped it. Not kept.

Oscillator: amplitude at ff, attempt 7
--------------------------------------

To break that loop, the replica must not see vcas. We built a DC copy of one
gyrator half at a tenth: a load on pb, a cascode with its gate at vdd, a gm
device, a follower and a pair device as its diode. A second pair device on the
same gate gives the pair's current, and a second load gives the gm device's
current. Their difference pulls vcas down as before. With 26 kOhm, bands 3 to
7 at ff gave 142 to 161 mV at code 8 and 187 to 204 mV at code 12, vcas 1.38
to 1.49 V, band steps near 5 % and less than 2 % of frequency change from code
8 to 12. With 37 kOhm band 4 gave 192, 259 and 311 mV at codes 8, 12 and 15,
but the frequency fell 3.4 % from code 8 to 12, because the loads carry the
amplitude share and the correction grows with the code (scratch runs,
schematic).

At tt the copy's pair device carries only about 0.85 of its gm device's
current, so vcas fell to 1.68 V there and band 6 moved to 0.873 GHz and 253 mV
at code 8. We then fed the copy from the band current alone, through a replica
of the band mirror, so that the correction no longer follows the code, and
widened the second pair device from 13 to 19 so that its offset is nil at tt.
Band 6 at tt is then back at 221 and 299 mV at codes 8 and 15 and 0.920 GHz
(0.928 GHz on the landed core) with vcas at 1.798 V, and band 11 at ss is
untouched (344 and 378 mV, vcas at vdd). At ff the gain sets a trade. With 53
kOhm vcas sits at 1.44 to 1.50 V, bands 2 to 5 keep steps near 5 % and move
less than 3 % from code 8 to 12, but the top code gives only 189 to 207 mV.
With 95 kOhm vcas sits at 1.10 to 1.17 V and the top code gives 333 to 387 mV,
but the swing's compression squeezes bands 3 to 5 into 2.6 % at code 8
(scratch runs, schematic).

The copy is the most promising of the attempts, since it leaves tt and ss as
they are. It still needs its gain set between those two, a check of the
detector's decision on the tank's own waveform at ff, the replica's mismatch,
the band tables, and the loop at tt and ff. Not kept.

Oscillator: amplitude at ff, attempt 8
--------------------------------------

We rebuilt the copy of attempt 7 in the landed core. MRBAND, half of MBB,
feeds the band current alone into a replica of the load mirror, and a tenth
of one gyrator half (MRLOAD, MRCAS with its gate at vdd, MRGM, MRFB and MRPAIR
as the pair's diode) sets the replica's tank level. MRSENSE (W 19) copies the
pair's current and MRGMCOPY the gm device's. The excess of the second over the
first is taken by MREXCESS and copied 1:1 by MRPULL into vcas, which hangs from
vdd on RCAS and carries the four cascode gates and a 0.8 pF capacitor. At the
same time the detector's RT and RL units went from L 25 to L 21, which puts
its threshold at 0.85 of its old value at every corner (peakdet bench, sine):
163.4, 199.3 and 256.2 mV at ff, tt and ss, against 192.9, 234 and 299 mV.

With RCAS at 69 kOhm, vcas sat at 1.37 to 1.15 V on bands 0 to 7 at ff, and
code 12 gave 208 to 316 mV from 0.835 to 1.006 GHz there, with steps of 3.2 %
falling to 2.1 %. The top code gave 231 mV on band 0. Band 6 at tt kept 220
and 296 mV at codes 8 and 15 and 0.924 GHz (vcas 1.796 V), and bands 10 to 12
at ss kept 342 to 380 mV with vcas at vdd (scratch runs on the vco bench's
deck, 40 ns, schematic). Without the capacitor on vcas band 6 at ff and code
12 ran at 0.917 GHz instead of 0.986 GHz, so the cascode gates need it.

The swing at ff was now larger than at tt on the bands that calibration picks
there, so the trims ended low. The bands bench at ff (commit 1a3b8e5) trimmed
bands 3 to 10, ended them at codes 0 to 5, and moved bands after each trim,
and it was stopped at its 30 minutes after 92 points with no figure. The
loop bench at tt on the same commit kept band 8 after one move, trimmed to
code 7 with 219.8 mV and preset vctrl to 0.847 V with Kvco 255 MHz/V, and was
stopped at 30 minutes in its lock transient. Not kept as it stood.

Oscillator: amplitude at ff, attempt 9
--------------------------------------

RCAS went down to 58 kOhm, and the rest of attempt 8 stayed. At ff vcas sits
at 1.43, 1.38 and 1.32 V on bands 1, 3 and 5. Codes 8, 12 and 15 give 155,
189 and 210 mV on band 1, 171, 205 and 226 mV on band 3 and 191, 225 and 246
mV on band 5, and from code 8 to 12 the frequency rises 3.2, 2.2 and 1.4 %
on those bands, whose steps are near 4 % (scratch runs on the vco bench's
deck, 40 ns, schematic). tt and ss are as in attempt 8, because vcas stays
at vdd at ss and no more than 12 mV below it at tt, on band 12 (operating
point, scratch run with 69 kOhm).

We measured the detector's decision on the tank's own waveform 320 ns after
the start, with the strobe running, in the same deck (scratch runs,
schematic). The threshold is where the rectified level meets the threshold
node, found between two codes on the band that calibration keeps near
1.0 GHz. The top code at ff is taken between bands 3 and 5. With the
threshold's mismatch spread scaled to 9 mV one sigma, ±3 sigma keeps every
trim between codes 1 and 10.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Below (amp_ok low)
     - Above (amp_ok high)
     - Threshold on the tank
     - Top code
     - Top code over threshold
   * - ff, band 4
     - code 6, 162 mV
     - code 10, 198 mV
     - 171 mV
     - about 236 mV
     - 1.38
   * - tt, band 6
     - code 6, 195 mV
     - code 10, 242 mV
     - 214 mV
     - 296 mV
     - 1.38
   * - ss, band 11
     - code 2, 275 mV
     - code 6, 323 mV
     - 282 mV
     - 376 mV
     - 1.33

The bands bench at ff (commit 4cb1c10) was again stopped at its 30 minutes,
after 118 points and before it printed a figure. Its log shows the whole
calibration. The trims, read at 60 ns as the bench does, ended at codes 10,
9, 8, 7, 6 and 5 on bands 2 to 7, the edges of the chain of bands 2 to 7 were
run, and it stopped in the Kvco points of bands 3, 4 and 6, the final bands
of the three references. From code 12 down to those codes the frequency moves
about half a band step.

The loop bench at tt stops at its 30 minutes on this machine, so its lock
deck, written by the run of attempt 8, was run on its own and read with the
bench's own measures. It gives 20.7 ps of phase error after the step (19.9 ps
before this change), 27.7 ps before it, settling to 100 ps in 492 ns and
6.32 mW (scratch run of the loop bench's deck at tt, schematic, commit
1a3b8e5, whose RCAS differs only at ff).

The replica's mismatch is not yet covered. In ten mismatch operating points
at tt (seeds 1 to 10, band 6, scratch runs, schematic), vcas stayed within
16 mV of vdd in eight and fell to 1.73 V and 1.60 V in the other two, where
band 12 gave 1.79 V and 1.68 V. At 1.68 V attempt 7 moved band 6 at tt to
0.873 GHz, so MRSENSE needs a margin over the gm copy at tt, with a larger
gain to keep ff, before this can be signed off.

Kept. Still open are the replica's margin, a bands bench run that finishes
at ff, tt and ss, and with it the band tables and the range rows, and the
loop bench at ff.

Bands bench: amp_ok read before the detector settled
----------------------------------------------------

The bands bench reads amp_ok at the end of each point, and a point ends when
two 20 ns windows agree in frequency and swing, which is usually at 60 ns. The
logic reads amp_ok 16 reference cycles after a code change. On band 11 at ss,
code 12 swings 367 mV, yet amp_ok was low at 60 ns and high at 100 ns. Code 8
(341 mV) was low at 60 and 100 ns and high at 140 ns, where the rectified
level stood only 0.5 mV above the threshold node (scratch runs, ss,
schematic). This is why the bands bench ends its trims at code 15 at ss on
bands 10 to 12 while the loop bench, whose logic waits, trimmed to code 9
there. The same runs show that the detector's threshold on the tank's own
waveform is about 340 mV at ss, against 299 mV for the peakdet bench's sine.
The tank nodes are far from sines, so the margin of R16 is to be measured on
the tank, at the logic's read time.

The bench now reads amp_ok, for every point whose amp_ok the trim or the
chain uses, only once the detector has decided. Such a point runs on past the
frequency and swing test until the comparator's input margin (held peak less
threshold, after the preamplifier, averaged over one strobe period) is more
than four times its change over the last window, or until the logic's read
time, 16 cycles of 47.5 MHz after the start. A settle whose change shrinks by
a fifth or more a window can then no longer cross zero before the logic
reads. With it every reference calibrates at ss: bands 11, 12 and 12 trim to
code 8, bands 10 to 13 of the chain trim to codes 8 and 9, and the range is
0.827 to 1.183 GHz with 72.1 % overlap. At tt the trims end at codes 12, 11
and 10 for the three references, where they ended at 13 and 14 before (bands
bench at ss and tt, commit 0864f13, schematic). The band tables for the logic
bench take their threshold only from points read this way.

Loop: lock at ss with the second core
-------------------------------------

With the slice taps following the varactor, the loop bench at ss keeps band
10 (the re-count moved it down two from band 12), amplitude code 0
(233 mV), a preset of 0.833 V and Kvco 218 MHz/V. The phase error over the
last ten cycles after the 2 ns step is 43.8 ps, the step settles to 100 ps in
332 ns, and the loop draws 5.55 mW (loop bench at ss, schematic). Before the
step the error drifted to -105 ps. The preset had left a frequency residue
of 0.0068 %, under the bench's 0.02 % correction threshold, so the threshold
is now 0.002 %. That moved the preset by 0.3 mV and left the error before
the step at 105.8 ps, so the residue is not the cause (see the next note).

Loop bench: error before the step above 10 ps (open)
----------------------------------------------------

With the preset corrected to 0.002 % and 0.8 us in lock, the error before
the step is still 44.6 ps at tt and 105.8 ps at ss. The phase error settles to a static offset
of about -20 ps after the step and about -45 ps before it, where the first
loop read 3.2 ps (loop bench at tt, schematic). The offset follows the lock
point, now 0.955 V instead of 0.877 V, which points at the pump's up and down
currents there; it has not been traced further.

With the tap string settled (slice ladder settling, attempt 1) the error
before the step was still 49.5 ps at tt, so the ladder was not its main cause.
On the core with the cascode replica it is 9.5 ps at tt and 9.9 ps at ss,
within the 10 ps, and 19.8 ps at ff (loop bench at tt, ss and ff, commit
6b80b77, schematic). At ff the error is mostly a static offset. Read
edge by edge from the ff run's waveform, it moves from -24.1 ps to -19.1 ps
over the last 340 ns before the step, and from -12.8 ps to -17.5 ps over the
last 500 ns after it, so both sides close on about -18 ps. With the edges
aligned the spur bench at ff reads a mean pump current of 19.8 nA (spur bench,
ff, schematic), which the loop cancels with about 8 ps of skew at 50 uA and
20 ns. The rest of the offset has not been traced. It stays open as the
pending row loop_prestep_error.

Output buffer: duty cycle of the oscillator's own waveform
----------------------------------------------------------

With the oscillator in place of the sine source, the buffer gave 47.4 % at
1.0 GHz at tt with no mismatch (band 5, trimmed amplitude code 6, 174 mV
differential peak). A tank node alone is far from a sine: it sits between
0.53 and 0.71 V with a flat top, and spends 61 % of each cycle above its mean.
The first stage, AC-coupled and biased at its own trip point, sliced that
waveform at its mean, and the later stages pulled the duty back only part of
the way. The first stage is now an NMOS pair with a mirror load on each side,
driven by both tank nodes, so each output switches where outp crosses outn
and the even harmonics cancel. Nominal duty is 50.3 %, and 30 mismatch
samples give 49.3 to 52.0 % (buffer bench, tt, schematic). The input load
rose from 2.9 to 5.4 fF a side and the power at 1.0 GHz from 0.85 to
0.90 mW (dividers bench, ff).

Bands bench: time step that divides a source edge
-------------------------------------------------

ngspice stopped with "timestep too small" 45 ns into a run, at a strobe edge
of the detector clock, because the 14.4 ps maximum step divided 45 ns
exactly. The strobe and the tank kick now start at odd times (5.0173 ns and
0.2173 ns).

Bench library: a paused transient reported as a convergence failure
-------------------------------------------------------------------

When a ``stop when`` breakpoint paused a transient, ngspice printed
"doAnalyses: Too many iterations without convergence", the last message of
the operating point's gmin stepping, which had succeeded. The pipe session
accepts a ``doAnalyses`` line only when the same output holds the breakpoint
and the pause, and stops on it otherwise.

Oscillator: frequency moves with the amplitude code
---------------------------------------------------

The bands bench counts the band search at the logic's start-up code (12) and
re-counts after the trim, which ends at code 3 or 4 at tt and ss. On the
first-cut core the lower code raises the frequency by about 5 % (band 6 at
vmid, tt: 0.999 GHz at code 12, 1.048 GHz at code 4), one whole step, so at
tt and ss every reference moves one band down after the trim, and at ff two
of the three do. The logic's move and re-trim, which the lock-time budget
already holds, catch it, and every final count lies within two counts of 64.
This is wider than the 2 % from code 4 to 15 written for the amplitude share,
which was measured from the gyrator's running mean in 40 ns runs (bands
bench at tt, ss and ff, schematic, from the DC point). It stays open for the
second core.

Oscillator and detector: band table at the crossings (open)
-----------------------------------------------------------

The first-cut core's frequency rises with temperature, and the sign-off
corners pair slow with hot and fast with cold, which hides most of it. At
vmid and amplitude code 12, band 0 runs at 0.67 GHz at ss and 0.97 GHz at ff,
but at 0.46 GHz at ss, −40 °C, 1.89 V and at 1.20 GHz at ff, 125 °C, 1.71 V.
At the fast-hot crossing no band reaches 0.95 to 1.05 GHz (band 0 spans
1.14 to 1.25 GHz), amp_ok stays low up to code 14, and every reference ends
in cal_err, so the bands bench stops with no range figure. At the slow-cold
crossing the trim ends at code 0 on every band, which raises the frequency by
17 % against the search's code 12, so the one move that the logic allows
leaves counts of 69 to 72 and cal_err at all three references, although the
chain of bands 12 to 15 covers 0.92 to 1.27 GHz (bands bench at both
crossings, schematic). The detector's threshold falls below the code-0 swing
when cold and rises above the code-14 swing when hot. The band table, the
amplitude-to-frequency coupling and the detector's threshold must be set
against the crossings as well as against tt, ss and ff.

The second oscillator cut, with two inductors and threshold-tracking slice
taps, run in a scratch copy with these benches, keeps the pattern. Band 15
reaches only 1.027 GHz at 1.35 V at ss, −40 °C, 1.89 V (cal_err at 50 and
52.5 MHz), and band 0 starts at 1.09 GHz at ff, 125 °C, 1.71 V, where amp_ok
stays low at every code. At tt, ss and ff the same runs meet the three range
rows and calibrate at every reference except at ff, where amp_ok stays low up
to code 14 on bands 0 to 3 (bands bench, schematic).

Loop bench: error before the step is the oscillator's start-up drift
--------------------------------------------------------------------

The error before the step (44.6 ps at tt, 105.8 ps at ss) is no static offset
of the pump or the PFD. The spur bench at tt holds the pump, PFD and filter at
the lock point (0.860 V, band 7) and reads a mean pump current of 1.7 nA with
the edges aligned, which the loop cancels with 0.6 ps of skew (spur bench,
tt, schematic). The error follows the slope of vctrl instead. In the loop
bench at ss (integrated main, schematic) vctrl falls 7 mV/µs at 0.75 µs with
the error at -60 ps, and 1.6 mV/µs at 2.3 µs with the error at -17 ps, so the
loop is tracking a ramp: 14.3 pF at 7 mV/µs takes 100 nA of net pump current.

The ramp comes from the oscillator. The same oscillator with vctrl held at
0.917 V through the preset gates (band 8, amplitude code 11, tt, scratch run
of 2.5 µs from the DC point) rises from 1.00083 GHz at 0.1 µs to 1.00297 GHz
at 2.3 µs, still moving 0.027 % per µs at the end. At the DC point the gyrator
node n3pa sits at 0.39 V. It jumps to about 1.3 V within 10 ns of the start,
the coupling capacitors kick the slice gates, and the gates discharge into
the tap string through their 21 kOhm resistors. Every tap rises about 10 mV
and then creeps back through the string (104 kOhm below tap 0 and 169 kOhm in all, 1.8 pF
on each tap) with a time constant near 1 µs. A band change from 9 to 8 at 0.3 µs
adds a further 0.02 % that decays the same way (second scratch run, compared
point by point with the first).

In the product the loop is released about 20 µs after power-up, so the
start-up drift is gone by then, and the last code change comes at least
1.7 µs before the release, where its tail is below 0.005 %. The bench starts
the oscillator from its DC point 0.8 µs before the step, which is where the
error comes from. Reaching 10 ps this way needs about 2.2 µs before the step
at tt and 3 µs at ss, which would take the ss bench past 30 minutes. The
fix belongs in vco_core: taps driven from a low impedance, so that the string
settles within the 300 ns that R18 allows after a start. The landed note
that the frequency settles to 0.1 % in 40 ns came from 40 ns runs, which
cannot show a 1 µs tail.

Oscillator: slice ladder settling, attempt 1
--------------------------------------------

The tap string was scaled down ten times. Every string resistor and the
replica's resistor is now ten of the old ones in parallel (10.4, 1.3, 2.6 and
2.6 kOhm from tap 0 up, 20.7 kOhm under the replica), the replica and its
mirror are ten times wider (W 180 and W 360, L 0.5) at the same current
density, and each tap holds 0.9 pF instead of 1.8 pF. Every ratio is kept, so
the taps stay where they were. The string's slowest time constant falls from
about 1 µs to about 50 ns.

We ran the core from its DC point with vctrl held, band 8 and amplitude code
11 (vctrl 0.917 V at tt, vmid at ss and ff), and a second time with a band
change from 9 to 8 at 0.3 µs, and compared the frequency of each 20 ns window
with that of the last 60 ns (scratch runs of the vco bench's deck, schematic,
2.5 µs at tt, 1.5 µs at ss and ff, and 1.0 µs for the band change at ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap kick at start
     - Taps within 1 mV
     - Frequency within 0.01 % after start
     - Frequency residue 0.3 µs after start
     - Frequency within 0.01 % after the band change
   * - tt
     - −8.7 mV
     - 140 ns
     - 180 ns
     - 0.0006 %
     - 40 ns
   * - ss
     - −12.5 mV
     - 180 ns
     - 260 ns
     - 0.0032 %
     - 80 ns
   * - ff
     - −2.9 mV
     - 80 ns
     - 100 ns
     - 0.0001 %
     - 40 ns

At tt the frequency moves less than 0.0001 % per µs from 0.5 to 2.5 µs,
against 0.027 % per µs at 2.3 µs before. The band change moves the taps by
0.3 mV at tt and ff and 0.6 mV at ss.

The taps at the DC point are unchanged at tt, 0.7 to 1.1 mV lower at ss and
1.0 to 1.6 mV higher at ff (operating points, schematic). Band frequencies at
vmid move +0.008 to +0.014 % at tt (the vco bench's table runs on the new
core, schematic). The core draws 0.11, 0.10 and 0.12 mA more at tt, ss and
ff, which is 0.20, 0.17 and 0.23 mW.

The string's own noise is now small. In the noise bench at tt (band 8,
amplitude code 8, schematic, estimate from device noise) the largest string
device, the replica, gives −120.7 dBc/Hz at 1 MHz and the string resistors
−121.6 dBc/Hz or less, against −74.0 dBc/Hz for the whole oscillator. The
bench was not run on the old string.

The settling does not remove the error before the loop bench's step. The lock
transient at tt (the loop bench's own deck, run outside the bench because the
bench stopped at its 30-minute limit during that transient on a loaded
machine) gives 49.5 ps before the step, 14.3 ps after it, a settling of 512 ns
to 100 ps and 6.87 mW. Before the step the error falls from −56 to −37 ps over
the last 12 cycles, and vctrl still rises 2 mV/µs at 0.6 µs, with the core's
frequency settled by then. The rest of the error therefore comes from the
loop's own settling after the preset. The filter's zero (30 kOhm and 13.6 pF,
about 0.4 µs) is the first suspect, and it has not been traced.

Model: loop gain above 3 MHz at the design pump current
-------------------------------------------------------

Kvco at the lock points of the two-inductor core is 190 to 280 MHz/V over the
three corners (bands bench, schematic), against the 140 MHz/V that the loop
was centred on. With the pump at 55 µA (ICP code 1) the worst case at tt was
3.26 MHz with 49.5° of margin (model bench at tt, schematic, loop equations on
that run's pump sweep and band table), over the limit and under the margin.
Code 0 (41.3 µA) gives 2.17 to 2.52 MHz and at least 54.8° at tt, and 1.99 to
2.28 MHz and at least 53.7° at ss (model bench at tt and ss, schematic, every
reference and hand-off ± one count). Codes 2 and 3 give up to 3.95 and 4.59
MHz at tt. The ICP register now resets to code 0, and the benches read the
code from the register description instead of holding code 1. A table of
codes by final band was not needed, because the bands that each corner keeps
all lie inside the limits at code 0.

Logic bench: the manual case wrote a band of the old table
----------------------------------------------------------

manual_registers wrote band 5 and amplitude code 5, which reached 1.0 GHz on
the first core's tt table. On the table from the bands bench, band 5 runs at
0.877 GHz at vmid, so the loop could not lock and lol rose (logic bench, new
tt table). The case now writes the band nearest the 50 MHz target on the tt
table and that band's lowest code with amp_ok.

Bias: noise of the iref line, attempt 1
---------------------------------------

The ``.noise`` run of the band and amplitude lines inside the noise bench (tt,
schematic) put 82 % of the band line's noise at 1 MHz in the bias cell. The
constant-gm diode MN1 alone gave 52 %, four fifths of it flicker, and the iref
diode MP2 gave 10 %, mostly thermal. Through the band line's 2.33 GHz/V the
bias cell carried 39 % of the jitter estimate.

We put eight copies of the whole constant-gm core in parallel. MP1, MP2, MN1
and the four MN2 groups carry mult 8, and R1 is eight L 26 resistors in
parallel. Each copy keeps its size and current density, so the gate voltages
and the unit current on iref stay where they were, while the core's gm rises
eight times against its noise currents. The noise power on the iref line
falls by the same factor. The core draws 160 µA instead of 20 µA, which adds
0.25 mW at tt. Longer MN devices (W 4 L 2) were left out, because their
change of threshold moved iu by 7 % at tt (scratch operating-point run,
schematic) and would have needed a new R1 checked at every corner.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, tt unless named)
     - Before
     - Attempt 1
     - Bench
   * - Phase noise at 1 MHz
     - −71.8 dBc/Hz
     - −73.6 dBc/Hz
     - noise
   * - Jitter estimate
     - 47.7 ps
     - 38.8 ps
     - noise
   * - Jitter estimate
     - 47.9 ps
     - 40.4 ps
     - model
   * - Jitter shares: bias, load mirror, inductors, band DAC, tank pair
     - 39, 25, 25, 6, 4 %
     - 8, 39, 38, 9, 6 %
     - noise
   * - iu at tt, ss, ff
     - 10.02, 10.10, 10.08 µA
     - 10.02, 10.11, 10.08 µA
     - bias
   * - Start-up at tt, ss, ff
     - 43.9, 53.0, 33.5 ns
     - 28.9, 37.2, 21.5 ns
     - bias
   * - Bias cell power
     - 0.26 mW
     - 0.52 mW
     - bias

The model bench's 47.9 ps is the figure recorded for the jitter row before
the change. A rerun of that bench without the change, side by side with the
loop bench, passed its 30 minutes and gave no figure.

The pump bench gives the same 32 figures at tt, ss and ff as before, Icp × R
at 1.659, 1.622 and 1.677 V and the preset at 0.233 µs at tt among them. The
DAC bench moves by at most 0.1 % at the three corners, apart from the band
settling time at ss (14.6 to 14.8 ns). At the four crossings iu, ibias and
vmid are unchanged and the start-up is shorter (bias bench, crossings
configuration). With the change the loop bench at tt keeps its lock
(19.9 ps after the step, 4.0 % from the model, 6.68 mW), and the model bench
at tt gives 2.52 MHz, 54.8° and 17.9 µs of lock time. The error before the step
reads 62.6 ps, against 44.6 ps in the open note on that error. The loop bench
was not rerun without the change, so the two figures are not yet separated.

The change is kept. The bias cell is no longer the largest source, and the
estimate now rests on the load mirror and the inductors in the oscillator
core.

Model bench: at the edge of its time
------------------------------------

With the resistor nodes counted in the noise estimate, ten nodes of the core
are kicked instead of six, and the two kick runs of about 1 µs at a 5 ps step
took 12 minutes each. The model bench then took 1781 s at tt on its own
(model bench at tt with the quieter bias cell, schematic), and in a CI run beside the other
benches it was stopped at 30 minutes at tt, ss and ff before it printed any
figure. The two signs of the kicks now run side by side in two ngspice
processes, which leaves the bench's CPU time as it was and cuts its wall time
by about 12 minutes.

The CI run with the two signs side by side (commit d6d5bd0) still stopped the
model bench at 30 minutes at tt, ss and ff, in the cold starts that follow the
noise estimate, because its settling and table runs took 8 minutes and the kick
runs 20 minutes beside the other benches' runs. The cold starts and the three
corners' kick runs must be made shorter, not only run side by side. Until then
bandwidth and phase margin stand in the pending list with the figures of the
last runs that finished.

The two signs now run one after another again, like every other bench's
ngspice jobs. The settling and kick runs take a 10 ps maximum step instead of
5 ps, and the cold starts a 20 ps step instead of 10 ps. That is 100 steps a
cycle for the kicks, half the 200 that we otherwise keep for jitter, so it was
first checked on the kick decks of commit 6b80b77 at both steps: pn at 1 MHz
moved by 0.26 dB, the jitter estimate by 0.20 dB and no share by more than 1.7
points (scratch runs, tt, schematic). At tt the bench
printed the same bandwidth, phase margin and lock time as before, and jitter
and pn at 1 MHz moved by less than 0.02 dB (model bench at tt, ss and ff,
schematic, commit 664ebd1). With six to eight runs on the machine's eight
cores it still took 1719, 1584 and 1653 s of CPU at tt, ss and ff, 900 to
1020 s of it in the two kick runs, so the bench remains close to its 30
minutes.

Loop bench: at the edge of its time (open)
------------------------------------------

In the same CI run the loop bench at ss took 1765 s of its 1800 s, and at tt it
printed 19.87 ps after the step and 6.68 mW and was then stopped at 30 minutes
during the comparison with the model, so the run failed on lock_typical. The
lock transient alone took 20 minutes at tt (2.4 µs of the whole loop at a small
step). The bench ran in 950 s of CPU on the first two-inductor runs, and takes
1550 to 1750 s now, with 0.8 µs before the step and 1.6 µs after it. The
settling run must become shorter before the next CI, by a shorter lock before
the step once the slice ladder settles (R18) or a coarser step where the
waveform allows it.

Crossings script: never ran
---------------------------

``make crossings`` stopped at its first run with "can't read output from
command: standard output was redirected", because the script opened each
``signoff sim`` as a pipe for reading and sent its output to a file as well,
so no crossing had ever run. The script now reads each pipe and writes what it
reads to the run's log.

Benches: the transient decks on the sparse solver
-------------------------------------------------

The bands bench at ss with the detector's decision read as above stopped at
its 30 minutes, with the machine shared by two other runs, after the chain's
trims. Each ngspice iteration of the oscillator deck (247 BSIM4 devices with
the bias cell, detector, buffer and divider) took 2.4 ms on the default sparse
solver and 1.2 ms on KLU, and a 20 ns run took 8.7 s against 4.9 s, with
waveforms equal to 3 nV (scratch runs of the bands bench's deck at ss, run
side by side). The oscillator, vco, loop, spur and noise-kick decks now ask
for KLU. The decks that run ``.noise`` keep the sparse solver, since KLU
gives no noise result here. The bands bench then finished in 1508 s at ss and
1706 s at tt beside the other runs, still close to its limit at tt.


With KLU the loop bench at tt took 1338 s of CPU instead of 1550 to 1750 s
and gave the same 19.87 ps after the step (loop bench at tt, commit 0864f13,
schematic). On the merged core with the cascode replica the benches, run six
or seven side by side, took 1312, 1584 and 1558 s (bands at tt, ss and ff),
1563, 1524 and 1700 s (loop at tt, ss and ff) and 1575 s of wall time (model
at tt, whose two kick runs take 12 minutes each side by side) (commit
6b80b77, schematic). Every one is still within 10 to 25 % of its 30 minutes,
so a CI run that starts all of them at once can stop one at its limit. The
kick runs of the model bench and the 2.4 µs lock transient of the loop bench
are the largest parts. Keeping only the tank vectors in the kick runs saved 3
% (scratch run), so it was not kept.

Logic bench: a trim on the threshold
------------------------------------

On the tables of the merged core (bands bench at tt, ss and ff, commit
6b80b77) one check of twenty cases misses: at ss and 47.5 MHz the logic trims
band 10 to code 4 where the check expects code 3. The bands bench's point at
band 10 and code 3 swung 282.6 mV with amp_ok high, but its frequency had not
settled by the logic's read time, so the table leaves it out and interpolates
code 3 between codes 2 and 7, which puts it at 281.4 mV, on the threshold of
281.4 mV. The model's detector and the check then decide the tie differently.
The case stays in as a listed miss. The cause is the table, which has no
settled point near the threshold on that band.

CI: benches stopped at their limit in a clean-clone run (open)
--------------------------------------------------------------

In a clean-clone CI run of commit 3cca653 on this machine the bands bench
stopped at its 30 minutes at tt, ss and ff and the model bench at tt, ss and
ff, while eleven ngspice runs shared eight cores for the first half hour
(three bands runs, three model runs with their two kick runs each, and the
buffer's samples). The loop bench started 37 minutes into the run, beside the
last buffer samples, finished at ss in 1764 s with 6.4 ps after the step and
5.17 % agreement, and stopped at tt and ff during its lock transient. So that
run ended in ERROR on lock_typical, power and the range rows, which
single-bench runs meet at every corner. The benches need a real cut in their own time, not
a larger limit: the model bench's two kick signs side by side add to the load
that signoff already spreads over every core, and the loop's 2.4 µs lock
transient and the bands bench's decision reads are the largest parts.

The same work costs far more CPU when many runs share the machine. The model
bench's 10 ps kick deck took 314 s with about four runs on the machine and
514 s with seven or eight (scratch runs of the model bench's deck, commit
664ebd1). An untouched copy of the bands bench at tt took 1711 s beside six
other runs against 1312 s in the runs of commit 6b80b77, and the loop's lock
transient, about 850 s by a 0.1 µs cut run alone, took 1130 to 1185 s under
load. lscpu shows one 8 MiB cache for the eight cores. We have not traced the
cause further. By the kick deck's figures, eight runs at a time do only about
a fifth more work per second than four, while each run takes 1.6 times as
long.

The benches now run their own ngspice jobs one after another (the model
bench's two kick signs included), the loop bench's trims ask for fewer
transients, the bands bench checks for settling every 10 ns, and ``.ci/run``
runs ``signoff run`` with four runs at a time. The loop bench printed the
same figures as before at tt and ss (commit eda222a, schematic). The bands
bench kept every band, code, count and amp_ok decision at tt, ss and ff, with
frequencies within 0.04 % and the lock-point vctrl within 2.2 mV (commits
2354312 and c0eef4d, schematic). The model bench at tt kept its bandwidth,
phase margin and lock time, with jitter within 0.02 dB (commit 664ebd1,
schematic).

That was still not enough. In a clean-clone CI run of commit be67b67 with four
runs at a time, the bands bench took 1398 s at tt and 1659 s at ff and was
stopped at ss about 20 s before its end, in the last lock point. The model
bench took 1596 s at tt and 1678 s at ss and was stopped at ff in its second
cold start. An earlier CI run of the same commit the same morning, stopped by
hand, was about 1.35 times slower again at the same four runs at a time, so
the machine's speed itself varies by that much. Each of these benches needs
about half its present time before CI can hold its rows at every corner, and
until then the range rows, bandwidth, phase margin and lock time stand in the
pending list with the figures of the runs that finished.

The loop bench fared no better in that run. It started 76 minutes in, beside
the logic bench and the last buffer samples, and its preparation took 502 s at
tt against 308 s in the single-bench run of the same code. At tt its lock run
printed 13.36 ps after the step and 6.52 mW, and the bench was stopped at 30
minutes while it built the logic for the comparison with the model, about a
minute before its end. At ss it finished in 1734 s (6.35 ps, 5.17 %), and at
ff it was stopped in its lock run. So that CI run fails on lock_typical and
power, met rows, as well as on lock and model_agreement. The specification's
answer for a closed loop that takes over 30 minutes a corner is two runs in
its place, the settling run with the oscillator and dividers behavioural and
ten reference cycles on transistors started in lock. That split, with the PFD,
pump and filter kept on transistors in the settling run (R12), is the next
change to the loop bench.

The largest parts are known. Every bands point starts the oscillator from its
DC point, so each pays for the start-up and for the detector charging from
zero, where the logic changes a code on a running tank. The model bench's kick
runs (about 750 s of its 1600 s) kick every phase in two runs of opposite
sign, and the loop bench's lock transient is 2.4 µs of the whole loop. The
next cut is points that follow one another on a running oscillator, and kicks
read from a single run, each with its own tests.

The landing CI of commit d298bda, on its own machine, finished the spec part
in 4741 s at four runs at a time with every bench at every corner run to its
end. It met the range, bandwidth, phase margin, lock time, lock and agreement
rows there, so their pending rows failed as rows under which nothing fails.
It then ran the planted faults, which rerun the model and spur benches at all
three corners and the logic bench once, and the whole CI passed its 7200 s
before they ended. The cut therefore has to cover the fault runs as well, in
which the model and spur benches count a second time.

Bands bench: points above vmid ran with too long a time step (open)
--------------------------------------------------------------------

Each point takes its time step from the band's last measured frequency with
5 % to spare. The edge and reach points of a band run in rising vctrl, so the
point at vmid + 0.4 V took its step from the point at vmid − 0.4 V, whose
frequency is about 20 % lower, and ran at 42 to 44 steps a cycle instead of 50
(bands bench at tt, ss and ff, commit 6b80b77, schematic). By the trapezoidal
rule's phase error the frequency there reads about 0.05 % lower than at 50
steps a cycle, which is a few hundredths of a point of reach_up_pct. The step
should come from the band's highest frequency measured so far.

Oscillator bench: band 0 at ss too slow for the table count (open)
-------------------------------------------------------------------

The vco bench at ss on the core with the cascode replica stops with an
ngspice measure error in its band table (vco bench at ss, commit 1599da3,
schematic). Band 0 at 0.35 V runs near 0.54 GHz there, and the table's count
wants seven cycles between the first crossing after 27 ns and the end of its
40 ns run, which needs at least 0.55 GHz. The count window must follow the
band's frequency. The vco bench carries no row, and the bands bench covers
range and reach at ss, but the span and reach table of the vco bench has no
ss figure on this core until the window is fixed.

Spur bench: the figure at tt follows the lock point
---------------------------------------------------

At tt the pump's mean current in lock lies near its null, so the spur there
moves with a fraction of a millivolt of the lock point. When the spur bench's
tuning points first stopped once their last two 50 ns windows agreed within
2e-4, the lock point came out 0.42 mV below that of the 300 ns runs (0.8560
against 0.8564 V), with Kvco within 0.05 %. The lock run, whose deck differed
only in its starting vctrl, then read a mean pump current of 0.884 nA against
0.83 nA and a spur of −90.59 dBc against −91.15 dBc (spur bench at tt, commit
ccf949e, against the clean-clone CI run of be67b67, schematic). That is about
0.13 nA and 1.3 dB a millivolt.

The tuning points now stop at 1e-4, twenty times inside the bench's 0.2 %
gate, and the vmid point, which only places them, at 2e-4. The lock point
then came within 0.1 mV, the mean current within 3.5 % and the spur within
0.21 dB (spur bench at tt, commit 9de7f08, schematic). The row itself has
some 58 dB to spare, so this is a matter of the bench's repeatability, not of
the design.

Model bench: kick runs read from one run alone (open)
------------------------------------------------------

The two kick runs take about 1010 s of the model bench's 1720 s of CPU at tt
(model bench at tt, commit 664ebd1, schematic). We checked offline, on the
waveforms of the runs of commit 664ebd1 at tt, ss and ff, whether one run
alone gives the same ISF and static sensitivities. Each kick's phase step was
fitted from the crossings before and after it in that run, with a local half
period, a falling-edge offset and a step as unknowns. Each static
sensitivity came from the local period inside and before its step window. The
two-run analysis reproduced the bench's budget exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - pn at 1 MHz (dBc/Hz)
     - jitter (ps)
     - fai share (pct)
     - fai_mirror share (pct)
   * - tt
     - both
     - −73.45
     - 42.2
     - 39.96
     - 40.96
   * - tt
     - plus
     - −74.08
     - 38.8
     - 32.05
     - 48.86
   * - tt
     - minus
     - −74.57
     - 37.03
     - 26.78
     - 52.02
   * - ss
     - both
     - −74.97
     - 40.01
     - 53.13
     - 33.74
   * - ss
     - plus
     - −75.97
     - 35.22
     - 38.65
     - 50.01
   * - ss
     - minus
     - −76.03
     - 34.85
     - 51.82
     - 37.24
   * - ff
     - both
     - −69.93
     - 53.04
     - 20.76
     - 61.38
   * - ff
     - plus
     - −70.21
     - 51.1
     - 14.64
     - 66.97
   * - ff
     - minus
     - −70.31
     - 50.53
     - 16.13
     - 65.36

Either run alone moves the jitter by 0.3 to 1.2 dB and the shares by up to 16
points, so the bench keeps both runs. Most of the change comes from the ISF,
whose points differ from the two-run values by 15 to 25 % rms. The errors of
the plus and minus runs agree in sign (correlation 0.86), so they come from
the single-run fit and not from the kick's sign. A fit with a period taken
over a longer stretch than the 1.75 cycles on each side of a kick has not
been tried.

Loop bench: over 30 minutes a corner in CI, now two runs
---------------------------------------------------------

In the clean-clone CI run of commit be67b67, with four runs at a time, the loop
bench was stopped at 30 minutes at tt (1770 s) and at ff. Its lock transient
is 2.4 µs of the whole loop on transistors, 1127 s of CPU at tt on a quiet
machine (commit eda222a). The bench now uses the two runs that the
specification's sign-off section provides for a closed loop that takes over
30 minutes a corner. The preparation is unchanged.

- The settling run is the lock run's deck, with the same reference and step,
  presets, ``.ic`` and drivers. The oscillator core, its DACs, the detector,
  the buffer and the dividers give way to the Verilog-A oscillator on the
  tuning curve measured at this corner and XSPICE dividers. Bias, phase
  detector, pump and filter stay transistors with their wire loads. The last
  divider stage's delay puts the divider edges at the tank phase of the
  transistor align run. The divider drives the phase detector through a
  dac_bridge and a kit inverter. The varactor input's capacitance, measured
  on a ramp at the preset, stands on vctrl as a MIM capacitor sized from a
  reference MIM capacitor on the same ramp. phase_error_ps, prestep_error_ps,
  step_ns, settle_ns, vctrl_end_v and agreement_pct come from this run.
- The ten-cycle run is the whole transistor loop from the same ``.ic`` for ten
  reference cycles, each reference edge a tenth of the step late. It checks
  the count (one divider edge per reference edge, each divider period within
  half a tank period of the reference period, 20 tank cycles in each) and the
  correction (the phase error at the last edge is less than half of that at
  the first and has moved towards zero), and gives power_mw over its last
  eight cycles. A failed check stops the bench.

Two hazards came up on the way. An adc_bridge switches at the first time point
past a crossing, so the oscillator model now bounds its steps ahead of each
rising crossing down to 2 ps. A d_fdiv starting at count 0 is high at the
operating point, which left the phase detector with a down pulse that drained
the filter before the first reference edge; the last stage starts at count 3.

All figures are from the schematic.

====== ================================== ========= ======== ========= ======== =======
Corner Run                                Phase     Prestep  Agreement Power    CPU
                                          error, ps error,ps %         mW       s
====== ================================== ========= ======== ========= ======== =======
tt     single run, commit eda222a          13.36     9.48     6.20      6.518    1495
tt     two runs, commit 521b6ee            4.97      10.03    5.53      6.513    852
ss     single run, CI of be67b67           6.35      --       5.17      7.04     1734
ss     two runs, commit 521b6ee            12.64     8.26     5.88      7.031    826
ff     single run, commit 6b80b77          17.5      19.8     5.2       --       --
ff     two runs, commit e699fc9            14.24     17.91    --        6.161    --
====== ================================== ========= ======== ========= ======== =======

The settling run alone takes about 300 s of CPU, so a corner takes about
850 s, above the 700 s aimed at. The ten-cycle run at tt started at −198.6 ps
and ended at 61.9 ps, with vctrl 6.9 mV lower across the first pulse.

The correction check first also asked that vctrl, read at the first reference
edge and averaged over the cycle after it, move the way that shrinks the
error. At ff the ten-cycle run corrected the error from −198.8 ps to −0.5 ps
while that reading rose 1.8 mV, so the bench stopped before its agreement
figure (loop bench at ff, commit e699fc9, schematic). The reading is not the
correction's charge: it carries the pump pulse across the 30 kΩ filter
resistor, about 12 mV averaged over a cycle for a 200 ps pulse at 41 µA, and
the tank's start-up from its kick, which the power window skips for two
cycles. The check now judges the phase error alone, which is what the loop
corrects, and prints vctrl's move as a figure. The preset leaves the open
loop within 0.002 % of the target, about 4 ps of drift over the ten cycles,
so the error cannot close by 100 ps without the loop.


Bands bench: the ss trim of band 10 sits on the threshold (open)
-----------------------------------------------------------------

Two points of the bands bench at ss, among them band 10 at amplitude code 3,
hold a detector margin that never settles by the bench's 357 ns limit. A
trial that checked for settling every 5 ns instead of 10 ns flipped that
point's amp_ok from 1 to 0, so the logic's trim at 47.5 MHz ended at code 4
instead of 3 and band 10's edges moved by about 1 % (bands bench at ss, trial
commit 7193d61, schematic, reverted). The same point is the logic bench's
listed miss. The bench's decision there rests on a margin of a few millivolts
that the run has not settled, so the point needs a longer or a differently
judged read before the tables can be trusted at ss.

Bands bench: at the floor of its method
---------------------------------------

We measured where the bands bench spends its time at tt: trims with their
amp_ok reads 42 % of the simulated time, edges and reach 21 %, the band table
16 %, start-up checks 14 % and the Kvco points 7 % (bands bench at tt, commit
a138785, schematic). No point repeats, resets and operating points cost about
0.1 s each, and the time steps already average 52 steps a cycle against 52.5
aimed at. A vctrl step on a running tank settles with the filter's preset
path in about 70 ns, slower than a 50 ns start from DC, and `.options bypass`
moved the frequency by 0.19 %. Neither was adopted. The bench stays at about
4.8 µs of simulated time at tt and 6 µs at ss.

Logic bench: a miss at one case could hide a logic failure
----------------------------------------------------------

The logic bench judged a case that raised cal_err by its cal_err alone and
returned before any band check, and the reason it printed came from the band
table. The code-0 count of the band search (R5) was to be judged by the cold
start on the fast corner's table at 47.5 MHz. Where no trim reaches amp_ok that
case can only fail, so as a listed miss it would have hidden a search that
never counts band 0. On the present tables it ends on band 3 and never reaches
band 0 at all. The band checks now run before a case returns on cal_err, the
reason comes from the logic's own amp_ok, and a listed miss names its case and
the exact text of the one check expected to fail (``benches/logic_misses.txt``).
The new case band_0_counted runs the made-up table ``bands_zero.table`` (band 0
0.8 % above 0.95 GHz, bands 4 % apart) at 47.5 MHz, so every search count is
high and band 0 is found only by counting it.

With R5's fix reverted once on a copy (the ZERO step removed from the search
in ``rtl/pll_ctrl.sv``, not committed), the bench failed 3 checks in 2 cases
and kept its one listed miss (logic bench, commit c594682 with the revert,
model):

* band_0_counted: ``band 1 is 3.12 counts from the target, the nearest band
  0.54`` and ``band 1 where 0 was expected``. Band 1 counted 67, within the
  reach of 3, so the loop locked on band 1 without cal_err.
* below_band_0: ``band 1 where band 0 was expected``.

On a copy with ``tests/faults/band_search_direction.patch`` applied (it
applies to the present ``rtl/pll_ctrl.sv`` unchanged), the bench failed 49
checks in 17 of 21 cases, every tt cold start among them, with no listed miss
(logic bench, commit c594682 with the patch, model). The tt cold starts ended
on bands 1 and 2 with ``cal_err rose (count out of reach on band 2)`` at
47.5 MHz and the same on band 1 at 50 and 52.5 MHz, and the band and reach
checks failed beside it.

Buffer bench: time of a mismatch sample and trims read before the detector settles
-----------------------------------------------------------------------------------

The buffer bench took 45 to 85 s of CPU a mismatch sample in CI, and 66 to
91 s for samples 1 to 6 on a loaded machine (buffer bench, tt, commit
43d8651, schematic). Every point started from the DC operating point. In
sample 1 the four band-search counts took about 5 s each, because the first
guess of 1.5 GHz ran them at 47 steps a cycle, the four trims and the probe
4 to 6 s each, and the duty run 18 s for 50 ns at 100 steps a cycle.

The tank's own start-up costs little. From the DC operating point and the
10 fC kick it reaches its full swing within 5 ns. What settles slowly is the
detector: its held peak and threshold start from the no-swing state and take
40 to 60 ns, so a trim read at 50 ns leans towards amp_ok low. In sample 1
band 8 at code 9 read low at 50 ns with a margin of +12 mV, while the margin
settles at -12 mV and amp_ok high from 60 ns on (scratch run to 340 ns from
DC, schematic). Band 8 at code 5 in sample 4 settles high as well, at
-1.4 mV. The trims therefore came out one to three codes above what the
logic reads after its 16 reference cycles.

We now start only the first point of a sample from the DC operating point,
at the logic's reset codes, as the block starts on silicon, and the bench
stops when the tank has not started there. Every later point starts from the
node voltages that the tank, detector, buffer and divider held in the last
run of the same ngspice session, at its last whole strobe period, so the
strobe meets them in the same phase. The codes, their drivers, the DACs, the
bias and the filter come from the operating point at the new settings. The
state goes in as initial conditions of a second copy of the deck in the same
session, which draws the same mismatch (the tank's DC offset agrees to 15
digits). After a change of band, code or vctrl the tank settles in about
5 ns, so a count reads two 10 ns windows from 25 ns on. A detector decision
keeps its 50 ns run, so that amp_ok holds the strobe at 45 ns. A 40 ns run
holds only the strobe at 25 ns, which in sample 2 read band 8 at code 3 high
just before its margin crossed to +32 mV. The duty run starts from the
probe's state and runs 35 ns, and every duty run of the 30 samples settled
there in one attempt.

At the same codes and vctrl (sample 1, band 8, code 7, 0.8551 V) the duty
reads 50.322 % from a 50 ns run from DC, 50.322 % from a 100 ns run from DC
and 50.314 % from the 35 ns run from the probe's state (scratch runs,
schematic). The first six samples against the earlier bench are below. The
trims now end one to four codes lower, and four of these six samples move a
band after the trim where two did before.

====== ============= ============= ========= ========= ======= =======
Sample Band, code    Band, code    Duty, %   Duty, %   CPU, s  CPU, s
       43d8651       872d73c       43d8651   872d73c   43d8651 872d73c
====== ============= ============= ========= ========= ======= =======
1      8, 10         8, 8          50.28     50.31     66.4    38.4
2      8, 7          7, 6          50.43     50.35     70.4    60.9
3      7, 7          7, 6          51.02     51.01     87.3    60.3
4      8, 7          8, 5          50.14     50.08     74.4    47.3
5      8, 8          8, 6          49.93     49.88     91.0    57.6
6      8, 7          8, 6          51.01     51.00     69.4    60.3
====== ============= ============= ========= ========= ======= =======

Over the 30 samples the duty is 49.52 to 51.44 % against 49.55 to 51.46 %
in the last CI, and a sample takes 38 to 83 s of CPU, 1581 s in all
(buffer bench, tt, commit 872d73c, schematic). A sample without a band move
takes 38 to 50 s, and one of the 12 with a move takes 58 to 83 s. This is still above the 30 s a
sample aimed at. The four 50 ns trims of each band take about 45 % of a
sample and the duty run about 25 %, and neither can be shortened by a
better start, because a trim waits for its strobe and the duty run for its
30 cycles. It stays open as the pending row buffer_bench_time.

Vco bench: count window too short for the slowest band
-------------------------------------------------------

At ss the vco bench stopped on a failed measure in its band table. Band 0 at
0.35 V runs at 0.531 GHz there, and the count of seven cycles from the first
rising crossing after 26 ns needs up to eight periods (15 ns), which ends
past the 40 ns run. Every table and curve point now times its own period
from its first two crossings after 26 ns and runs again, long enough for
seven cycles and one to spare, when they do not fit. The same point also
runs again when its own period asks for a finer step than it had, so that
every count is taken at 50 steps a cycle or more.

Each point takes its first step from a faster one, never from a fixed value.
The table runs from band 15 down and each band from its top edge down, so a
point starts from the band above at the top edge or from the point before.
The curves start from the table's frequency at the next edge above the
point. At ss ten table points ran again for their count (bands 0 to 4 at the
two lowest edges), at tt and ff none, and no curve point ran again. The fixed
14 ps step had given the top band at ff (1.592 GHz) only 45 steps a cycle.

At ss the table took 337 to 363 s of CPU against 433 s with the fixed step
(vco bench at ss, commits 1d260fc, 8c55106 and 43d8651, schematic), and the
table at tt reads the same span and reach as before to the printed digits.

Vco bench: settling of the slice ladder
---------------------------------------

The vco bench shows the ladder's settling on its own deck. It starts the
band nearest 1.0 GHz from the DC operating point, and in a second run starts
the band four codes away and switches to the first at 300 ns through the
kit inverters with 50 ps edges. Each window counts 20 rising crossings of the
differential output, and the settling time is the end of the first window
from which every window stays within 0.01 % of the mean of the last three.
The start runs for 500 ns and the band change for 800 ns. At 500 ns the ss
change had not yet flattened, so its last windows were not a fair reference
and the bench stopped on it.

All figures are from the schematic at vmid and amplitude code 8.

====== ================= ========== ============ ========== =========
Corner Runs              Start band Start, ns    Change     Change,
                                                 bands      ns
====== ================= ========== ============ ========== =========
tt     commit 8c55106    7          164.5        11 to 7    125.1
ss     commit 8c55106    11         225.9        7 to 11    144.5
ff     commit 8c55106    4          139.9        8 to 4     245.9
====== ================= ========== ============ ========== =========

Every corner settles within 300 ns. The start closes on its final frequency
with a time constant of about 45 ns at tt, 55 ns at ss and 35 ns at ff, and
is within 0.001 % by 350 ns. After a band change of four codes the window
from 20 to 40 ns after the change lies 0.04 % above the final frequency at
tt and 0.06 % below it at ss, and both close with a time constant of about
40 ns.

At ff the same window lies 2.9 % below the final frequency, and the change
takes 245.9 ns, which leaves 54 ns of margin. The ladder is not the cause.
Its taps settle within 20 ns of the change, while the cascode replica's gate
(vcas) moves from 1.234 V on band 8 to 1.350 V on band 4 with a time
constant of about 35 ns, and the tank's peak falls from 232 to 181 mV with it
(scratch run of the bench's change deck at ff, schematic). At tt vcas stays
within 2 mV of vdd on both bands. A band change at ff therefore waits on the
replica's own loop, which holds vcas on a 0.8 pF MIM capacitor, so a slower
replica would cost the 300 ns at ff first.

At tt the change run ends 0.054 % above the start run on the same band
(0.96128 against 0.96076 GHz), while vcas, the taps, vctrl, vband and vamp
agree to 10 µV at the end of both runs (scratch runs of the two decks,
schematic). The change run takes its step from the faster of its two bands
(16.0 ps against 19.0 ps), and the trapezoidal rule reads a frequency lower
at coarser steps (row bands_time_step), which accounts for the difference.
At ss the two runs share their step and agree within 0.001 %.

Loop bench: settling run ends once the error has held below 50 ps
-----------------------------------------------------------------

The settling run went on for 1.6 µs after the step at every corner, though
at tt the error stays below 50 ps from 760 ns after it (loop bench at tt,
commit 43d8651, schematic). The run now pauses at mid-cycle every five
reference cycles, from ten cycles after the step, and ends when the last ten
errors after the step lie below 50 ps, or at 1.6 µs. Its figures are read up
to exactly ten cycles after the error fell below 50 ps, whichever pause found
it, so they do not depend on the checks.

At tt the settling run took 153 s of CPU instead of 185 s, with eight
pauses that each write and read the waveform (loop bench at tt, commits
43d8651 and 8c55106, schematic). The bench took 505 s against 483 s, because
the machine was more loaded during the second run and the preset runs alone
took 44 s more.

All figures are from the schematic on commit 8c55106.

====== ========= ======== ======== ========= ========= ======
Corner Run end   Phase    Prestep  Agreement Settling  Bench
       after     error,   error,   %         run CPU,  CPU,
       step, ns  ps       ps                 s         s
====== ========= ======== ======== ========= ========= ======
tt     1024      47.92    10.03    5.53      153       505
ss     1124      48.57    8.26     5.88      145       427
ff     824       48.17    17.91    4.56      133       446
====== ========= ======== ======== ========= ========= ======

phase_error_ps, the worst of the last ten cycles, now reads the settled tail
just below 50 ps instead of 5.0 ps at tt after 1.6 µs, against the 100 ps
of lock_typical and lock. Agreement is unchanged to the printed digits at tt
and ss, since its worst cycle comes early. The run before the step is
unchanged, so prestep_error_ps reads as before.

Loop bench: static phase offset at ff (open)
--------------------------------------------

Before the step the settling run at ff reads -17.6 to -16.1 ps over its last
ten cycles, still closing by about 0.17 ps a cycle (loop bench at ff, commit
8c55106, schematic). We reran its deck to 0.8 µs with the pump's output
current and the phase detector's outputs saved, and read each cycle at
half the supply (scratch run, ff, schematic, behavioural oscillator and
dividers).

- The pump's charge between pulses is below 0.005 fC a cycle, so leakage
  plays no part at -40 °C.
- The up pulse lasts 183 ps and the down pulse 195 ps when the pump's charge
  over the cycle is close to zero (-0.03 to -0.16 fC). The pump's DC currents
  differ by only 0.8 % at 1.0 V (50.37 against 49.97 µA, the model's pump
  sweep at ff), which is worth 1.5 ps. The other 10 ps come from the pump's
  switching, which gives about 0.5 fC more on an up pulse than on a down pulse
  of the same width.
- The down pulse starts 122 ps after the divider edge and the up pulse 118 ps
  after the reference edge, so the detector's divider path is 4 ps slower.
- The loop has not finished settling, which leaves 1 to 2 ps.

The offset is therefore mostly the pump's switching charge and the
detector's path mismatch, not the ladder and not leakage. The spur bench's
19.8 nA with the edges aligned (8 ps at 50 µA and 20 ns) covers part of the
switching charge. No circuit was changed.

Bands bench: amp_ok read before the logic reads it
--------------------------------------------------

The logic strobes the detector once, SETTLE_CYCLES (16) reference cycles
after a code change, and keeps what the latch holds then: 304.8, 320.0 and
336.8 ns at 52.5, 50 and 47.5 MHz. The bands bench strobed every 20 ns from
5 ns on and read the latch at the end of a point, which came once the
detector margin was four times its last change, or at 357 ns. So its reads
were neither at the logic's times nor, past 300 ns, at any one reference's.

The deck now strobes every 20 ns up to 275 ns and then once at each
reference's read time, 17 ps after the edge for the flop's delay, and the
settle wait is read from the logic's source. A point whose amp_ok is used
runs to 341.9 ns, where each reference reads the latch at its own time,
unless its decision is final earlier (next note). The cache keeps the three
reads, and each trim takes the read of the reference it calibrates for; a
band trimmed only for the range takes the reference whose target lies
nearest its vmid frequency. The table lines keep the 47.5 MHz read.

Scratch runs of single points to 345 ns show what the detector does after a
start from DC (schematic, bench deck with the strobe every 20 ns). The margin
at the comparator settles with one pole of about 20 ns once the tank has
settled, each 20 ns window moving about 0.35 of the one before. At tt five
low points just under their band's trim (bands 6 to 10, codes 5 to 7) held
margins of 2.4 to 14.4 mV from 130 ns to 330 ns within 0.2 mV, and at ss
three (band 9 code 3, bands 10 and 11 code 2) moved from 11.3 to 22.6 mV at
120 ns to 10.1 to 21.4 mV at 320 ns, so each read low throughout.
A code change on a running tank settles no slower. On band 11 at ss, code 7
changed to code 2 at 100 ns (``alter`` on the code drivers during the
transient) dropped amp_ok 50 to 70 ns later, and the margin reached the
10.4 mV of a start from DC by 250 ns, so the logic's read finds the same as
the bench's start from DC there.

Bands bench: points on the detector threshold
---------------------------------------------

Some points swing within a few tenths of a millivolt of the threshold at the
held peak, and there the latch toggles from strobe to strobe while the mean
margin sits inside the strobe ripple (a few millivolts at the comparator).
At ss band 10 code 3 (282.6 mV) and band 12 code 2 (282.5 mV) are such
points, and at ff band 2 code 9 and band 4 code 7 (172 mV). The margin test
alone ended band 2 code 9 at ff at 100 ns and band 4 code 7 at 120 ns with
the latch low, while their mean margins lay on the passing side and the
latch of band 2 code 9 read high at 130 and 330 ns (bands bench at ff,
commit 53abdc3, and scratch runs of both points to 345 ns, schematic).

A point now ends before the logic's read times only when the latch agrees
with the margin's sign, over two strobes once the margin test has passed, or
over three for amp_ok that has risen with the margin on the passing side.
Every other point runs to the reads. Such a point is decided by the
comparator at a margin it cannot resolve, as on silicon, where noise decides
it, so the bench gives the logic's read in a noiseless run and counts the
points whose three reads differ (``level_points_split_reads``). In the runs
of commit 468e804 (schematic):

* At ss band 10 code 3 and band 12 code 2 read low at 47.5 MHz and high at 50
  and 52.5 MHz. The 47.5 MHz trim of band 10 ends at code 4, the code the
  logic bench's model trimmed to on the earlier tables, and the 52.5 MHz trim
  of band 12 keeps code 2 where the earlier bench kept code 3. Band 12's
  edges rise by 0.9 % and the overlap of bands 11 and 12 is 69.8 %, where
  the smallest overlap was 72.9 % (bands 12 and 13) before.
* At ff band 2 code 9 ended with the latch high and band 4 code 7 read high
  at all three read times, so those bands trim to codes 9 and 7 instead of 10
  and 8, and the low end of the range moves from 0.822 to 0.816 GHz.
* At tt no point lies on the threshold, and every trim is as before.

The earlier figures are from the bench at ss on commit 43d8651 with timing
lines added and at ff on commit 53abdc3. This settles the open note on band
10's ss trim sitting on the threshold. The band tables print the 47.5 MHz
read, so at ss their threshold (284.8 mV) lies above both points.

Bands bench: time step from the expected frequency
--------------------------------------------------

Each point now takes its time step from the frequency expected at its vctrl,
interpolated between the band's points run so far (the highest over codes at
each vctrl) and extrapolated along the top two above them, with the 5 % to
spare as before. The points at vmid + 0.4 V and 1.35 V now run at 52.5 to
55.9 steps a cycle at tt, ss and ff, where they ran at 42 to 44 (bands bench,
commit 53abdc3, schematic, steps worked out from each point's expected
frequency and measured frequency). This closes the open note on points above
vmid.

Bands bench: CPU a corner over its budget (open)
------------------------------------------------

The bands bench took 702.6, 841.3 and 841.5 s of CPU at tt, ss and ff
(commit 468e804, schematic, the three corners side by side on a machine
loaded with about ten runs), against its budget of 8 minutes a corner. The
run at ss before the changes above took 857.8 s (commit 43d8651 with timing
lines added), so reading amp_ok as the logic does costs about what ending on
a risen amp_ok saves. The transients of the run at tt add up as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs
     - Transient
     - Share
   * - band table at vmid
     - 16
     - 0.80 µs
     - 16 %
   * - start-up checks
     - 17
     - 0.68 µs
     - 14 %
   * - amp_ok points of the trims
     - 20
     - 2.06 µs
     - 42 %
   * - edges and reach
     - 20
     - 1.01 µs
     - 21 %
   * - lock points
     - 6
     - 0.35 µs
     - 7 %

In all that is 4.9 µs at tt, 6.1 µs at ss and 5.4 µs at ff, about 0.14 s of
CPU a nanosecond, so 8 minutes holds about 3.4 µs. Each part sits at a floor
set by the circuit. A point from DC has settled once two 20 ns windows agree
within 0.1 % (a sixteenth of a count) at 50 ns at tt and 60 to 70 ns at ss,
and its frequency still drifts by about 0.1 % over the next 250 ns. An
amp_ok decision needs 80 to 130 ns, because the comparator margin settles
with a pole of about 20 ns after the tank, and a point on the threshold runs
to 342 ns. A code change on a running tank saves nothing: on band 11 at ss
the two-window test passed 70 ns after the change and the margin test 110 ns
after it (scratch run, schematic). No cut was found that keeps every band,
reference, trim and case and brings the bench to 8 minutes.

Noise bench: kicks three cycles apart read the ISF low
-------------------------------------------------------

The kicks lie four cycles apart, and each kick's phase step is read from the
two cycles before the next one. Before cutting the spacing we kicked one node
(outp) 20 times at four and at three cycles on the same operating point (band
8, amplitude code 8, vmid, noise bench at tt in a scratch copy of commit
87bb137, schematic). At three cycles the next kick can fall two cycles after
the last, so its reading window starts while the tank still recovers.

=============================== ============ =============
Figure                          4 cycles     3 cycles
=============================== ============ =============
ISF at phase 0.26 (rad/C)       −1.025e14    −0.992e14
ISF at phase 0.34 (rad/C)       −0.853e14    −0.814e14
ISF at phase 0.42 (rad/C)       −0.463e14    −0.408e14
rms difference, share of rms    --           8.4 %
CPU of the two runs (s)         44.2         40.5
=============================== ============ =============

Three cycles read the main lobe 3 to 12 % low, which is about 4 % of jitter,
to save at most a quarter of the kick runs (8 % here, where the common start
weighs most). The spacing stays at four cycles.

Model bench: where its time went
--------------------------------

The model bench took 884.5 s of CPU at tt (commit 43d8651, schematic), of
which the two kick runs were 447.9 s, the amplitude trims 118.7 s, the tuning
runs 86.4 s, the vmid table 55.0 s and the three cold starts 134.6 s. The
kicks moved to the noise bench. Two changes then shortened the rest.

- The oscillator sweeps run at 20 ps, 50 steps a cycle at 1 GHz, instead of
  14 ps. Every trimmed code stayed, the worst bandwidth moved from 2.519 to
  2.508 MHz, the worst margin from 54.86 to 54.92° and the lock time from
  18.26 to 18.28 µs (model bench at tt, commits 87bb137 and e0e46bb).
- A cold start ends at 22 µs once the lock flag has risen and the phase error
  has stayed inside 100 ps for ten reference cycles, and runs again to 30 µs
  otherwise. The lock times at tt, 17.87, 16.16 and 18.28 µs, are those of
  the 30 µs runs. Note that lol and cal_err are watched only over the shorter
  run.

The bench now takes 272.8, 239.9 and 298.7 s at tt, ss and ff (commit
4812092), with the figures of commit 031ff75. The trims and the tuning runs
still take about half of it, and ff leaves little room under 300 s.

Noise bench: static steps at 50 steps a cycle
---------------------------------------------

The static steps left the kick runs for their own pair of runs. At 50 steps a
cycle the jitter at tt rose from 42.2 to 49.7 ps on the same kicks and lock
point. A static step of 20 nA moves the frequency by a few ppm, so over the
10 ns window the two runs part by well under a picosecond, and at 20 ps the
solver's own difference between the plus and minus runs is of that order.
The runs went back to 100 steps a cycle. The steps also moved from about
850 ns into the run, behind the kicks, to right after the settling run, and
there vband's sensitivity read 1.53 GHz/V against 2.27, because the cascode
replica and the band line still creep. After a lead of 300 ns it read 2.62
and after 600 ns 2.26, so the steps now start 600 ns after the settling run.
All figures are estimates at tt from the schematic, band 8, amplitude code 6,
on the same kicks.

========================= ======= ======= ======= ======= =======
Figure                    In kick Own,    Own,    Own,    Own,
                          runs    20 ps   10 ps   10 ps,  10 ps,
                                                  300 ns  600 ns
========================= ======= ======= ======= ======= =======
vband (GHz/V)             2.27    2.62    1.53    2.62    2.26
vamp (GHz/V)              −0.510  −0.400  −0.513  −0.498  −0.545
vcas (THz/A)              3.17    2.15    3.47    3.72    3.15
pb (THz/A)                −7.77   −6.68   −7.94   −7.66   −8.06
tref (THz/A)              0.44    0.97    0.61    0.42    0.26
jitter at tt (ps)         42.2    49.7    41.0    44.6    41.7
CPU of the bench (s)      884.5   715.0   707.9   713.7   786.3
Run (commit)              43d8651 87bb137 031ff75 f01c624 1d37f43
========================= ======= ======= ======= ======= =======

With the 600 ns lead the large sensitivities come back within 6 % of the
values read behind the kicks, and the jitter within 0.5 ps. The small
sensitivities (tref, the replica and tap nodes) still scatter by factors of
two, and nine slow nodes still move in the last third of their 10 ns window,
so their sensitivities read low (open). A longer window on the slow nodes would settle them, at about 65 s of
CPU for each further 10 ns on every static node.

Noise bench: jitter against the model bench's figures
-----------------------------------------------------

The noise bench runs the model bench's calibration, kicks at the 50 MHz
case's band, trimmed code and lock point, and keeps the worst of the reached
cases, as the model bench did. The model bench on the carried-over work still
gives 42.2 ps at tt (commit 43d8651), its figure in CI, so the step from the
third attempt's 40.4 ps came with the design changes between them and not
from the bench. The noise bench reads 41.7 ps at tt (commit 1d37f43). Its
kicks are those of the model bench, and the lock point lies 4 mV higher
because the oscillator sweeps now run at 20 ps. The 0.5 ps come from the
static steps' own runs (the section above): the band DAC's share is 8.2 %
against 8.1 %, the inductors' 41.2 % against 42.8 % and their load mirror's
37.0 % against 35.8 %.

====== ===== ===== =================== ====== ======== ====== ====== ======
Corner Band  Code  Worst case          Jitter pn 1 MHz FAI    FAI    CPU
                                       ps     dBc/Hz   %      mirror s
                                                              %
====== ===== ===== =================== ====== ======== ====== ====== ======
tt     8     6     ``handoff6_7_-1``   41.70  −73.59   41.2   37.0   786.3
ss     11    3     ``handoff11_12_-1`` 42.30  −74.49   52.7   23.8   768.4
ff     4     7     ``handoff3_3_-1``   52.52  −70.01   24.9   55.8   836.6
====== ===== ===== =================== ====== ======== ====== ====== ======

The worst case is the lowest count of a hand-off at every corner (noise bench,
commit 1d37f43). Every figure is an estimate from device noise and the
measured sensitivities, on the schematic.

CI: the clean-clone run within its budget
-----------------------------------------

The landed CI ran past two hours when every bench ran beside the others,
because the model, bands and loop benches had each been sized against their
own 30-minute limits. The jitter estimate now runs in the noise bench, the
model bench keeps the fits, margins and cold starts (273 to 300 s a corner),
the loop bench's settling run ends ten cycles after its error has held below
50 ps, the bands bench reads amp_ok at the logic's read time and ends a point
early only when it has settled, and each buffer sample starts every point but
the first from the state its last run left. ``.ci/run`` now runs one
``signoff run`` job a core.

The clean-clone run of commit 6f0bfd2 (8 cores, empty HOME) passed with
SIGNOFF OPEN in 33 min 8 s and 186.7 CPU-minutes, all three planted faults
caught, every bench well inside its limit. The bands bench (648 to 757 s a
corner against 480 s) and the buffer bench (38.5 to 70.3 s a sample against
30 s) are still over their own budgets and stay open as the pending rows
bands_bench_time and buffer_bench_time.

This settles the open notes "Loop bench: at the edge of its time", "CI:
benches stopped at their limit in a clean-clone run" and "Model bench: kick
runs read from one run alone" (the kicks no longer run in the model bench).
"Bands bench: points above vmid ran with too long a time step" and "Bands
bench: the ss trim of band 10 sits on the threshold" are settled by the bands
bench notes above, and "Oscillator bench: band 0 at ss too slow for the table
count" by the vco bench's count window from each point's own period.

Whole loop on transistors: error before the step at ss and ff (open)
--------------------------------------------------------------------

With every analog block on transistors the error before the step reads
9.43, 11.34 and 19.30 ps at tt, ss and ff against 10 ps (bench
loop_transistors, commit 486f0ff, schematic). Over the fifteen cycles before
the step it is flat at −10.8 to −11.3 ps at ss and −19.8 to −18.8 ps at ff,
so these are static offsets and not settling. At ff this is the offset that
the settling run shows (17.91 ps), from the pump's switching charge and the
detector's path mismatch ("Loop bench: static phase offset at ff"). At ss the
settling run read 8.26 ps (commit 521b6ee), so about 3 ps more comes with the
oscillator and dividers on transistors, which we have not traced.
At tt the error falls steadily by about 0.8 ps a cycle through the step and
is still moving at 2.4 µs, so the loop's slow tail sets that figure. No
circuit was changed, and the pending row loop_prestep_error stays open.

Core bench: band current of bit 3 taken against the wrong diode
----------------------------------------------------------------

The first core bench scaled the band current by (16 + 60) / 16 when band3 is
high, taking MW3's 60 added fingers against MD3's 16. They add to MA3's 64,
so the gain is (64 + 60) / 64 on top of MA3's four copies, and band 8 ran at
760 µA in place of 310 µA. Its tank ran at 1.55 to 1.85 GHz, above band 15,
and that jump from band 7 showed the slip. The bench now lists each stage's diode, copy and weight fingers as the schematic has
them, and its 16 design currents (160 to 553 µA) match the real DACs within
the shortfall below.

We checked the design currents against an operating point of the bias cell
and both DACs driving the core, at every code and corner (a scratch run on
the schematics of commit 09f2e47, outside the benches). The real DACs
deliver 96 % of the design current at code 0 and 94 % at code 15 at tt, 96 to
91 % at ss and 98 to 96 % at ff, so vband sits 4 to 13 mV (tt) and up to 25 mV (ss)
below what the core bench's kit diode gives. The amplitude DAC at code 15
gives 74.6 µA at tt and 75.4 µA at ff against 75 µA, but 63.6 µA at ss. The
core bench holds the design currents, and the bands bench judges the trimmed
range with the real DACs.

Core layout: gyrator nodes loaded four times the floorplan estimate
-------------------------------------------------------------------

Before drawing we estimated 16 fF of wire on n3pa and n3na from the floorplan.
The first extraction of the drawn core (commit c59274c) gave 82 and 80 fF, of
which 34 fF was MLOADPA's drain stripes beside its source stripes in local
interconnect and metal 1. Every drain stripe is now bare local interconnect
with one contact under its bar, and only the source stripes carry metal 1;
that brought n3pa to 65 fF and outp from 79 to 59 fF (commit 3212d0a), and
the negative-resistance pairs moved beside the tank-side cascode took n3pa to
60 fF (commit 315abc3). What is left is about 9 % of frequency on a 250 to
300 fF gyrator node, most of the 14 % margin of the top band at ss, so the
bands bench at ss must run on the extracted core before the band table is
trusted. The second cut (commit 767f483) brought n3pa to 48.7 fF with
half-covered diffusion contacts on the gyrator devices. The wire on these
nodes is not the whole story: deleting every parasitic capacitor on n3pa,
n3na, n3pb, n3nb, outp and outn from the extraction of commit 5ebc25e raised
the top band at tt only from 1.218 to 1.374 GHz, against 1.524 GHz on the
schematic, and deleting those on the eight varactor gate nodes alone (91 fF)
raised it to 1.323 GHz.

Core layout: snaked resistors extract short
-------------------------------------------

Magic extracts a snaked res_high_po shorter than the sum of its segments, by
a fixed amount at each bend: RTREF came out 82.73 µm for 84.32 µm and LVS
failed by more than 1 %. The layout script now extracts a trial of each
snaked resistor first and lengthens its segments by the shortfall (RTREF and
RS0 now match).

Core layout: the kit's 0.35 µm snake fails DRC at its bends
-----------------------------------------------------------

RCAS drawn as a four-segment snake of the 0.35 µm res_high_po broke poly.9
and P+poly.1a at every bend in Magic's rules. RCAS is now one straight body,
turned flat between CDEGP and CDEGN in the bottom row.

Core layout: Magic returns 0 after a script error
-------------------------------------------------

``magic -dnull -noconsole`` prints an error in its script and exits with 0, so
a broken layout script would have left the last good GDS in place. Each
``make layout`` step now removes its output before it runs and fails when the
output is missing.

Core layout: Magic's merge misstates shared junctions
-----------------------------------------------------

``ext2spice merge`` writes a merged device with one finger's drain and source
area and perimeter times M. On nodes that several devices share this put 8 %
less junction area on outp and outn and 15 % less on vcenp and pb than the
unmerged extraction, and so too little junction capacitance on the tank. The
extraction script now sums each merged device's junctions from its own
fingers and writes it with total width and nf as the schematic does.

Devices on kit model bins that fail ngspice's parameter check
-------------------------------------------------------------

The benches wrote ``set ng_nomodcheck`` into each run folder's
``.spiceinit``, as signoff does for its own runs, and so simulated four
devices whose kit model bin ngspice's parameter check rejects as fatal. We
found them by running every MOS geometry of every cell alone with the check
on, at tt (27, 125 and −40 °C), ss (125 and −40 °C) and ff (−40 and 125 °C),
in scratch decks on the corner headers:

.. list-table::
   :header-rows: 1

   * - Device
     - Geometry
     - Fatal check
   * - vco_core MBA
     - nfet W 3.6 L 0.3, four fingers of 0.9 µm
     - Pclm = −0.116 (every corner)
   * - cp MNM00
     - nfet W 3.12 L 1, four fingers
     - Dsub negative (every corner)
   * - cp MNM10
     - nfet W 6.24 L 1, eight fingers
     - Vsat negative (every corner)
   * - band_dac MW1
     - pfet W 4 L 1, four fingers
     - u0 negative at temperature (ss)

With nomodcheck these devices run on parameters outside the model's range.
MBA against a two-finger device of the same width carried 0.45 to 1.5 times
its current over the corners and gate voltages, so no sizing of the old
geometry stands for it. The layout had already drawn MBA as two fingers of
1.8 µm, which LVS accepted at the same total width, so the extracted core
held a different MBA from the schematic.

The fix keeps each device's size and its unit fingers and moves it onto a
geometry whose bin passes the check at every corner and temperature above.
MBA is two fingers of 1.8 µm, as drawn. MNM00 is two devices of W 1.56 in
two fingers and MNM10 four such devices, so the pump's code bits keep their
0.78 µm unit. MW1 is two devices of W 2 in two fingers, keeping the band
DAC's 1 µm unit. The benches now leave the model check on, so a device on a
failing bin stops its bench. Every row was measured again on these cells in
the clean-clone CI run of commit 3f5f0c2.

Oscillator: the drawn core's wire capacitance takes the range short at ss and when cold (open)
----------------------------------------------------------------------------------------------

The schematic of vco_core carries no wire load inside the cell, only the
6 fF on each tank node that the oscillator block adds outside it. We put the
wire capacitance of the drawn core on its nodes as plain capacitors to ground
in a scratch copy of the netlist and ran the bands bench on it (schematic of
commit 678cd15 with the capacitors added, not an extracted netlist). The
figures come from Magic extractions of the drawn core (capacitance only),
with every capacitor that touches a node counted to ground. In the layout of
commit 315abc3 that is 59 and 60 fF on n3na and n3pa, 31 and 32 fF on n3nb
and n3pb, 11 to 16 fF on the n2 nodes, 25 and 26 fF on vcenn and vcenp, 57
and 59 fF on outn and outp, 67 fF on vctrl and 67 to 103 fF on the taps. The
earlier layout of commit 3212d0a had up to 65 fF on the n3 nodes, and the
first floorplan estimate 3 to 16 fF on the gyrator nodes, 12 fF on each tank
node and 3 to 8 fF elsewhere.

.. list-table::
   :header-rows: 1

   * - Loads at ss
     - range_low
     - range_high
     - band_overlap
     - Bands at 47.5, 50, 52.5 MHz
     - Trimmed codes
   * - none
     - 0.802 GHz
     - 1.197 GHz
     - 69.8 %
     - 10, 11, 12
     - 4, 4, 3, 2, 2 (bands 9 to 13)
   * - floorplan estimate
     - 0.843 GHz
     - 1.184 GHz
     - 70.5 %
     - 12, 13, 13
     - 2, 2, 1, 1 (bands 11 to 14)
   * - layout of 3212d0a
     - 0.844 GHz
     - 1.040 GHz
     - 73.4 %
     - 15, 15, 15 (52.5 MHz six counts short)
     - 0, 0 (bands 14 and 15)
   * - layout of 315abc3
     - 0.819 GHz
     - 1.056 GHz
     - 73.2 %
     - 14, 15, 15 (52.5 MHz five counts short)
     - 0, 0, 0 (bands 13 to 15)

With the capacitance of 315abc3 every band's frequency at vmid falls by 18.7
to 20.0 % at ss, 20.6 to 20.8 % at tt and 20.6 to 21.6 % at ff. At ss the
three rows are met, but only just. Band 15 reaches 1.056 GHz at 1.35 V, so
52.5 MHz locks at vctrl 1.27 V, where Kvco is 92 MHz/V (a 2.17:1 spread
against the 2:1 that the loop is designed for), and calibration, which judges
band 15 at vmid, counts 59 for 64 and flags 52.5 MHz (cal_err_52p5 = 1). Every
trim at ss ends at amplitude code 0, the bottom of the DAC. At tt (0.865 to
1.239 GHz) and ff (0.849 to 1.261 GHz) the range is met, with the two top
bands at tt and all but band 8 at ff trimmed to code 0. The floorplan estimate
cost 5.9 to 7.1 % at every corner and met every row. The tt and ff shifts are
read against the committed band tables, whose ss table the unloaded run
repeats within 0.01 %.

The node groups do not add. With the loads of 3212d0a at ss, the gyrator
nodes alone (n2 and n3) lower every frequency by 24 to 25 % and raise the
swing of band 15 at code 12 from 337 to 421 mV, and both 50 and 52.5 MHz then
miss on band 15, so the bench stops before its range figures. The tank and
centre nodes alone (outp, outn, vcenp, vcenn) raise every frequency by 2.7 to
4.7 % and lower that swing to 298 mV. The taps and vctrl alone move no
frequency by more than 0.1 % (range 0.802 to 1.197 GHz).

The gyrator's internal nodes carry the loss (R36), at four times the
floorplan's figure. About 20 fF of n3pa's 60 fF lies between MLOADPA's drain
and source stripes. The fix is open. The n3 and n2 wiring must come down
(stripes and routes kept short and symmetric), or the band DAC and gyrator
must put the top band at ss well above 1.05 GHz with that capacitance. The
band tables of all three corners are then set again from bands runs on the
extracted core, since a table cannot cover a frequency that the core does
not reach.

The same loss fails the cold, low-supply crossings. In scratch runs of the
merged extraction in the whole loop cell (loop open, each band at the code of
the logic's own trim) the top band falls short of 52.5 MHz at tt, −40 °C,
1.71 V, and with slow transistors at −40 °C no band reaches 47.5 MHz at
either supply end. The oscillator's frequency falls with cold and low supply
on top of the wire loss, so the repaired core and its band tables must be
judged at these crossings as well as at ss.

Core layout: the ladder row cannot be the top row
-------------------------------------------------

With the decoupling capacitors moved out of the top row, the ladder became
the top row and the script stopped with "tap1: leaves the rows". RS1 to RS3
are single straight segments whose upper ends must enter the channel above
them. The floorplan now starts with an empty row, which opens only that
channel (three tracks).

Core layout: a MIM capacitor 1 µm from a transistor's stubs
-----------------------------------------------------------

With the gap between MTMIR.2 and CD3 cut from 2 to 1 µm, DRC failed in both
decks (capm.11 in Magic's rules, MIM capacitor to unrelated metal 3 under
1.34 µm, six times, and capm.2b_a in the kit's KLayout deck), because the
stubs of MTMIR.2 run up its slot within 0.7 µm of its edge. The script's own
check compares like layers only and did not see it. CD3 keeps 2 µm from
MTMIR.2. The other capacitors stand 1 µm from their neighbours, which passes
where no stub runs along the neighbour's edge (RS0, MV3P, MV3N), so each
such gap is judged by DRC and not by the script.

Core layout: followers with drain and source swapped lowered the top band
--------------------------------------------------------------------------

Swapping drain and source of MFBPA, MFBNA, MFBPB and MFBNB in the device
table put outp, outn, vcenp and vcenn on the bare drain stripes and took
3.5 fF off outp and 3.7 fF off vcenp in the extraction, with less junction
area on outp as well. The core bench at tt still put the top band at
1.218 GHz with the swap and 1.232 GHz without it (commits 5ebc25e and
c2422b6). We have not found the cause. The followers are back in the
schematic's order, and a change that only lowers an extracted load is judged
by the core bench, not by the load.

Core layout: the couplers beside their slice columns loaded the gate nodes
--------------------------------------------------------------------------

With the couplers packed beside MLOADPA and the slice columns drawn closer
round CCAS, each varactor gate node ran sideways for 10 to 15 µm and carried
11 to 12 fF instead of 9 to 10 fF. The varactor is small at the top of the
tuning range, so that wire loaded the gyrator node almost in full, and the
top band at tt stayed at 1.232 GHz (commit c2422b6) although n3pa had lost
11 fF. Each coupler now stands directly under its slice column, CCAS is back
in the bottom row, and the top band at tt is 1.249 GHz (commit 767f483).

Detector threshold run ends on a strobe edge at ss
--------------------------------------------------

In the clean-clone CI run of commit 243bb14 the model and noise benches
stopped at ss in their detector threshold search: one of the bisection's
runs failed with a time step too small at 70 ns. Each run stopped at exactly
70 ns, where the 50 MHz strobe rises, so the last step fell on the edge's
breakpoint. The sine's frequency comes from the corner's band table, and the
cells of that commit moved it enough to expose the edge. Each run now stops
at 69 ns, and amp_ok is still read at 68 ns; the same deck then gives the
same threshold (274.2 mV at ss) with no error.

Spur bench: the replica fault stopped the bench at ss
-----------------------------------------------------

With the pump's replica amplifier swapped (the planted fault cp_replica_swap)
the spur bench at ss ran three skews, left the pump's mean current at 87 nA,
and stopped with an error, so the fault's run gave no figure and signoff
could not count it as caught (faults check of the CI run of commit 243bb14).
A pump that three secant steps cannot null has no lock point, as one that
needs more than a quarter period of skew has none, so the bench now reports
it as unlocked with 0 dBc, a figure that fails the row, in place of the
error. In the same CI run the clean pump met the mean current limit at its
first skew at tt, ss and ff.
