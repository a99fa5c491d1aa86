Design review findings
======================

The plan was read by reviewers who saw only the specification and the plan,
then read again after the first loop ran on transistors. Each finding below is
a fault shown with a concrete failing case. The table keeps the fix and the
bench or test that covers it today. Figures are from the schematic (xschem
netlists with junction areas and estimated wire loads) unless a row says
model, and each names its bench and corner. The runs are listed in the
README's results table.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and status
   * - R1
     - Band 15 sized to 1.45 GHz at tt falls to about 1.015 GHz at ss
       (1.71 V, 125 °C), below the 1.05 GHz that a 52.5 MHz reference needs,
       before layout lowers it further.
     - serious
     - Band table set by vmid frequencies that cover the range at every
       corner with room for layout; divider and buffer count to the top band
       at ff.
     - bands bench: met at tt, ss and ff, 0.827 to 1.219, 0.802 to 1.197 and
       0.822 to 1.248 GHz (commit 6b80b77, schematic). The top band at ff
       runs above the 2.2 GHz that the dividers were sized for, and they count
       to 2.5 GHz there (pending row vco_band_table). The extracted core is
       not drawn yet.
   * - R2
     - Loop gain budgeted at vmid, but the lock point can sit 0.25 V away,
       where an unsliced varactor keeps half its gain, so the bandwidth falls
       to 0.6 to 1.0 MHz.
     - serious
     - Sliced varactor with taps that follow its own threshold; bandwidth and
       margin judged at the lock point reached.
     - model bench: worst bandwidth over the three references and every
       hand-off ± one count is 2.52, 2.27 and 2.98 MHz at tt, ss and ff, and
       the worst margin 54.9°, 53.7° and 54.3° (model fitted on the
       schematic, commit 664ebd1). Met.
   * - R3
     - One count in a 64-cycle window is 1.56 %, while adjacent bands
       overlapped by 1.2 %, so the chosen band could leave the lock point at
       the pump's compliance edge.
     - serious
     - Each band spans at least two steps; the neighbour beyond the target is
       counted and the nearer band kept.
     - logic bench, hand-off case (met). Span over step is at least 2 on
       every band except band 14 at ff (1.97, vco bench, pending row
       vco_band_table).
   * - R4
     - A lock detector with ±1 count per window read lock while a band 1.2 %
       short slipped a cycle every 1.7 µs.
     - serious
     - Running phase-accumulated count error D over back-to-back windows;
       lol when abs(D) reaches 2.
     - logic bench cases held 1.2 % low, held 2.5 % high and a two-cycle slip
       after lock, all met. See R24 for the number of windows.
   * - R5
     - A binary search ending at code 0 never counted code 0; a move from
       band 15 wrapped to 0; a band that no code reaches gave no cal_err.
     - serious
     - Count code 0, clamp moves at 0 and 15, count again after a move and
       set cal_err when the reach test fails.
     - logic bench cases past band 15, below band 0 and a gap between bands
       7 and 8, all met.
   * - R6
     - The model had no amplitude path, and after a band move the amplitude
       was never checked again.
     - serious
     - Oscillator model with f(band, amp, vctrl) and a(band, amp) tables,
       re-trim after a move, amp_ok before release.
     - logic bench case with a trim that moves the frequency by more than
       half a step (met); the bands bench follows the same order on
       transistors.
   * - R7
     - A threshold from a vdd ladder moved 27 mV with a 5 % supply change, so
       amp_ok fired at 0.68 of full swing at ss and needed 1.24 at ff.
     - serious
     - Threshold from a replica follower at the tank common mode, offset by a
       current that rises with temperature.
     - peakdet bench: 163, 199 and 256 mV differential peak at ff, tt and ss
       on a sine, flat against the common mode. On the tank's own waveform
       at the logic's read time the threshold is 171, 214 and 282 mV, and the
       spread under mismatch keeps every trim between codes 1 and 10 at ±3
       sigma (R16).
   * - R8
     - The transistor loop started from an unknown divider state and a preset
       off the lock point, so its initial error was unknown while the model
       started from exactly 2 ns.
     - serious
     - The loop bench finds its presets on transistors, sets the dividers,
       kicks the tank, runs in lock and applies a 2 ns step; the model gets
       the measured step.
     - loop bench: the measured step is 2.00 ns. The error before the step
       is 9.5 and 9.9 ps at tt and ss, within the 10 ps aimed at, and 19.8 ps
       at ff (commit 6b80b77, schematic). The ladder no longer drifts (R18),
       so the rest at ff is the loop's own settling after the preset
       (pending row loop_prestep_error).
   * - R9
     - Repeating the model bench inside the loop bench and trimming every band
       took 26 to 43 minutes of CI.
     - serious
     - One ngspice session for each sweep, with alterparam and reset; the loop
       bench measures only its own presets.
     - loop bench CPU time printed at each corner, within the 30-minute
       limit a corner.
   * - R10
     - The spur estimate of −45 dBc per µA held only at nominal Kvco, 50 MHz
       and C2; at Kvco + 30 %, 47.5 MHz and C2 − 10 % it is −40 dBc per µA.
     - serious
     - Ripple fundamental held to 1 µA at the worst corner, from the spur
       bench's FFT.
     - spur bench at 47.5 MHz: −85.4, −69.6 and −64.5 dBc at tt, ss and ff.
       Met.

Second round
------------

Cases R11 to R14 came from a second reading of the plan, R15 to R19 from the
first loop's runs at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and status
   * - R11
     - The jitter budget left out the bias and DAC noise. The band current sets
       the whole range, so one mirror device with gm/I of 10/V already gives
       about −92 dBc/Hz at 1 MHz through f ∝ √I, the oscillator's whole
       allowance.
     - serious
     - The budget takes bias, band DAC and amplitude DAC noise through the
       measured sensitivity of the frequency to each line.
     - Fixed in the budget: the noise bench kicks vband, vamp and the load
       mirror node as well as the tank, and ``model/budget.py`` lists each
       source. At tt the bias cell gave 39 % of the jitter. Eight
       constant-gm cores in parallel took it to 8 % and the estimate from
       47.9 to 40.4 ps (model bench at tt). The design still misses, now in
       the oscillator core's load mirror and inductors (row jitter).
   * - R12
     - If the loop bench passed 30 minutes, the plan moved the settling run to
       the model, so lock and agreement would judge the model against itself.
     - serious if the fallback is used
     - Only the oscillator and dividers may become behavioural in a fallback.
     - Adopted after the loop bench passed 30 minutes a corner in CI: its
       settling run has the oscillator and dividers behavioural and the bias,
       phase detector, pump and filter on transistors, and ten reference
       cycles with every block on transistors check the count and the
       correction's sign. The model is compared with the settling run (row
       model_agreement), so it is never judged against itself
       (``doc/failures.rst``, loop bench in two runs).
   * - R13
     - A constant-gm core makes Icp × R ∝ 1/(µCox·R), about × 1.5 at 125 °C
       and × 0.68 at −40 °C, and the corners pair hot with slow, which hides
       it.
     - serious
     - ibias is a gate-source voltage across res_high_po of the filter
       resistor's type, so Icp × R follows that voltage alone; the
       constant-gm core feeds the DACs only.
     - Fixed: pump bench at tt, ss, ff and the four crossings, Icp × R within
       ±2.2 % of tt (limit ±15 %).
   * - R14
     - The range rows count band edges at 0.35 and 1.35 V while calibration
       judges bands at vmid, so an end band could give cal_err where the loop
       could have locked.
     - serious
     - The band table is set by vmid frequencies; at codes 0 and 15 the reach
       test alone decides cal_err.
     - Fixed in the logic and the bands bench: logic bench cases past band 15
       (locks) and below band 0 (cal_err from the reach test), both met.
   * - R15
     - At ss band 6 saturated above vmid because the slice taps were fixed
       fractions of vdd, so the loop railed vctrl at 1.69 V and slipped.
     - serious
     - Slice taps from a replica of the varactor; lock point within vmid ±
       0.40 V and Kvco within 2:1 over corners and references.
     - loop bench: locks at tt, ss and ff with 13.4, 6.4 and 17.5 ps after
       the step (commit 6b80b77, schematic, one transistor run), and with
       5.0, 12.6 and 14.2 ps in the settling run of the two-run bench (CI
       of commit 3057f62). The bands bench prints the lock
       point and Kvco at each reference.
   * - R16
     - The amplitude DAC's top code barely reached the detector's threshold at
       ff, and the threshold moved less over corners than the tank's swing.
     - serious
     - Top code at least 1.2 times the threshold on every band that
       calibration can pick, at every corner; trim ends at code 13 or below.
     - The cause was the tank pair's share of the gm device's current, which
       moved 2.7 times from ff to ss. A DC replica of one gyrator half now
       lowers the four cascode gates at ff alone, and the detector's
       threshold is 0.85 of its old value (attempt 9 in
       ``doc/failures.rst``). The top code gives 1.38, 1.38 and 1.33 times the
       threshold on the tank's waveform at ff, tt and ss (scratch runs,
       schematic), the bands bench trims the chain's bands to codes 4 to 10
       at ff, 6 to 8 at tt and 2 to 4 at ss, and the loop locks at all three corners (commit 6b80b77,
       schematic). Open: two of ten mismatch samples at tt pull the cascode
       gates down (pending row vco_cascode_replica).
   * - R17
     - Preset from an empty filter took 9.8 µs through vmid's 150 kΩ source.
     - serious
     - vmid buffered.
     - Fixed: bias bench, preset within 0.15 to 0.35 µs at tt, ss and ff
       (limit 0.5 µs).
   * - R18
     - The slice ladder drifted after start-up, and the benches hid it by
       starting the gyrator nodes at their running mean.
     - serious
     - Ladder decoupled to settle within 300 ns; every count waits 16 cycles;
       the start-up workaround goes.
     - The workaround is gone and the benches start from the DC point. The
       tap string, scaled down ten times, settles the frequency to 0.01 %
       within 165, 226 and 140 ns of a start at tt, ss and ff, and within
       125, 145 and 246 ns of a four-code band change (vco bench at tt, ss
       and ff, commit 8c55106, schematic). Met. At ff the band change is set
       by the cascode replica's gate, not by the taps.
   * - R19
     - The first core had one floating active inductor across the tank.
     - serious
     - Two inductors, each with its own gyrator halves and negative-resistance
       pair, in the places of the two coils.
     - Fixed in the second core cut (vco and loop benches). The layout is not
       drawn yet.

Third round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and status
   * - R20
     - The three references land at nearly the same place in their bands, so
       no bench judged a target on a band hand-off, up to half a step plus a
       count from the kept band.
     - serious
     - Bandwidth, margin and lock point at every hand-off ± one count; one
       cold start and one logic case there.
     - model bench (hand-offs among its cases, see R2) and logic bench
       hand-off case, met.
   * - R21
     - A fixed 0.45 to 1.25 V window sits off centre about vmid, so a kept band
       could put the lock point at 1.32 V while the reach test passed.
     - serious
     - Every band reaches its vmid frequency ± (half a step + 1.6 %) within
       vmid ± 0.40 V at every corner.
     - bands bench prints each band's reach and the worst margin: 4.6, 4.2
       and 6.2 % beyond what each band needs at tt, ss and ff, with Kvco at
       the three lock points from 245 to 320 MHz/V, a spread of 1.31 (commit
       6b80b77, schematic). Met.
   * - R22
     - A filter on the band line adds its resistor's noise and cannot settle
       in 100 ns.
     - serious
     - Band path quieter at its source (mirrors in strong inversion, a DAC
       output of at least 1 mS).
     - dac bench: the output holds at least 1.2 mS, but the output diode runs
       at gm/I 7.8 to 11.2 per volt at code 0 against 4 (pending row
       band_dac_inversion).
   * - R23
     - The loop bench settled only 1.2 µs after the step, so a locked loop at
       low gain could read above 100 ps.
     - serious
     - Up to 1.6 µs after the step; the settling run may end ten reference
       cycles after the error has held below 50 ps.
     - loop bench: the settling run ends 1024, 1124 and 824 ns after the step
       at tt, ss and ff (commit 8c55106, schematic).
   * - R24
     - Found here, in the logic bench: with the oscillator held 1.2 % low,
       four windows let lock rise for one window before lol for about half of
       the starting phases.
     - serious
     - Lock after six windows, over which a 1.2 % offset drifts 2.3 cycles;
       the longest calibration grows to 23.0 µs at 47.5 MHz.
     - logic bench case held 1.2 % low, met.
   * - —
     - With one preset gate on vctrl, C1 charged through R with a 476 ns
       time constant.
     - moderate
     - Second preset gate on the C1 node.
     - Already in the first filter (bias bench preset time).

Fourth round
------------

The corners work ran past CI's time, so the fourth round reviewed the
benches against CI as a whole. R24 is listed above; its register description
still said four windows and now says six.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and status
   * - R25
     - Each bench was sized against its own 30-minute limit and never against
       CI as a whole, so the model, bands and loop benches stopped at their
       limits beside each other and CI ran past two hours.
     - serious
     - A budget of 40 minutes on 8 cores and 200 CPU-minutes in all, a CPU
       budget for each bench, each limit at least twice the bench's CPU, and
       shortening by physics only.
     - README CI table (clean-clone CI run). The bands and buffer benches are
       still over their own budgets (pending rows bands_bench_time and
       buffer_bench_time).
   * - R26
     - The jitter estimate sat in the model bench, so the filter fault reran
       the kick runs at three corners.
     - serious
     - Jitter moves to bench noise; the model bench keeps fits, margins and
       cold starts.
     - noise bench prints jitter_ps; model bench 273 to 299 s of CPU a corner
       (commit 4812092, schematic); lpf_short_resistor reruns the short bench
       alone.
   * - R27
     - The bands bench read amp_ok about 60 ns after a code change, while the
       logic reads it 16 reference cycles later.
     - serious
     - The bench reads amp_ok at each reference's own read time, and a point
       ends early only when its frequency and swing have settled and the
       latch agrees with the detector margin.
     - bands bench at tt, ss and ff (commit 468e804, schematic): the ss trims
       end at codes 2 to 4 and no reference ends in cal_err. Met.
   * - R28
     - The logic bench counted the ss and ff cold starts that the core could
       not calibrate as failures, so the band-search fault could not be
       judged.
     - serious
     - Listed misses by case and exact check text, kept out of
       logic.failures and printed as logic.listed_misses.
     - logic bench, 21 cases, 0 failures, no listed miss on the tables of
       commit 468e804; band_search_direction judged by signoff run.
   * - R29
     - With the loop's rows last, its three corners started 13.5 minutes into
       the run, and the whole took about 45 minutes on 8 cores.
     - serious
     - Rows ordered longest bench first; the budget stated as a sum of
       phases.
     - README CI table.
   * - R30
     - The first budget summed to 278 CPU-minutes, about 156 minutes on
       2 cores.
     - serious
     - Every fault rerun counted in the 200 CPU-minutes; faults listed longest
       rerun first; 4 cores named as the smallest machine for CI.
     - README CI table, CPU column.
   * - R31
     - The old noise bench judged jitter at vmid and amplitude code 8 with one
       Kvco, away from the calibrated lock point.
     - serious
     - The noise bench runs the model bench's calibration itself, kicks at
       the 50 MHz case's band, trimmed code and lock point, and keeps the
       worst of every reached case's loop.
     - noise bench at tt: 41.7 ps against the model bench's 42.2 ps on the
       same design (commit 1d37f43, schematic, estimate). The row is still
       missed (pending row jitter).
   * - R32
     - With R5's fix reverted, only a listed case exercised the code-0 count,
       and cal_err returned before any band check.
     - serious
     - Band checks before the cal_err return; an unlisted case on a made-up
       table whose band 0 reaches the threshold.
     - logic bench case band_0_counted. With R5 reverted on a copy, 3 checks
       failed in band_0_counted and below_band_0 (commit c594682, model).
   * - R33
     - The loop bench's shorter budget rested on a shorter run before the
       step, while the slice ladder still crept for about 1 µs.
     - serious
     - Ladder settled first; the time before the step is shortened only once
       the error before it reads below 10 ps.
     - The ladder settles (R18). The error before the step reads 10.03, 8.26
       and 17.91 ps at tt, ss and ff (loop bench, commit 8c55106), so the time
       before the step stays and the loop bench keeps its 60-minute limit
       (pending row loop_prestep_error). The settling run ends ten cycles
       after the error has held below 50 ps (R23).

Fifth round
-----------

The fifth round read the two-run loop bench, its lock rows and its
waveforms, and then the plan for drawing the oscillator core. R34 to R37 come
from the first reading and R38 to R42 from a reviewer of the layout plan who
also read the sign-off command's rules for drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and status
   * - R34
     - The lock rows said "every block as transistors" while their figure
       came from the settling run, whose oscillator and dividers are
       behavioural, and the ten-cycle transistor run's count and correction
       stopped the bench without a figure.
     - serious
     - The lock rows name the settling run, and two rows judge the ten-cycle
       run at every corner (lock_count_transistors and
       lock_correction_transistors), printed before the bench stops.
     - loop bench at tt, ss and ff: both figures 1 (clean-clone CI run of
       commit 3f5f0c2, schematic). Met.
   * - R35
     - No run showed the loop settling with every analog block as
       transistors since the two-run form landed.
     - serious
     - ``make loop-transistors`` runs the old single settling run on today's
       blocks at tt, ss and ff, outside CI.
     - loop_transistors bench (commit c768c7b, schematic): 14.34, 6.28 and
       17.66 ps after the step, 5.63, 5.08 and 5.47 % agreement, 702 to
       743 s of CPU a corner. The error before the step misses 10 ps at every
       corner (pending row loop_prestep_error).
   * - R36
     - The gyrator's internal node sets the inductance, so its wire adds to L
       directly, and the top band at ss had 14 % over 1.05 GHz on the
       schematic.
     - serious
     - Floorplan wire loads checked against the estimates before drawing,
       and the bands bench at ss run with the larger loads.
     - The floorplan estimate (3 to 16 fF on the gyrator nodes) met every row
       at ss, but the drawn core carries about four times that. With the
       extracted loads on the schematic the bands bench at ss reaches
       1.056 GHz and 52.5 MHz no longer calibrates (scratch runs on commit
       678cd15, schematic with plain capacitors). Not mended: pending rows
       core_wire_loads and extracted_core_in_loop.
   * - R37
     - A core bench that repeated the bands bench's trims would add about
       75 CPU-minutes with its fault.
     - serious
     - Bench core sweeps every band at both ends of the pump's range at
       amplitude code 15, without trims, within 4 CPU-minutes a corner.
     - core bench at tt, ss and ff (see R38).
   * - R38
     - A core bench holding undrawn cells could never pass in a
       configuration of kind analog.
     - serious
     - Bench core holds the extracted core and kit devices only: kit diodes
       for vband and vamp at each code's design current, and copies of the
       detector's and buffer's inputs on the tank.
     - core bench, extracted core (clean-clone CI run of commit 3f5f0c2):
       0.594 to 1.249 GHz at tt, 0.495 to 1.279 GHz at ss, 0.764 to
       1.332 GHz at ff, overlap at least 42.8 %, 107 to 186 s of CPU a
       corner. Met.
   * - R39
     - Magic extracts one transistor a gate stripe, so the core's fingers
       come back as about 300 instances and every bench holding the core
       slows down.
     - serious
     - The project's own extraction merges parallel fingers
       (``ext2spice merge``) and keeps every wire capacitor, named by
       ``extracted``.
     - 83 instances against 280 in Magic's flat extraction, with all of its
       1,352.8 fF (commit e17a48a). One bands point at tt (band 0, 342 ns)
       took 30.5 s of CPU on the schematic and 38.4 s on the merged netlist,
       1.26 times as long (scratch decks from the bands bench, commit
       5736320, run side by side).
   * - R40
     - With the drawn core's configuration run after the loop's, CI would
       take about 45 minutes and over 200 CPU-minutes.
     - serious
     - The two configurations run side by side and the layout fault reruns
       no bench. The loop's run keeps every core, because the core's benches
       take about 9 CPU-minutes at the start and a core left to them idled
       for the rest of CI (40 min 49 s on commit 243bb14).
     - Clean-clone CI run of commit 3f5f0c2: 39 min 7 s on 8 cores and
       215.7 CPU-minutes, over the 200-minute budget (pending row
       ci_cpu_budget).
   * - R41
     - A gyrator node routed the long way moves no core row, so it cannot be
       an honest fault.
     - moderate
     - The layout fault is a wiring slip caught by LVS: one slice coupler
       landed on outp in place of n3pa. An honest detour on a gyrator node
       adds 2 to 4 fF, under 1 % of frequency against 14 % of margin, so no
       drawn slip moves a core row.
     - vco_core_coupler_on_outp fails lvs in the clean-clone CI run of
       commit 3f5f0c2. Met.
   * - R42
     - The ladder's resistors were ten parallel copies of W 0.35 units
       (59 bodies, 3,795 µm of res_high_po), a hundred times the area of one
       body of the same value.
     - moderate
     - Each ladder resistor is one body of W 1.41 at its value (RTREF
       84.32 µm, RS3 and RS2 9.93, RS1 4.57, RS0 41.98 µm), the shared
       width keeping the tap ratios.
     - Taps within 0.12 mV of the old string at tt, 1.7 mV at ss and 1.2 mV
       at ff. The vco bench settles within 165, 246 and 121 ns of a start and
       125, 145 and 246 ns of a four-code band change at tt, ss and ff
       (commit 09f2e47, schematic), against 300 ns. Met.
   * - R43
     - The documents placed the drawn core's range failure at ss alone,
       omitted drift after calibration and left the bandwidth undefined.
     - moderate
     - Cold, low-supply failures, the drift limit and the unity-gain
       definition added.
     - Documents only. Met.
