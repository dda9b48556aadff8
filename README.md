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

Every figure below comes from ngspice runs of the schematics with estimated wire loads, or from the
real-number model where the row says so (no layout is extracted yet). Runs **T**, **S** and **F** are
the lane bench at tt, ss and ff (`signoff sim signoff/lane.toml lane --corner C`), the bench that
`signoff run` runs at each corner: the block runs, the training logic of both ends on the model at
that corner's parameters, and then the transistor lane at the codes that the logic found for end A,
lane 0, with the far end active (11 words) and silent (6 words), and the DC hybrid run. **M** is the
model bench at tt (`signoff sim signoff/lane.toml model --corner tt`), run after the first end's
hand-over wait was lengthened (see the design notes); T ran before that change, which moves no trained
code of lane 0. **C** is the channel's own run (`python3 channel/measure.py`). Rows named by a bench come from
`signoff sim signoff/lane.toml BENCH --corner C`.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Transistor lane: errors of bits compared | 0 of 132 | 0 of 137 | 0 of 138 | 0 of at least 127 | schematic, T S F |
| Far eye at the slicer input, far end and own driver active | 159.8 mV | 94.6 mV | 124.7 mV | 60 mV min | schematic, T S F |
| Residual echo, far end silent, trained codes | 10.9 mV | 23.9 mV | 12.1 mV | 40 mV max | schematic, T S F |
| One end's power over 2 Gb/s | 5.33 pJ/bit | 4.79 pJ/bit | 6.11 pJ/bit | 18 pJ/bit at tt | schematic, T S F |
| Model eye against the transistor eye (model's replay) | 3.8 % (165.8 mV) | 65.2 % (156.4 mV) | 35.2 % (168.6 mV) | 20 % max | model and schematic, T S F |
| Canceller converged | 8288 UI | 11940 UI | 8864 UI | 20,000 UI max | model, T S F |
| Margin at 1e-12, 2 mV rms noise, 15 ps rms jitter, worst of -30, 0, +30 ps skew, worst linked lane | 43.5 mV | 34.9 mV | 41.7 mV | 20 mV min | model (estimate), T S F |
| Lanes of either end that did not link on the model | 0 (1 in T) | 0 | 0 | 0 (own row) | model, M S F |
| Trained codes: pu, pd, balance, tap, trims, rx phase, tx phase | 13, 12, 6, -1, 31/30, 11, 14 | 20, 19, 9, -1, 31/31, 20, 15 | 6, 6, 4, -1, 31/31, 16, 15 | | model, T S F |
| Sampling instant against the far eye's centre | -12.5 ps | -62.5 ps | -43.8 ps | 25 ps (own row) | schematic, T S F |
| Our pad edge to the next sampling instant | 172 ps | 204 ps | 269 ps | 200 ps min (own row) | schematic, T S F |
| Slicer input move with our data held high, then low | 6.3 mV | 3.2 mV | 6.7 mV | 2 mV (own row) | schematic, T S F |
| Far pulse: main cursor, main plus signed ISI against the step | 174.9 mV, 0.01 mV | 167.9 mV, 0.03 mV | 182.7 mV, 0.01 mV | 1 mV (own row) | schematic, T S F |
| Echo cursor r0 at balance 16, at the trained balance | 51.8, -0.7 mV | 34.9, 2.1 mV | 68.7, -0.9 mV | | schematic, T S F |
| Energy from the block runs (TX side, clock receiver) against the lane | 4.93 against 5.33 pJ/bit | 4.25 against 4.79 | 5.61 against 6.11 | | schematic, T S F |
| Lane bench CPU: blocks, model, transistor lane | 4.3, 4.9, 12.1 min (model 1.9 min in M) | 4.7, 2.4, 11.0 min | 5.4, 2.2, 12.9 min | | T S F |
| Transistor lane deck, CPU for each simulated ns | 5.5 s | 5.2 s | 5.8 s | | T S F |
| Logic bench: failed checks, outputs unknown after reset, failing calibration flagged (19.6 CPU min) | 0, 0, 1 | | | 0, 0, 1 | model, `make logic` |
| Channel S21 at 1 GHz, 50 ohm and 180 fF at each end | -4.05 dB | | | -4.0 +-0.2 dB | C |
| rx phase code range, largest step, ck to ckb skew | 403 ps, 14.5 ps, 7.8 ps | 498 ps, 19.2 ps, 10.1 ps | 312 ps, 10.7 ps, 6.0 ps | 300 ps min, 20 ps, 15 ps | schematic, `rx_clock` |
| tx phase code range, largest step | 406 ps, 15.4 ps | 523 ps, 19.1 ps | 308 ps, 13.2 ps | 300 ps min, 20 ps | schematic, `tx_clock` |
| Slicer decision and latch, +-5 mV | 286 ps | 399 ps | 206 ps | 300 ps (own row) | schematic, `slicer_decision` |
| Slicer offset after trim, 30 mismatch samples, worst | 2.2 mV | 3.4 mV | | 12 mV max | schematic, `slicer` |
| Slicer trim range, smaller side (nominal run) | 44.6 mV | 35.6 mV | 55.4 mV | 30 mV min (own row) | schematic, `slicer` |
| Tap settled after the tap_data edge | 117 ps | 145 ps | 101 ps | 150 ps (own row) | schematic, `rx_front_tap` |
| Driver after calibration, slope over vdd/2 +-25 mV (pull-up, pull-down) | 51.2, 51.6 ohm | 51.8, 52.6 ohm | 50.7, 51.2 ohm | 45 to 55 ohm | schematic, `driver` |
| Pad edge 20 to 80 % | 36.8 ps | 41.9 ps | 34.1 ps | 60 ps (own row) | schematic, `driver_tran` |
| Rep capacitance over the pad's | 0.29 to 0.37 | 0.29 to 0.37 | 0.29 to 0.35 | 0.225 to 0.275 (own row) | schematic, `hybrid_cap` |

The slice holds 1493 transistors (counted after `make netlist`). At ss the transistor lane is now
error-free: the slicers' common mode is lifted to 4/7 of vdd, each slicer has a trim pair on its own
tail, and the trained rx and tx phase codes place the sampling instant and our own edges. The model
agrees with the transistor eye at tt but reads 35 to 65 % high at ss and ff, and the lane samples
44 to 62 ps before the far eye's centre there, so the model misses something that the transistor
lane has at those corners; `doc/open_limits.rst` records it with the other unmet rows, and
`signoff/pending` lists every row that is not met or not built. No low error rate is claimed from a
transistor run: a run compares about 135 bits, and ngspice adds no device noise in transient. The
margin is the model's estimate at 1e-12 with the noise and jitter above. The logic bench closes both
ends' training logic of 8 lanes around the model, and all its cases pass (`make logic`: 0 failed
checks, 0 unknown outputs after reset, the calibration failure flagged; 20.9 CPU minutes).

![eye at ss](doc/eye_ss.png)
![training trace](doc/training_trace.png)
![bathtub at ss](doc/bathtub_ss.png)

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, xschem, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the
list of open items, `signoff/pending`. The Python packages that the benches and tests import are
installed by `make deps`, which both commands below run first.

Run the lane at the typical corner (block runs, training on the model, and the transistor lane, about
21 CPU minutes):

    make lane

Run the tests and the sign-off of every configuration, then print the open items:

    make check

`make lane CORNER=ss` runs another corner, `make logic` runs the logic bench, and `make plots` redraws
the plots from the runs of `make lane` at tt and ss. The block decks in `bench/blocks/` run under
signoff at one corner, as `signoff sim signoff/lane.toml driver_tran --corner ss`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem schematics) |
| `spice/` | serialiser and deserialiser (transmission-gate flops and kit standard cells), and the levels tx, rx and slice |
| `rtl/` | training logic of 8 lanes (SystemVerilog) |
| `model/` | real-number model of both ends (SystemVerilog), its bench, replay and plots |
| `channel/` | the package trace model, its generator and its S-parameter and pulse checks |
| `bench/` | the bench script of the slice (`lane.py`: lane, model, driver and slicer benches), the logic bench, block decks |
| `noonecho/` | PRBS, waveform reading, measurements, the model's parameters and runner, the energy budget |
| `signoff/` | the locked limits, the configuration and the open items |
| `doc/` | review table, design notes, plots |
| `tests/` | unit tests (`tests/cases/` holds inputs written for them) |
