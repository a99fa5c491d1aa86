Design review findings
======================

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below is a fault they showed with a
concrete failing case. The table keeps the fix and the test or run that covers
it, or the part of the design that will bring that run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Band 15 sized to 1.45 GHz at tt falls to about 1.015 GHz at ss
       (1.71 V, 125 °C), below the 1.05 GHz that a 52.5 MHz reference needs,
       before layout lowers it further.
     - serious
     - Band table at tt spans 0.73 to 1.67 GHz; divider and buffer count to
       2.2 GHz; band DAC fed from the constant-gm bias.
     - vco bench at tt (schematic): bands span 0.782 to 1.632 GHz at vmid and
       0.700 to 1.702 GHz at the band edges, so the top falls short of 1.67 GHz
       at vmid. dividers bench at tt: div2_tspc and the chain count at 2.2 GHz,
       the buffer's duty is 46.8 % there. The slow corner and the extracted
       oscillator are pending (bands bench, layout).
   * - R2
     - Loop gain budgeted at vmid, but the lock point can sit 0.25 V away,
       where an unsliced varactor keeps half its gain. Bandwidth falls to
       0.6 to 1.0 MHz.
     - serious
     - Sliced varactor (four slices 0.25 V apart), loop centred at 1.75 MHz,
       bandwidth and margin judged at the real lock point.
     - Pending: the model bench (worst bandwidth and margin over 47.5 to
       52.5 MHz at every corner). The vco bench at tt (schematic) gives
       169 MHz/V at the 1.0 GHz lock point and a spread of 70 % over 0.4 to
       1.3 V against ±20 %, so the slicing does not hold the gain yet.
   * - R3
     - One count in a 64-cycle window is 1.56 %, while adjacent bands
       overlapped by 1.2 %, so the chosen band could leave the lock point at
       the pump's compliance edge.
     - serious
     - Each band spans at least twice the step; the neighbour beyond the
       target is counted and the nearer band kept.
     - Pending: the control logic and the model's cold starts. The band
       table's span-to-step ratio is at least 2.40 in the vco bench at tt.
   * - R4
     - A lock detector with ±1 count per window read lock while a band 1.2 %
       short slipped a cycle every 1.7 µs.
     - serious
     - Running phase-accumulated count error over back-to-back windows;
       lock after four windows with abs(D) ≤ 1, lol at 2.
     - Pending: the control logic and its self-checking bench.
   * - R5
     - A binary search ending at code 0 never counted code 0; a move from
       band 15 wrapped to 0; a band that no code reaches gave no cal_err.
     - serious
     - Count code 0, clamp moves and set cal_err, count again after a move.
     - Pending: the control logic and its self-checking bench.
   * - R6
     - The model had no amplitude path, and after a band move the amplitude
       was never checked again.
     - serious
     - Oscillator model with frequency and amplitude tables, re-trim after a
       move, amp_ok before release.
     - Pending: the model. The loop bench already counts the bands near its
       first choice again after the trim (at tt it moved one band and trimmed again).
   * - R7
     - A threshold from a vdd ladder moved 27 mV with a 5 % supply change, so
       amp_ok fired at 0.68 of full swing at ss and needed 1.24 at ff.
     - serious
     - Threshold from a replica follower at the tank common mode, offset by
       a current through res_high_po.
     - peakdet bench at tt (schematic): threshold 158 mV differential peak at a
       tank common mode of 0.6, 0.7 and 0.8 V, so it tracks the common mode
       exactly. The supply and temperature corners are pending. Scratch
       mismatch runs of the earlier 95 mV design spread it by 17 mV (one
       sigma), and the present 158 mV design has no mismatch run yet.
   * - R8
     - The transistor loop started from an unknown divider state, an unkicked
       tank and a preset vctrl off the lock point, so its initial error was
       unknown while the model started from exactly 2 ns.
     - serious
     - The loop bench finds its own presets on transistors, sets the
       divider states, kicks the tank, runs 0.4 µs in lock and then applies
       a 2 ns reference step.
     - loop bench at tt (schematic): 3.2 ps before the step and a measured
       step of 2.001 ns; at ff 37.9 ps and 2.000 ns. The model's side is
       pending.
   * - R9
     - Repeating the model bench inside the loop bench and trimming every
       band took 26 to 43 minutes of CI.
     - serious
     - One ngspice session for each sweep, with alterparam and reset; the
       loop bench measures only its own presets.
     - loop bench: 1395 s of CPU at tt and 1299 s at ff, run side by side,
       each within the 30-minute limit. Each sweep of the presets is one
       ngspice session with alterparam and reset.
   * - R10
     - The spur estimate of −45 dBc per µA held only at nominal Kvco, 50 MHz
       and C2. At Kvco + 30 %, 47.5 MHz and C2 − 10 % it is −40 dBc per µA.
     - serious
     - Ripple fundamental held to 1 µA at the worst corner, from the spur
       bench's FFT.
     - pump bench at tt (schematic): ripple fundamental 0.012 µA. The spur
       bench at ff with a 47.5 MHz reference is pending.
