# arbgyr

arbgyr is a 1.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V ± 5 %, from −40 to 125 °C. It clocks the sampler of a 1 GS/s converter from a 47.5 to 52.5 MHz reference, with N = 20. The oscillator has no coil: a cross-coupled NMOS pair is loaded by a floating active inductor, built as one cascode gyrator on each side of the tank with a cross-coupled negative-resistance pair across the two gyrator nodes. (The specification names two inductors, each with its own pair; that split is still open in `signoff/pending`.) A 4-bit code on the gyrator bias selects the band, sliced PMOS varactors on the gyrator nodes tune within it, and a 4-bit code on the negative-resistance bias sets the amplitude.

```
              up/dn          vctrl                     outp/outn
 ref_in ─►[pfd]──────►[cp]──────►[lpf]──────►[vco]─────────┬──────►[outbuf]──► clk_out (1 GHz, sampler)
            ▲                      ▲ preset     ▲ band[3:0] │            │
            │                      │            │ amp[3:0]  ▼            │ clk_div
            │                      │            │       [peakdet]        ▼
            │ div_out              │            │           │ amp_ok  [div2_tspc]─►[div2]─►[div5]─┐
            ├──────────────────────┴────────────┴───────────┴─────────────────────────────────────┘
            ▼
        [pll_ctrl: band search, amplitude trim, lock detection, registers]   (not built yet)
```

## Results

All figures are from the schematic (xschem netlists with junction areas and estimated wire loads) at the typical corner (tt, 1.8 V, 27 °C), from `signoff sim signoff/arbgyr.toml BENCH --corner tt` runs of 2026-12-21 on this repository. No figure comes from an extracted layout or from the behavioural model, which is not built yet.

| Figure | Value | Specification or budget | Bench |
|---|---|---|---|
| Phase error over the last ten reference cycles after a 2 ns step (row lock_typical, met) | 16.4 ps | at most 100 ps | loop |
| Supply power of every analog block in lock (row power, met; stretch met) | 3.40 mW | at most 14 mW (stretch 10 mW) | loop |
| Phase error before the step | 3.2 ps | below 10 ps (R8) | loop |
| Measured reference step | 2.001 ns | 2.00 ± 0.05 ns (R8) | loop |
| Settling of the step to within 100 ps | 572 ns | | loop |
| Presets found on transistors: band, amplitude code, vctrl | band 5, amplitude code 5, 0.877 V (Kvco 147 MHz/V) | | loop |
| Loop bench CPU time | 1395 s | 30 minutes a corner (R9) | loop |
| Band table at vctrl = vmid, band 0 to 15 | 0.782 to 1.632 GHz | 0.73 to 1.67 GHz (R1) | vco |
| Band edges at vctrl 0.35 V (band 0) and 1.35 V (band 15) | 0.700 and 1.702 GHz | | vco |
| Smallest band span over the step to the next band | 2.40 | at least 2 (R3) | vco |
| Kvco at the 1.0 GHz lock point, and its spread over 0.4 to 1.3 V | 169 MHz/V, 70 % | 140 MHz/V, ±20 % (R2) | vco |
| Oscillator power, band 0 to band 15 at amplitude code 8 | 1.8 to 4.3 mW | 6 mW | vco |
| Divide-by-2 (TSPC) and the whole divider chain at 2.2 GHz and 0.5 GHz | count correctly | 0.5 to 2.2 GHz (R1) | dividers |
| Output buffer duty cycle at 1.0 GHz and 2.2 GHz, power at 1.0 GHz | 50.5 %, 46.8 %, 0.72 mW | 50 ± 3 %, 1.5 mW | dividers |
| Amplitude detector threshold, tank common mode 0.6, 0.7 and 0.8 V | 158 mV differential peak at all three | within ±10 % (R7) | peakdet |
| Pump current, codes 00 to 11, and worst up/down mismatch over 0.35 to 1.35 V | 41.3, 55.4, 69.5, 83.5 µA; 1.1 % | 41 to 83 µA, 3 % | pump |
| Pump ripple fundamental at the reference in lock | 0.012 µA | at most 1 µA (R10) | pump |
| PFD reset pulse | 228 ps | 150 to 300 ps | pfd |

A whole `signoff run signoff/arbgyr.toml` from a clean clone (the CI script, with an empty HOME) gave the same loop figures at tt and ff and ended SIGNOFF OPEN, with every failure on the pending list. The loop also ran at the slow and fast corners: at ff (1.89 V, −40 °C) it locks with 19.9 ps of phase error after the step (37.9 ps before it) and 3.78 mW; at ss (1.71 V, 125 °C) it does not lock. There the loop drives vctrl to 1.69 V, past the pump's compliance, and slips cycles, so the bench stops with no figure. The row `lock` is therefore pending, with its cause in `doc/failures.rst`.

Every other row of the specification stands in `signoff/pending` with its reason, and CI prints that list at the end of each run. The datasheet (`doc/datasheet.rst`) has the ports and the block figures, `doc/design_review.rst` the review findings and the runs that cover them, and `doc/failures.rst` every design failure met so far.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make loop` | netlists the cells and runs the closed loop on transistors at the typical corner (`signoff sim signoff/arbgyr.toml loop --corner tt`) |
| `make test` | netlists the cells, runs the tests of the measurement code and the ideal loop, and reads the sign-off configuration |

`make benches` runs each block's own bench at the typical corner, and `make signoff` runs the whole sign-off as CI does.

## Tools

The project needs ngspice 45, xschem, Tcl 8.6, GNU make, the SKY130 PDK under `$PDK_ROOT` (sky130A) and `signoff`, the sign-off command. `signoff run signoff/arbgyr.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Continuous integration

`.ci/run` installs the Debian packages it uses (make, tcl8.6, time, gnuplot-nox), checks that ngspice, xschem, signoff and the PDK are present, netlists every cell from its schematic, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` last. A whole run takes about half an hour, most of it the loop bench at the three corners side by side.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `scripts/netlist.tcl` into `build/cells/` |
| `blocks/` | hand-written SPICE above the cells: `vco.spice` (core and DACs), `pll.spice` (the whole loop) |
| `benches/` | Tcl benches that write and run plain ngspice decks, and their library |
| `model/` | the ideal closed loop, seed of the behavioural model |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review table, design failures, datasheet |
