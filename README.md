# arbgyr

arbgyr is a 1.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V ± 5 %, from −40 to 125 °C. It clocks the sampler of a 1 GS/s converter from a 47.5 to 52.5 MHz reference, with N = 20. The oscillator has no coil. A cross-coupled NMOS pair is loaded by two floating active inductors in the places of the two coils of an LC oscillator, each a cascode gyrator with its own cross-coupled negative-resistance pair. A 4-bit code on the gyrator bias selects the band, sliced PMOS varactors on the gyrator nodes tune within it, and a 4-bit code on the negative-resistance bias sets the amplitude. The control logic `pll_ctrl` finds the band, trims the amplitude against a peak detector and watches lock, at the reference rate.

```
              up/dn          vctrl                     outp/outn
 ref_in ─►[pfd]──────►[cp]──────►[lpf]──────►[vco]─────────┬──────►[outbuf]──► clk_out (1 GHz, sampler)
            ▲                      ▲ preset     ▲ band[3:0] │            │
            │                      │            │ amp[3:0]  ▼            │ clk_div
            │                      │            │       [peakdet]        ▼
            │ div_out              │            │           │ amp_ok  [div2_tspc]─►[div2]─►[div5]─┐
            ├──────────────────────┴────────────┴───────────┴─────────────────────────────────────┘
            ▼
        [pll_ctrl: band search, amplitude trim, lock detection, registers]
```

## Results

The loop's figures are from the schematic (xschem netlists with junction areas and estimated wire loads), or from the behavioural model fitted on it where the row says model. The oscillator core is drawn, and its own configuration (`signoff/vco_core.toml`) judges the core alone on its merged extracted netlist; the loop's configuration still simulates the schematic core. Every figure below comes from the clean-clone CI run of commit 3f5f0c2 on this machine (`.ci/run`), unless the row names another run.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lock_typical, lock: phase error over the last ten reference cycles after a 2 ns step | ≤ 100 ps | 48.6 ps | 48.9 ps | 47.7 ps | loop bench, settling run (oscillator and dividers behavioural, bias, PFD, pump and filter on transistors), which ends ten cycles after the error has held below 50 ps; a ten-cycle run on transistors shows the count and the correction |
| lock_count_transistors, lock_correction_transistors | ≥ 1 | 1, 1 | 1, 1 | 1, 1 | loop bench, ten reference cycles with every analog block on transistors, started in lock |
| model_agreement | ≤ 20 % | 4.9 % | 5.8 % | 4.7 % | loop bench, the model against the settling run |
| power, power_stretch | ≤ 14 mW (10 mW) | 6.46 mW | | | loop bench, ten-cycle run on transistors (the row is at tt) |
| range_low, range_high | ≤ 0.95 GHz, ≥ 1.05 GHz | 0.838, 1.226 GHz | 0.799, 1.193 GHz | 0.824, 1.227 GHz | bands bench, amp_ok read at the logic's read time |
| band_overlap | ≥ 10 % | 75.9 % | 72.9 % | 86.2 % | bands bench |
| bandwidth | 1.0 to 3.0 MHz | 2.51 MHz | 2.26 MHz | 2.89 MHz | model bench, worst of the references and band hand-offs. Bandwidth is the open-loop unity-gain frequency, and the phase margin is taken there with the pump's half-period sampling lag. |
| phase_margin | ≥ 50° | 55.0° | 53.8° | 54.7° | model bench, worst of the references and band hand-offs |
| lock_time | ≤ 25 µs | 21.3 µs | 17.9 µs | 23.1 µs | model bench with the logic |
| jitter (estimate) | ≤ 12 ps | 43.1 ps | 42.7 ps | 56.9 ps | noise bench, estimate from device noise at the calibrated 50 MHz lock point, worst over every reached reference and hand-off |
| reference_spur | ≤ −33 dBc | −85.0 dBc | −72.8 dBc | −67.3 dBc | spur bench at 47.5 MHz |
| duty_cycle, 30 mismatch samples | 47 to 53 % | 48.98 to 51.55 % | | | buffer bench |
| logic_bench, logic_cases | 0 failures, ≥ 5 cases | 0 failures in 21 cases, no listed miss | | | logic bench (model on the bands bench tables of commit 468e804) |
| reset_test | 0 unknown outputs | 0 | | | reset test in Icarus |
| core_range_low, core_range_high | ≤ 0.95 GHz, ≥ 1.05 GHz | 0.594, 1.249 GHz | 0.495, 1.279 GHz | 0.764, 1.332 GHz | core bench, extracted core alone at amplitude code 15 (`signoff/vco_core.toml`) |
| core_band_overlap | ≥ 10 % | 68.7 % | 42.8 % | 85.2 % | core bench, extracted core alone |
| core_area (stretch) | ≤ 3,786 µm² | 20,444 µm² | | | drawn core, signoff's LVS (missed) |

The figures that are not met stand in `signoff/pending` with their reasons and attempts. Jitter is the main one: the oscillator's noise estimate is about 18 dB above what the budget needs. The four planted faults are each caught in that run: the band search stepping the wrong way fails the logic bench with 49 checks, the pump's replica amplifier with its inputs swapped leaves no lock point at ss (0 dBc), the filter resistor at a tenth of its length leaves 8.8 to 13.0° of phase margin, and a slice coupler of the drawn core landed on outp fails LVS.

The drawn core's own configuration ends in SIGNOFF PASS in that run: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched, and its three range rows met on the merged extraction. The extracted core alone runs about 18 % below its schematic at the same currents, because its gyrator and varactor gate nodes carry far more wire than the schematic's estimates. With the drawn core's loads the top band no longer reaches 52.5 MHz at ss, nor at −40 °C and 1.71 V with typical transistors, and with slow transistors at −40 °C no band reaches 47.5 MHz. These cases fail and are not yet mended. The loop's configuration still simulates the schematic core (pending rows core_wire_loads, extracted_core_in_loop and range_crossings).

Every other row of the specification stands in `signoff/pending` with its reason, and CI prints that list at the end of each run. The datasheet (`doc/datasheet.rst`) has the ports and the block figures, `doc/logic.rst` the logic, its registers and the behavioural loop, `doc/layout.rst` the drawn oscillator core, `doc/design_review.rst` the review findings and the runs that cover them, and `doc/failures.rst` every design failure met so far.

## Use

| Command | What it does |
|---|---|
| `make test` | netlists the cells, draws the oscillator core, checks the logic in Icarus, Verilator and Yosys, runs the tests of the measurement code, the model and the budget, and reads the sign-off configuration |
| `make layout` | draws the oscillator core in Magic and writes its GDS and merged extraction under `build/layout` (`doc/layout.rst`) |
| `make loop` | runs the closed loop on transistors at the typical corner |
| `make loop-transistors` | runs the settling run with every analog block on transistors at tt, ss and ff, three at a time (not part of CI, about 12 CPU-minutes a corner); figures in `build/loop-transistors/summary.txt` |
| `make model` | fits the model at the typical corner and runs its cold starts and jitter budget |
| `make logic`, `make reset` | the logic bench around the behavioural loop, and the reset test in Icarus |
| `make benches` | each block's own bench at the typical corner |
| `make crossings` | the short block benches at the crossings of the corner ranges (not part of CI) |
| `make signoff` | the whole sign-off, as CI runs it |

A single bench runs as `signoff sim signoff/arbgyr.toml BENCH --corner tt`.

## Tools

The project needs ngspice 45, xschem, Magic 8.3 with netgen and KLayout (the core's layout, its checks and its plot), Tcl 8.6 with tcllib, GNU make, Icarus Verilog, Verilator, Yosys with read_slang, OpenVAF, g++, Python 3 with NumPy and SciPy (for the jitter budget only), the SKY130 PDK under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off command. `signoff run signoff/arbgyr.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Continuous integration

`.ci/run` installs the Debian packages it uses (make, tcl8.6, time, gnuplot-nox, g++) and the two Python packages, checks that ngspice, xschem, signoff, Icarus, Verilator, Yosys, OpenVAF, Magic, netgen, KLayout and the PDK are present, runs `make test` (which draws and extracts the core), runs `signoff run` on the two configurations side by side, and prints `signoff/pending` last. It works with an empty HOME.

The loop's configuration (`signoff/arbgyr.toml`) runs with one job a core. The drawn core's configuration (`signoff/vco_core.toml`) runs beside it with one job and its log is printed at the end. The plan gave the loop all cores but one, but the core's benches take about 9 CPU-minutes, all in the first minutes of CI, so that split left a core idle for the rest of the run and took 40 min 49 s (clean-clone run of commit 243bb14, which also failed for the two bench faults now fixed). `signoff run` starts the benches in the order of the rows, longest bench first, and runs the planted faults last, each rerunning its row at every corner. Each bench's limit (`minutes`) is at least twice the CPU it took in the last full run.

The clean-clone run of commit 7aab662 on this machine (8 cores, empty HOME, `.ci/run` under `/usr/bin/time`) passed with SIGNOFF OPEN for the loop and SIGNOFF PASS for the core in 36 min 55 s of wall time (2215 s), against the 40-minute budget and the specification's aim of 30 minutes. It took 12 194 s of CPU (203.2 CPU-minutes, user and system), over the 200-minute budget (pending row ci_cpu_budget). The loop's spec check took 1519 s and its faults check 664 s. That commit has the cells and benches of commit 3f5f0c2, and its run gave every figure of the results table again. A second clean-clone run, of commit a8f9a0d, gave the same figures in 35 min 55 s and 194.6 CPU-minutes, so the CPU total of identical runs varies by about 4 %. On 2 cores the same work would take about 94 minutes, at the 0.46 minutes a CPU-minute that a 2-core run of an earlier commit took; no 2- or 4-core machine was tried.

| Bench | CPU at tt | CPU at ss | CPU at ff | Budget a corner | `minutes` |
|---|---|---|---|---|---|
| loop | 478 s | 455 s | 444 s | 15 min | 60 |
| noise | 816 s | 817 s | 916 s | 16 min | 32 |
| bands | 681 s | 762 s | 830 s | 8 min | 30 |
| model | 253 s | 248 s | 369 s | 5 min | 14 |
| spur | 182 s | 146 s | 130 s | 4 min | 20 |
| buffer, 30 samples at tt | 37.8 to 63.6 s a sample, 1367 s in all | | | 30 s a sample | 4 a sample |
| logic (no corner) | 355 s | | | 5 min | 13 |
| core (`vco_core.toml`, extracted) | 142 s | 120 s | 182 s | 4 min | 9 |

The bands bench and the buffer bench are over their budgets (pending rows bands_bench_time and buffer_bench_time), and so are the model bench at ff and the logic bench in this run. The loop bench keeps a 60-minute limit until the phase error before its step reads below 10 ps at every corner (pending row loop_prestep_error).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `scripts/netlist.tcl` into `build/cells/` |
| `blocks/` | hand-written SPICE above the cells: `vco.spice` (core and DACs), `pll.spice` (the whole loop) |
| `rtl/` | `pll_ctrl` and the register description, with the generated package |
| `firmware/` | the generated register header |
| `layout/` | the oscillator core's Magic layout script, its merged extraction and its plot |
| `benches/` | Tcl benches that write and run plain ngspice decks, and their library |
| `model/` | the behavioural loop (Verilog-A oscillator, XSPICE blocks, the logic through d_cosim) and the jitter budget |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `crossings/` | the configuration of the corner crossings |
| `scripts/` | netlisting, register generation, band tables, plots |
| `tests/` | tests of the measurement code, the model and the budget, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, logic, design review, design failures |
