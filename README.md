# arbgyr

arbgyr is a 1.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V ± 5 %, from −40 to 125 °C. It clocks the sampler of a 1 GS/s converter from a 47.5 to 52.5 MHz reference, with N = 20. The oscillator has no coil: a cross-coupled NMOS pair is loaded by two floating active inductors, each a cascode gyrator with its own cross-coupled negative-resistance pair. A 4-bit code on the gyrator bias selects the band, sliced PMOS varactors tune within it, and a 4-bit code on the negative-resistance bias sets the amplitude.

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

RESULTS_TABLE

Every other row of the specification stands in `signoff/pending` with its reason, and CI prints that list at the end of each run.

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make loop` | netlists the cells and runs the closed loop on transistors at the typical corner (`signoff sim signoff/arbgyr.toml loop --corner tt`) |
| `make test` | netlists the cells, runs the tests of the measurement code and the ideal loop, and reads the sign-off configuration |

`make benches` runs each block's own bench at the typical corner, and `make signoff` runs the whole sign-off as CI does.

## Tools

The project needs ngspice 45, xschem, Tcl 8.6, GNU make, the SKY130 PDK under `$PDK_ROOT` (sky130A) and `signoff`, the sign-off command. `signoff run signoff/arbgyr.toml` simulates every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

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
