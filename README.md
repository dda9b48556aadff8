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
         tx_mux4 (one UI later) --> tap_predrive --> tap_data                |
                                                      |                      |
  forwarded clock wire --> rx_clock -- ck, ckb        v                      |
                               |            +--> rx_front <--- pad ----------+
                               +----------->|   (summing node, echo tap DAC,
                                            |    two slicers, trims, latches)
                                            +--> rx_deserialiser --> rx_word[15:0] @ ck/8
```

## Results

The receive front end, rx_front, is drawn: `layout/rx_front.tcl` places the kit's devices with
Magic's generators and wires them on its own tracks, and the layout passes the kit's DRC and LVS in
`signoff run signoff/rx_front.toml`. Its extraction (wiring capacitance only, with parallel fingers
merged into multiplied devices) stands in for the schematic in every bench of the lane configuration.
Every other block is simulated from its schematic with estimated wire loads, and rows marked model
come from the real-number model.

Runs **T**, **S** and **F** are the lane bench at tt, ss and ff (`make lane CORNER=C`, that is
`signoff sim signoff/lane.toml lane --corner C`), the bench that `signoff run` runs at each corner:
the block runs, the training logic of both ends on the model at that corner's parameters, and then the
transistor lane at the codes that the logic found for end A, lane 0, with the far end active (11
words) and silent (6 words), and the DC hybrid run. The model bench at tt on the final sources printed
the same model figures and codes as run T. **C** is the channel's own run (`python3
channel/measure.py`). Rows named by a bench come from `signoff sim signoff/lane.toml BENCH --corner C`,
or from `signoff/rx_front.toml` where that is named; the block decks' rows are from their runs after
their cost was cut (`signoff sim signoff/lane.toml BENCH`, every corner).

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Transistor lane: errors of bits compared | 0 of 136 | 0 of 137 | 0 of 138 | 0 of at least 127 | extracted rx_front, T S F |
| Far eye at the slicer input, far end and own driver active | 158.9 mV | 108.2 mV | 127.3 mV | 60 mV min | extracted rx_front, T S F |
| Residual echo, far end silent, trained codes | 10.7 mV | 21.5 mV | 12.0 mV | 40 mV max | extracted rx_front, T S F |
| One end's power over 2 Gb/s | 5.35 pJ/bit | 4.84 pJ/bit | 6.17 pJ/bit | 18 pJ/bit at tt | extracted rx_front, T S F |
| Model eye against the transistor eye (model's replay) | 5.6 % (167.8 mV) | 47.2 % (159.2 mV) | 35.3 % (172.3 mV) | 20 % max | model and extracted rx_front, T S F |
| Canceller converged, worst lane of end A | 9680 UI | 9008 UI | 10580 UI | 20,000 UI max | model, T S F |
| Margin at 1e-12, 2 mV rms noise, 15 ps rms jitter, worst of -30, 0, +30 ps skew, worst linked lane | 37.8 mV | 33.4 mV | 43.1 mV | 20 mV min | model (estimate), T S F |
| Lanes of either end that did not link on the model | 0 | 0 | 0 | 0 (own row) | model, T S F |
| 2.5 Gb/s lane (stretch): errors of bits compared, far eye, model margin | 0 of 132, 136.4 mV, -25.5 mV | | | 0 errors, gates nothing | extracted rx_front and model, `signoff sim signoff/lane.toml lane25 --corner tt` (21 CPU min) |
| Trained codes of end A lane 0: pu, pd, balance, tap, trims, rx phase, tx phase | 12, 11, 6, 0, 31/31, 11, 14 | 20, 19, 9, 0, 29/33, 20, 15 | 6, 6, 4, 0, 31/31, 17, 15 | | model, T S F |
| Sampling instant against the far eye's centre | -12.5 ps | -50.0 ps | -18.8 ps | 25 ps (own row) | extracted rx_front, T S F |
| Our pad edge to the next sampling instant | 174 ps | 207 ps | 283 ps | 200 ps min (own row) | extracted rx_front, T S F |
| Slicer input move with our data held high, then low | 2.7 mV | 0.2 mV | 3.0 mV | 2 mV (own row) | extracted rx_front, T S F |
| Far pulse: main cursor, main plus signed ISI against the step | 173.0 mV, 0.02 mV | 166.1 mV, 0.03 mV | 180.7 mV, 0.01 mV | 1 mV (own row) | extracted rx_front, T S F |
| Echo cursor r0 at balance 16, at the trained balance | 51.6, -0.7 mV | 34.8, 2.1 mV | 68.5, -1.0 mV | | extracted rx_front, T S F |
| Energy from the block runs (TX side, clock receiver) against the lane | 4.93 against 5.35 pJ/bit | 4.25 against 4.84 | 5.61 against 6.17 | | extracted rx_front, T S F |
| Lane bench CPU: block runs, model, transistor lane (three corners at once, beside other runs) | 6.4, 0.0, 17.0 min | 6.8, 0.0, 16.2 min | 7.9, 0.0, 20.9 min | | T S F |
| Transistor lane deck, CPU for each simulated ns (as above) | 7.9 s | 7.4 s | 9.3 s | | T S F |
| Logic bench: failed checks, outputs unknown after reset, failing calibration flagged (13 cases; 2.4 CPU min to build, 1.4 to run) | 0, 0, 1 | | | 0, 0, 1 | model, `make logic` |
| Both ends' bundles of 8 lanes trained, lane by lane, from reset | 622 us | | | | model at fixed tt parameters, `make logic` (nominal case) |
| Logic of 8 lanes: flops, cells after synthesis | 2,783, 15,469 | | | | yosys with read_slang and abc on the typical 1.2 V Liberty |
| Logic of 8 lanes in the stock flow after global routing: cells, worst setup and hold slack at the slow and fast Liberty with a 5 % derate (16.5 CPU min, one thread) | 19,917, 0.096 ns, 0.107 ns | | | 20,000 (own row), 0 ns, 0 ns | global-route parasitics, `make flow STAGE=grt` |
| Routing violations of the logic after detailed routing | not measured for 8 lanes: 7,173 left by the router's first pass (35.2 CPU min) | | | 0 | `make flow STAGE=route`, stopped; see `doc/open_limits.rst` |
| Channel S21 at 1 GHz, 50 ohm and 180 fF at each end | -4.03 dB | | | -4.0 +-0.2 dB | C |
| rx phase code range, largest step, ck to ckb skew | 403 ps, 14.5 ps, 7.7 ps | 498 ps, 19.2 ps, 9.9 ps | 312 ps, 10.8 ps, 5.7 ps | 300 ps min, 20 ps, 15 ps | schematic, `rx_clock` |
| tx phase code range, largest step | 405 ps, 15.3 ps | 522 ps, 19.1 ps | 308 ps, 13.2 ps | 300 ps min, 20 ps | schematic, `tx_clock` |
| Slicer decision and latch, +-5 mV | 412 ps | 619 ps | 292 ps | 300 ps (own row) | extracted rx_front, `slicer_decision` |
| Slicer thresholds at mid trim, decision deck | 1.6, 1.6 mV | -0.3, 3.4 mV | 1.6, 1.6 mV | | extracted rx_front, `slicer_decision` |
| Slicer offset after trim, mismatch samples, worst (30 at tt, 10 at ss) | 1.56 mV | 4.06 mV | | 12 mV max | extracted rx_front, `signoff sim signoff/lane.toml slicer` (38 CPU min) |
| Slicer trim range, smaller side | 43.5 mV | 34.5 mV | 58.5 mV | 30 mV min (own row) | extracted rx_front, T S F |
| Kickback left at the other slicer's sampling instant | 0.11 mV | 0.15 mV | 0.15 mV | 1 mV (own row) | extracted rx_front, `slicer_kickback` |
| Tap settled after the tap_data edge | 110 ps | 135 ps | 95 ps | 150 ps | extracted rx_front, `rx_front_tap` and `signoff/rx_front.toml` |
| Tap full scale, steering gates' lowest crossing | 65.7 mV, 0.91 V | 69.6 mV, 0.88 V | 62.2 mV, 0.97 V | 55 mV min, 0.8 V min (own rows) | extracted rx_front, `rx_front_tap` |
| Summing node time constant | 15.5 ps | 17.0 ps | 14.2 ps | 40 ps (own row) | extracted rx_front, `rx_front_tau` |
| Driver after calibration, slope over vdd/2 +-25 mV (pull-up, pull-down) | 51.2, 51.6 ohm | 51.8, 52.6 ohm | 50.7, 51.2 ohm | 45 to 55 ohm | schematic, `driver` |
| Pad edge 20 to 80 % | 37.1 ps | 42.4 ps | 34.4 ps | 60 ps (own row) | schematic, `driver_tran` |
| Rep capacitance over the pad's | 0.29 to 0.37 | 0.29 to 0.37 | 0.29 to 0.35 | 0.225 to 0.275 (own row) | schematic, `hybrid_cap` |

The drawn rx_front is 123 by 135 um. It holds 552 transistor fingers (the schematic's 537 with their
multipliers, the widest split into fingers of 3 um or less, and a dummy on each side of each input
pair) and 30 rppd segments, with 922 fF of extracted wiring. Its fingers are merged into 139
multiplied devices for simulation, so the slice simulates 1475 devices (1474 in its schematics,
counted after `make netlist layout`). sum_p and sum_n carry 10.6 and 11.9 fF of wire, against the
15 fF that the schematic's benches had assumed. The lane is error-free on it at every corner. The wire on the
slicers' latch nodes, about 9 fF each, makes them decide +-5 mV in 412 ps at tt instead of the
schematic's 286 ps; the larger signals of the lane are decided in time, and
`doc/open_limits.rst` records the attempts. The model agrees with the transistor eye at tt (5.6 %)
but reads 35 to 47 % high at ff and ss, and the lane samples 50 ps before the far eye's centre at ss.
The design review traced the gap to the tap's switching transient at the sampling instant and to the
bench's neighbours, which the model's replay leaves out; `signoff/pending` lists every row that is
not met. The channel's resistance comes from a current solve of its cross-section (see
`channel/README.rst`), and the figures above are on that channel. The 2.5 Gb/s lane is error-free
at tt on transistors, while the model's margin there is negative. No low error rate is claimed from
a transistor run: a run compares about 140 bits, and
ngspice adds no device noise in transient. The margin is the model's estimate at 1e-12 with the
noise and jitter above. The logic bench closes both ends' training logic of 8 lanes around the
model, and all 13 of its cases pass (`make logic`: 0 failed checks, 0 unknown outputs after reset,
the calibration failure flagged). Its training cases run in Verilator and its reset test in Icarus.

The datasheet (`doc/datasheet.rst`) gathers the ports, registers, training, results, energy and
simulation cost.

![rx_front layout](doc/rx_front_layout.png)
![eye at ss](doc/eye_ss.png)
![training trace](doc/training_trace.png)
![bathtub at ss](doc/bathtub_ss.png)

## Training logic

The logic of one end (`rtl/`, top `noonecho_logic`, 125 MHz word clock) serves 8 lanes with one
training engine. The engine trains the lanes one after another, in the same order at both ends, while
the other lanes idle, so no lane's trim or adaptation sees a neighbour's crosstalk. When every lane
has had its attempt, the trained lanes enter the link together. A lane that later drops out of the
link is retrained alone while the others stay in it. A lane that fails keeps its cause in its status
register and is tried again from calibration after 256 words. Both ends stay on a failing lane for
8,192 words before it is set aside, and set-aside lanes are tried again once the rest is trained.
`role` is a static strap that picks which end trains first and which PRBS each end sends.

| Address | Register | Bits |
|---|---|---|
| 0x00 | control | 0 enable (reset 1), 1 restart training of the whole bundle (write 1) |
| 0x04 | engine, read only | 4:0 engine step, 10:8 lane in training, 31:24 echo lag found |
| 0x10 + 8 l | status of lane l, read only | 4:0 state, 11:8 cause, 12 link up, 13 PRBS7 lock, 14 PRBS15 lock |
| 0x11 + 8 l | codes of lane l | 4:0 pu, 9:5 pd, 16:10 balance, 17 tap sign, 22:18 tap, 24 idle (read: the driver's idle; write: idle while held) |
| 0x12 + 8 l | codes of lane l | 5:0 trim_even, 13:8 trim_odd, 21:16 rx phase, 29:24 tx phase |
| 0x13 + 8 l | errors of lane l, read only | 15:0 bit errors of the far PRBS in link, saturating |
| 0x14 + 8 l | hold of lane l | 0 hold: the lane's codes and idle stay as written, and the engine leaves the lane |

Read data follows its address by one clock. A write to a code register sets the code one clock later. The engine overwrites the codes of the lane it
trains unless that lane's hold bit is set. The causes are 1 calibration range (a ZQ pin open or
shorted), 2 no forwarded clock, 3 far end active, 4 trim range, 5 no eye, 6 alignment, 7 echo range,
8 link lost and 9 time-out.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the
list of open items, `signoff/pending`. The Python packages that the benches and tests import are
installed by `make deps`, which both commands below run first, together with `make layout`, which
draws rx_front and extracts it.

Run the lane at the typical corner (block runs, training on the model, and the transistor lane, about
24 CPU minutes):

    make lane

The run prints little until it ends. Its progress and every figure are written to the run folder's
`command.log` (`build/signoff/lane-tt/spec/lane/tt/command.log` for `make lane`), and the table of rows
to `build/signoff/lane-tt/spec/table.md`. `signoff sim` exits 1 when a printed figure misses its row,
so `make lane` ends with a make error while a row of the lane bench is open (`signoff/pending` lists
them); the figures are written all the same.

Run the tests and the sign-off of every configuration, then print the open items:

    make check

`make lane CORNER=ss` runs another corner, `make logic` runs the logic bench, and `make plots` redraws
the plots from the runs of `make lane` at tt and ss. The block decks in `bench/blocks/` run under
signoff at one corner, as `signoff sim signoff/lane.toml driver_tran --corner ss`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem schematics) |
| `layout/` | rx_front's layout script (Magic), the GDS marks Magic leaves out, the finger merge of its extraction, the layout plot |
| `spice/` | serialiser and deserialiser (transmission-gate flops and kit standard cells), and the levels tx, rx and slice |
| `rtl/` | training logic of 8 lanes with one shared training engine (SystemVerilog) |
| `flow/` | the logic through the kit's stock OpenROAD flow: configuration, constraints, hooks, the run and its measurement |
| `model/` | real-number model of both ends (SystemVerilog), its bench, replay and plots |
| `channel/` | the package trace model, its generator and its S-parameter and pulse checks |
| `bench/` | the bench script of the slice (`lane.py`: lane, model, driver and slicer benches), the logic bench, block decks |
| `noonecho/` | PRBS, waveform reading, measurements, the model's parameters and runner, the energy budget |
| `signoff/` | the locked limits, the configurations of the lane and of the drawn rx_front, and the open items |
| `doc/` | datasheet, review table, design notes, open limits, plots |
| `tests/` | unit tests (`tests/cases/` holds inputs written for them) |
