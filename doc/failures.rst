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

With a 0.7 V gate, a pfet_01v8 follower (|Vth| about 0.95 V) put its source at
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
apart, bring the spread to 8 % over 0.4 to 1.3 V.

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
