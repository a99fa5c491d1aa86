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

All figures are from the schematic (xschem netlists with junction areas and estimated wire loads), or from the behavioural model fitted on it where the row says model. Nothing comes from an extracted layout yet. Every figure below comes from the clean-clone CI run of commit 3057f62 on this machine (`signoff run -j 4`), unless the row names another run.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lock_typical, lock: phase error over the last ten reference cycles after a 2 ns step | ≤ 100 ps | 4.97 ps | 12.6 ps | 14.2 ps | loop bench, settling run (oscillator and dividers behavioural, bias, PFD, pump and filter on transistors); a ten-cycle run on transistors shows the count and the correction |
| model_agreement | ≤ 20 % | 5.5 % | 5.9 % | 4.6 % | loop bench, the model against the settling run |
| power, power_stretch | ≤ 14 mW (10 mW) | 6.51 mW | 7.03 mW | 6.16 mW | loop bench, ten-cycle run on transistors |
| range_low, range_high | ≤ 0.95 GHz, ≥ 1.05 GHz | 0.827, 1.219 GHz | 0.802, 1.197 GHz | 0.822, 1.248 GHz | bands bench |
| band_overlap | ≥ 10 % | 74.4 % | 72.9 % | 83.2 % | bands bench |
| bandwidth | 1.0 to 3.0 MHz | 2.52 MHz | 2.27 MHz | 2.98 MHz | model bench |
| phase_margin | ≥ 50° | 54.9° | 53.7° | 54.3° | model bench |
| lock_time | ≤ 25 µs | 18.3 µs | 21.3 µs | 21.3 µs | model bench with the logic |
| jitter (estimate) | ≤ 12 ps | 42.2 ps | 40.0 ps | 53.0 ps | model bench, estimate from device noise |
| reference_spur | ≤ −33 dBc | −90.9 dBc | −72.9 dBc | −66.5 dBc | spur bench at 47.5 MHz |
| duty_cycle, 30 mismatch samples | 47 to 53 % | 49.55 to 51.46 % | | | buffer bench |
| logic_bench, logic_cases | 0 failures, ≥ 5 cases | 1 failure in 20 cases | | | logic bench (model on the bands bench tables of commit 6b80b77) |
| reset_test | 0 unknown outputs | 0 | | | reset test in Icarus |

The figures that are not met, and the cases that fail, stand in `signoff/pending` with their reasons and attempts. Jitter is the main one: the oscillator's noise estimate is about 18 dB above what the budget needs. CI must end within two hours. Earlier CI runs stopped the bands, model and loop benches at their 30 minutes, or ran out of time in the planted faults, which rerun the model and spur benches at every corner. The loop bench now uses the two runs that the specification allows for a closed loop over 30 minutes a corner (about 730 s of CPU a corner in place of about 1750 s), and the spur bench and the buffer's duty run stop once their points have settled. In the CI run of commit 3057f62 the spec part took 3906 s and the planted faults 2956 s, 6890 s in all on this machine, which is close to the two hours; the bands bench took 1162 to 1403 s of CPU a corner and the model bench 1237 to 1358 s, which the failure notes "CI: benches stopped at their limit in a clean-clone run" and "Model bench: kick runs read from one run alone" follow. The block benches also ran at four crossings of the corner ranges (`doc/crossings.rst`).

Every other row of the specification stands in `signoff/pending` with its reason, and CI prints that list at the end of each run. The datasheet (`doc/datasheet.rst`) has the ports and the block figures, `doc/logic.rst` the logic, its registers and the behavioural loop, `doc/design_review.rst` the review findings and the runs that cover them, and `doc/failures.rst` every design failure met so far.

## Use

| Command | What it does |
|---|---|
| `make test` | netlists the cells, checks the logic in Icarus, Verilator and Yosys, runs the tests of the measurement code, the model and the budget, and reads the sign-off configuration |
| `make loop` | runs the closed loop on transistors at the typical corner |
| `make model` | fits the model at the typical corner and runs its cold starts and jitter budget |
| `make logic`, `make reset` | the logic bench around the behavioural loop, and the reset test in Icarus |
| `make benches` | each block's own bench at the typical corner |
| `make crossings` | the short block benches at the crossings of the corner ranges (not part of CI) |
| `make signoff` | the whole sign-off, as CI runs it |

A single bench runs as `signoff sim signoff/arbgyr.toml BENCH --corner tt`.

## Tools

The project needs ngspice 45, xschem, Tcl 8.6 with tcllib, GNU make, Icarus Verilog, Verilator, Yosys with read_slang, OpenVAF, g++, Python 3 with NumPy and SciPy (for the jitter budget only), the SKY130 PDK under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off command. `signoff run signoff/arbgyr.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Continuous integration

`.ci/run` installs the Debian packages it uses (make, tcl8.6, time, gnuplot-nox, g++) and the two Python packages, checks that ngspice, xschem, signoff, Icarus, Verilator, Yosys, OpenVAF and the PDK are present, runs `make test`, runs `signoff run` on each configuration in `signoff/` with at most four runs at a time (eight runs at once share one cache and each takes about 1.6 times as long), and prints `signoff/pending` last. It works with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `scripts/netlist.tcl` into `build/cells/` |
| `blocks/` | hand-written SPICE above the cells: `vco.spice` (core and DACs), `pll.spice` (the whole loop) |
| `rtl/` | `pll_ctrl` and the register description, with the generated package |
| `firmware/` | the generated register header |
| `benches/` | Tcl benches that write and run plain ngspice decks, and their library |
| `model/` | the behavioural loop (Verilog-A oscillator, XSPICE blocks, the logic through d_cosim) and the jitter budget |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `crossings/` | the configuration of the corner crossings |
| `scripts/` | netlisting, register generation, band tables, plots |
| `tests/` | tests of the measurement code, the model and the budget, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, logic, design review, design failures |
