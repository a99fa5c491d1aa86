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

All figures are from the schematic (xschem netlists with junction areas and estimated wire loads), or from the behavioural model fitted on it where the row says model. Nothing comes from an extracted layout yet. Unless a figure names another run, it comes from the CI run of 2026-12-22 on commit d6d5bd0 (`.ci/run` in a clean clone, `signoff run signoff/arbgyr.toml`). In that run the model bench and the bands bench at tt stopped at their 30-minute limit beside the other benches, so their figures come from the last runs that finished, named in the table. The loop bench at tt printed its phase error and power and was then stopped at its 30-minute limit during the comparison with the model, so that CI run failed on lock_typical, although the figure meets the row.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lock_typical, lock: phase error over the last ten reference cycles after a 2 ns step | ≤ 100 ps | 19.9 ps | 19.3 ps | stops in the trim | loop bench, transistors, CI |
| model_agreement | ≤ 20 % | no figure | 5.8 % | no figure | loop bench against the model, CI |
| power, power_stretch | ≤ 14 mW (10 mW) | 6.68 mW | 7.77 mW | no figure | loop bench, CI |
| range_low, range_high | ≤ 0.95 GHz, ≥ 1.05 GHz | 0.821, 1.195 GHz | cal_err | cal_err | bands bench; tt from a first CI attempt on commit 5a27207, stopped by hand after this bench had finished; ss and ff CI |
| band_overlap | ≥ 10 % | 78.6 % | cal_err | cal_err | as above |
| bandwidth | 1.0 to 3.0 MHz | 2.52 MHz | 2.28 MHz | 2.24 MHz | model bench; tt with the present bias cell, ss and ff on the earlier one |
| phase_margin | ≥ 50° | 54.8° | 53.7° | 57.2° | as above |
| lock_time | ≤ 25 µs | 17.9 µs | 19.3 µs | cal_err, no lock | model bench with the logic, as above |
| jitter (estimate) | ≤ 12 ps | 40.4 ps | 53.7 ps | 113.5 ps | model bench, estimate from device noise; tt with the present bias cell, ss and ff on the earlier one |
| reference_spur | ≤ −33 dBc | −95.7 dBc | −72.7 dBc | −69.1 dBc | spur bench at 47.5 MHz, CI |
| duty_cycle, 30 mismatch samples | 47 to 53 % | 49.1 to 52.0 % | | | buffer bench, CI |
| logic_bench, logic_cases | 0 failures, ≥ 5 cases | 6 failures in 20 cases | | | logic bench (model on the bands bench tables), CI |
| reset_test | 0 unknown outputs | 0 | | | reset test in Icarus, CI |

The figures that are not met, and the cases that fail, stand in `signoff/pending` with their reasons and attempts. The ss and ff cold starts end in cal_err because no amplitude code reaches the detector's threshold there (finding R16 in `doc/design_review.rst`), which also stops the loop bench at ff. The block benches also ran at four crossings of the corner ranges (`doc/crossings.rst`).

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

`.ci/run` installs the Debian packages it uses (make, tcl8.6, time, gnuplot-nox, g++) and the two Python packages, checks that ngspice, xschem, signoff, Icarus, Verilator, Yosys, OpenVAF and the PDK are present, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` last. It works with an empty HOME.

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
