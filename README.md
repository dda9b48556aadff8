# noonecho-lane

noonecho-lane is a simultaneous bidirectional die-to-die data slice for chiplets on an organic package,
in IHP SG13G2 1.2 V CMOS. Each package wire carries 2 Gb/s NRZ in both directions at once. Each end
removes its own transmitted signal by echo cancellation: a quarter-scale replica driver with a
balance-coded termination forms the hybrid, a resistive summing node subtracts the replica from the
pad, and one current-DAC tap removes the first post-cursor of what remains. Two half-rate StrongARM
slicers sample the summing node on the edges of a forwarded 1 GHz clock.

```
 word[15:0] --> tx_serialiser --> tx_mux4 --+--> tx_driver ----------- pad --+-- package trace (10 mm) -- far end
 @125 MHz      (16:4)             (4:1)     |   (SST, pu/pd codes)   pad_esd |   with two neighbours
                                            +--> tx_replica -- rep           |
                                                 (balance code)              |
                      tx_mux4 (one UI later) --> tap_data                    |
                                                      |                      |
  forwarded clock wire --> rx_clock -- ck, ckb        v                      |
                               |            +--> rx_front <--- pad ----------+
                               +----------->|   (summing node, echo tap DAC,
                                            |    two slicers, offset trim)
                                            +--> rx_deserialiser --> rx_word[15:0] @ ck/8
```

## Results

Every figure below comes from ngspice runs of the schematics with estimated wire loads (no layout is
extracted yet). Runs **T**, **S** and **F** are the lane bench at tt, ss and ff
(`signoff sim signoff/lane.toml lane --corner C`), the same bench that `signoff run` runs at each corner
in CI: the block runs, the first-cut adaptation, then the transistor lane with the far end active and
silent and the DC hybrid run. **C** is the channel's own run (`python3 channel/measure.py`). Block
benches are named by their decks in `bench/blocks/`. Rows named by a bench alone come from
`signoff sim signoff/lane.toml BENCH --corner C`; `driver` is the driver bench (`bench/driver.py`). Runs T, S
and F predate the driver legs of 3u PMOS and 1.2u NMOS a slice and the replica without a MIM on rep, which
those rows include.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Transistor lane: errors of bits compared | 0 of 144 | 2 of 143 | 0 of 144 | 0 of at least 127 | T S F |
| Far eye at the slicer input, far end and own driver active | 191.6 mV | -13.5 mV | 170.7 mV | 60 mV min | T S F |
| Residual echo, far end silent, adapted codes | 11.9 mV | 49.9 mV | 10.6 mV | 40 mV max | T S F |
| One end's power over 2 Gb/s | 3.46 pJ/bit | 3.00 pJ/bit | 4.00 pJ/bit | 18 pJ/bit at tt | T S F |
| VTT at the even and odd sampling instants | 0.09 mV | 0.07 mV | 0.13 mV | 2 mV (design review) | T S F |
| Slicer input move with our data held high, then low | 7.4 mV | 4.1 mV | 7.5 mV | 2 mV (design review) | T S F |
| Far pulse: main cursor, signed ISI | 207.8, 4.1 mV | 226.4, 4.1 mV | 195.0, 4.0 mV | | T S F |
| Far pulse: main plus signed ISI against the step level | 0.07 mV | 0.19 mV | 0.04 mV | 1 mV (design review) | T S F |
| Echo cursor r0 at start codes, after adaptation | 60.0, -0.4 mV | 41.9, 2.8 mV | 77.4, -0.7 mV | | T S F |
| Balance and tap codes, first-cut adaptation | 6, -2 (1840 UI) | 9, -3 (896 UI) | 4, -3 (2512 UI) | 20,000 UI (model row) | T S F |
| Slicer offset at trim 32, even and odd | -0.4, +1.8 mV | not found | -2.3, -1.8 mV | | T S F |
| Sampling instant against the far pulse's peak, tt launch phase | -0.1 ps | +78.9 ps | -65.0 ps | | T S F |
| Lane bench CPU: block stage, lane stage | 11.0, 18.1 min | 9.5, 15.3 min | 10.6, 19.5 min | | T S F |
| Transistor lane deck, CPU for each simulated ns | 9.2 s | 7.7 s | 9.6 s | | T S F |
| Channel S21 at 1 GHz, 50 ohm and 180 fF at each end | -4.05 dB | | | -4.0 +-0.2 dB | C |
| Slicer decision and latch, 20 mV, even rising and falling | 412, 469 ps | no decision | 274, 312 ps | | `slicer_decision_*.sp` |
| Deserialiser capture after the odd shift, before the next even shift | 278, 222 ps | 397, 103 ps | 202, 298 ps | | `deserialiser_*.sp` |
| TX path: serial bit errors, setup slack of d to its mux window | 0 of 48, 806 ps | 0 of 48, 732 ps | 0 of 48, 859 ps | | `tx_path*.sp` |
| Calibration codes on the calibration legs (pull-up, pull-down) | 12, 11 | 19, 18 | 6, 6 | flip at the final code | `driver` |
| Driver after calibration, slope over vdd/2 +-25 mV (pull-up, pull-down) | 51.2, 51.6 ohm | 51.8, 52.6 ohm | 50.7, 51.2 ohm | 45 to 55 ohm | `driver` |
| Driver after calibration, chord from the rail to vdd/2 (pull-up, pull-down) | 50.6, 50.8 ohm | 50.8, 51.0 ohm | 50.4, 50.7 ohm | | `driver` |
| Calibration comparator threshold against its reference, hysteresis | +1, 0 mV | +1, 0 mV | +1, 0 mV | +-3 mV | `driver` |
| Driver code for 50 ohm, codes to spare to either end | 12 | 11 | 6 | 3 min | `driver_dc` |
| Pad edge 20 to 80 %, worst of rise, fall and a single UI | 36.8 ps | 41.9 ps | 34.1 ps | 60 ps max | `driver_tran` |
| Pad and ESD capacitance at vdd/2 | 179.8 fF | 182.6 fF | 177.1 fF | 170 to 190 fF | `pad_esd` |
| Rep capacitance over the pad's, data high and low | 0.29 to 0.37 | 0.29 to 0.37 | 0.29 to 0.35 | 0.225 to 0.275 | `hybrid_cap` |
| Balance code matching 58 and 125 ohm lines, with the summing branch | 22, 4 | 26, 6 | 19, 3 | 2 to 29 | `replica_dc` |

The slice holds 1493 transistors: 242 in the serialiser and 460 in the deserialiser, both built from a
transmission-gate flop without reset. At ss the slicers decide the lane's large signal but not a small
one, so the trim search finds no threshold there, and the sampling instant lies 79 ps late because the
forwarded clock is launched at the tt phase. The eye at the slicer input is closed at that instant, and
two bits of 143 are wrong. `doc/open_limits.rst` records the attempts, and `signoff/pending` lists every
row that is not met or not built. No low error rate is claimed from a transistor run: a run compares
about 144 bits, and ngspice adds no device noise in transient.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of
open items, `signoff/pending`. The Python packages that the benches and tests import are installed by
`make deps`, which both commands below run first.

Run the lane at the typical corner (block runs, adaptation, and the transistor lane, about 30 CPU
minutes):

    make lane

Run the tests and the sign-off of every configuration, then print the open items:

    make check

`make lane CORNER=ss` runs another corner. The block benches of each cell are in `bench/blocks/`. Those
of the driver, replica, hybrid capacitance and pad run under signoff at one corner, as
`signoff sim signoff/lane.toml driver_tran --corner ss`, and the others by hand with ngspice, with the
kit's `.spiceinit` beside them (see the design notes of each block).

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem schematics) |
| `spice/` | serialiser and deserialiser (transmission-gate flops and kit standard cells), and the levels tx, rx and slice |
| `channel/` | the package trace model, its generator and its S-parameter and pulse checks |
| `bench/` | the lane bench (`lane.py`), corner includes, block benches |
| `noonecho/` | PRBS, waveform reading, measurements and the first-cut adaptation |
| `signoff/` | the locked limits, the configuration and the open items |
| `doc/` | review table, design notes, plots |
| `tests/` | unit tests (`tests/cases/` holds inputs written for them) |
