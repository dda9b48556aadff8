# noonecho-lane

noonecho-lane is a simultaneous bidirectional die-to-die data slice for chiplets on an organic package,
in IHP SG13G2 1.2 V CMOS. Each package wire carries 2 Gb/s NRZ in both directions at once. Each end
removes its own transmitted signal by echo cancellation: a quarter-scale replica driver with a
balance-coded termination forms the hybrid, a resistive summing node subtracts the replica from the
pad, and one current-DAC tap removes the first post-cursor of what remains. Two half-rate StrongARM
slicers sample the summing node on the edges of a forwarded 1 GHz clock.

```
 word[15:0] --> tx_serialiser --> tx_mux4 --+--> tx_driver ----------- pad --+-- package trace (10 mm) -- far end
 @125 MHz      (16:4, kit cells)  (4:1)     |   (SST, pu/pd codes)   pad_esd |   with two neighbours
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
extracted yet). Runs: **B** is the lane bench's block stage at tt (`signoff sim signoff/lane.toml lane
--corner tt`, the stage that sign-off runs); **C** is the channel's own run (`python3 channel/measure.py`);
**L** is the lane stage at tt (`make lane`, that is `signoff sim -D lane_stages=all signoff/lane.toml lane --corner tt`); the block benches are named by their decks in `bench/blocks/`.

| Figure | Value at tt | Limit | Run |
|---|---|---|---|
| Channel S21 at 1 GHz, 50 ohm and 180 fF at each end | -4.05 dB | -4.0 +-0.2 dB | C |
| Far pulse at the slicer: main cursor, signed ISI | 207.8 mV, 4.1 mV | | B |
| Far pulse: main plus signed ISI against the step level | 0.07 mV | 1 mV (design review) | B |
| Echo cursor r0 at start codes (balance 16, tap 0) | 60.0 mV | | B |
| Echo cursors r0, r1, r2 after adaptation (balance 6, tap -2) | -0.4, -1.1, -1.4 mV | | B |
| First-cut adaptation converged | 1840 UI | 20,000 UI (model row) | B |
| Slicer offset at trim 32, even and odd | -0.8, +0.7 mV (nominal devices) | | B |
| Trim step, even and odd | 0.80, 0.68 mV a code | about 1 mV | B |
| Tap DAC range and step | +-64.3 mV, 1.9 to 2.3 mV a code | +-60 mV, about 2 mV | B |
| Driver impedance at codes 16/16 (pull-up, pull-down) | 50.3, 49.8 ohm | 45 to 55 ohm | `driver_dc_tt.sp` |
| Pad edge 20 to 80 % into 50 ohm and 180 fF | 32 ps | 60 ps (plan) | `driver_tran_tt.sp` |
| Forwarded clock to ck (rx_clock) | 222 ps (+88 ps at ss, -74 ps at ff) | +-25 ps spread (plan) | `rx_clock_spread.sp` |
| Transistor lane: errors of bits compared | 15 of 160 | 0 of at least 127 | L |
| Transistor lane: far eye, residual echo | 193.1 mV, 12.0 mV | 60 mV min, 40 mV max | L |
| Transistor lane: energy, one end | 3.81 pJ/bit | 18 pJ/bit | L |

The transistor lane deck (every block as transistors, PRBS7 sent while the far end sends PRBS15,
channel and neighbours) takes about 50 CPU minutes a corner, so sign-off runs the block stages alone
for now, and `make lane` runs the lane stage too. The lane does not carry data error-free yet (15 of
160 bits wrong at tt with an open eye); `doc/open_limits.rst` records the runs and the suspected cause. No low error rate is claimed from a transistor run: a run compares at
most about 144 bits, and ngspice adds no device noise in transient.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of
open items, `signoff/pending`.

Run the lane at the typical corner (block runs, adaptation, and the transistor lane):

    make lane

Run the tests and the sign-off of every configuration, then print the open items:

    make check

`make lane CORNER=ss` runs another corner. The block benches of each cell are in `bench/blocks/` and
run by hand with ngspice (see the design notes of each block).

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem schematics) |
| `spice/` | serialiser and deserialiser (kit standard cells), and the levels tx, rx and slice |
| `channel/` | the package trace model, its generator and its S-parameter and pulse checks |
| `bench/` | the lane bench (`lane.py`), corner includes, block benches |
| `noonecho/` | PRBS, waveform reading, measurements and the first-cut adaptation |
| `signoff/` | the locked limits, the configuration and the open items |
| `doc/` | review table, design notes, plots |
| `tests/` | unit tests (`tests/cases/` holds inputs written for them) |
