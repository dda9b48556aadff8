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

Run **CI** is the clean-clone CI run of commit 93c73ec (`bash .ci/run`), whose `signoff run` ran
every bench below at tt, ss and ff. Its lane bench (the same as `make lane CORNER=C`, that is
`signoff sim signoff/lane.toml lane --corner C`) runs the block runs, the training logic of both
ends on the model at that corner's parameters, and then the transistor lane at the codes that the
logic found for end A, lane 0, with the far end active (11 words) and silent (6 words), and the DC
hybrid run. Its lane25 bench does the same at 2.5 Gb/s and tt without the silent run. **C** is the
channel's own run (`python3 channel/measure.py`). Block rows come from the block decks of the same
run, or from `signoff/rx_front.toml` where that is named.

Every bench launches the forwarded clock at one phase, chosen on the model: at the bench sources (both
behind 50 ohm) the forwarded clock's edges lead the far data's edges by 62.4 ps at every corner. The
trained codes and the rows of the sampling instant and the lanes linked are figures at that launch.
The margin row takes the worst lane of both ends over three trainings on the model: at that launch
with the sampling instant shifted by -30, 0 and +30 ps after training, and trained afresh with the
forwarded clock 30 ps early and 30 ps late. In these three trainings the far data keeps its phase
against the forwarded clock whatever the far tx code, which is not the slice's arrangement, so the
specification's margin row is not met in the slice's arrangement. A fourth training has each end
forward the clock from its own clock source, as the slice requires, so that a far lane's tx code moves
the far data. The phase of one end's clock source against the other's is not fixed, so the model bench
trains in that arrangement at sixteen phases of the two clock sources 31.25 ps apart, each at the
bench's launch and with the clock 30 ps early and late. In it the neighbours are lanes of the slice
too: ours edge at their tx codes, and the far ones move with theirs. Every lane links at each of the
sixteen phases tried, and the margin falls short of 20 mV at ff for some of them.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Transistor lane: errors of bits compared | 0 of 132 | 0 of 135 | 0 of 146 | 0 of at least 127 | extracted rx_front, CI |
| Far eye at the slicer input, far end and own driver active | 153.0 mV | 142.4 mV | 138.4 mV | 60 mV min | extracted rx_front, CI |
| Residual echo, far end silent, trained codes | 11.3 mV | 9.6 mV | 11.5 mV | 40 mV max | extracted rx_front, CI |
| One end's power over 2 Gb/s | 6.01 pJ/bit | 5.35 pJ/bit | 6.90 pJ/bit | 18 pJ/bit at tt | extracted rx_front, CI |
| Model eye against the transistor eye (model's replay) | 4.0 % (159.2 mV) | 4.7 % (149.1 mV) | 1.7 % (140.8 mV) | 20 % max | model and extracted rx_front, CI |
| Model's replay of the silent run against the lane's silent echo | 26.2 % | 36.8 % | 17.6 % | 20 % (own row) | model and extracted rx_front, CI |
| Canceller converged, worst lane of end A | 9904 UI | 12590 UI | 13940 UI | 20,000 UI max | model, CI |
| Margin at 1e-12, 2 mV rms noise, 15 ps rms jitter, worst lane of both ends: -30, 0 and +30 ps after training at the bench's launch, and trained with the clock 30 ps early and late; far data fixed against the forwarded clock (not the slice's arrangement) | 39.9 mV | 41.3 mV | 24.7 mV | 20 mV min | model (estimate), CI |
| Lanes of either end that did not link on the model: at the bench's launch; trained with the clock 30 ps early or late; far data fixed against the forwarded clock (not the slice's arrangement) | 0; 0 | 0; 0 | 0; 0 | 0 (own rows) | model, CI |
| Clock from each end's own clock source, worst of sixteen phases of the two clock sources, each trained at the bench's launch and with the clock 30 ps early and late: lanes not linked, margin (worst lane of both ends, +-30 ps after training at the bench's launch) | 0, 27.2 mV | 0, 33.9 mV | 0, -2.0 mV | 0, 20 mV (own rows) | model (estimate), CI |
| 2.5 Gb/s lane (stretch): errors of bits compared, far eye, model margin | 0 of 131, 138.2 mV, -129.8 mV | | | 0 errors, gates nothing | extracted rx_front and model, CI lane25 (10.5 CPU min) |
| Trained codes of end A lane 0: pu, pd, balance (of 128), tap, trims, rx phase, tx phase (of 64) | 12, 11, 22, -1, 30/31, 9, 34 | 20, 19, 36, -1, 29/33, 38, 41 | 6, 6, 16, 1, 30/31, 31, 17 | | model, CI |
| Sampling instant against the far eye's centre, lane's eye scan | +31.25 ps | +6.25 ps | -75.0 ps | 25 ps (own row) | extracted rx_front, CI |
| The model's sampling instant against the far pulse's centre | +31.5 ps | +17.1 ps | -45.1 ps | 25 ps (own row) | model, CI |
| Our pad edge to the next sampling instant | 272.2 ps | 219.3 ps | 164.9 ps | 200 ps min (own row) | extracted rx_front, CI |
| tap_data edge to the next sampling instant | 294.3 ps | 227.4 ps | 202.5 ps | 200 ps min (own row) | extracted rx_front, CI |
| Slicer input move with our data held high, then low | 2.33 mV | 1.77 mV | 2.93 mV | 2 mV (own row) | extracted rx_front, CI |
| Far pulse: main cursor, signed ISI | 173.0 mV, 1.64 mV | 166.4 mV, 1.58 mV | 180.6 mV, 1.70 mV | | extracted rx_front, CI |
| Echo cursor r0 at balance 64, at the trained balance | 56.8, -0.7 mV | 29.8, -0.4 mV | 82.0, 4.4 mV | | extracted rx_front, CI |
| Energy from the block runs (TX side, clock receiver) against the lane | 5.57 against 6.01 pJ/bit | 4.70 against 5.35 | 6.67 against 6.90 | | extracted rx_front, CI |
| Lane bench CPU: block runs, transistor lane (three corners at once, beside other runs) | 3.4, 14.2 min | 3.2, 9.7 min | 3.7, 11.6 min | | CI |
| Transistor lane deck, CPU for each simulated ns (as above) | 6.0 s | 4.6 s | 5.2 s | | CI |
| Logic bench: failed checks, listed misses, outputs unknown after reset, failing calibration flagged (16 cases) | 0, 16 (phase_cut), 0, 1 | | | 0, -, 0, 1 | model, CI (`make logic`) |
| Both ends' bundles of 8 lanes trained, lane by lane, from reset | 910 us | | | | model at fixed tt parameters, `make logic` (nominal case) |
| Logic of 8 lanes in the stock flow after global routing: cells, worst setup and hold slack at the slow and fast Liberty with a 5 % derate (7.2 CPU min, one thread) | 19,666, 0.016 ns, 0.101 ns | | | 20,000 (own row), 0 ns, 0 ns | global-route parasitics, CI (`make flow STAGE=grt`) |
| Routing violations of the logic after detailed routing | not measured for 8 lanes: 7,173 left by the router's first pass (35.2 CPU min) | | | 0 | `make flow STAGE=route`, stopped; see `doc/open_limits.rst` |
| Channel S21 at 1 GHz, 50 ohm and 180 fF at each end | -4.03 dB | | | -4.0 +-0.2 dB | C |
| rx phase code range, largest step, ck to ckb skew, duty error | 400.3 ps, 12.5 ps, 7.8 ps, 4.6 ps | 512.3 ps, 17.2 ps, 10.1 ps, 13.5 ps | 302.1 ps, 9.5 ps, 5.8 ps, 7.0 ps | 650 ps min, 20 ps, 15 ps, 15 ps | schematic, CI `rx_clock` |
| rx_clock at slow and cold (ss, 1.14 V, -40 C): duty error, largest step | 12.3 ps, 17.1 ps | | | 15 ps, 20 ps (own rows) | schematic, CI `rx_clock` |
| tx phase code range, largest step | 800.9 ps, 19.2 ps | 938.0 ps, 21.4 ps | 656.9 ps, 18.1 ps | 650 ps min, 20 ps | schematic, CI `tx_clock` |
| tx phase line at slow and cold (ss, 1.14 V, -40 C): largest step | 23.2 ps | | | 20 ps (own row) | schematic, CI `tx_clock` |
| Widest error of a UI at the TX mux output, phase code 32 | 5.3 ps | 5.1 ps | 5.3 ps | 20 ps (own row) | schematic, CI `tx_path` |
| tap_data edge against our pad edge | -18.7 ps | +28.0 ps | -37.8 ps | 40 ps (own row) | extracted rx_front, CI `tap_timing` |
| Slicer decision and latch, +-5 mV | 354.5 ps | 518.7 ps | 247.9 ps | 300 ps (own row) | extracted rx_front, CI `slicer_decision` |
| Slicer offset after trim, mismatch samples, worst (30 at tt, 10 at ss) | 2.19 mV | 2.81 mV | | 12 mV max | extracted rx_front, CI `slicer` (15.5 CPU min) |
| Slicer trim range, smaller side | 43.5 mV | 34.5 mV | 58.5 mV | 30 mV min (own row) | extracted rx_front, CI |
| Kickback left at the other slicer's sampling instant | 0.69 mV | 0.40 mV | 0.58 mV | 1 mV (own row) | extracted rx_front, CI `slicer_kickback` |
| Tap settled after the tap_data edge | 109 ps | 135 ps | 96 ps | 150 ps | extracted rx_front, CI `rx_front_tap` |
| Tap full scale, steering gates' lowest crossing | 65.7 mV, 0.88 V | 69.6 mV, 0.85 V | 62.2 mV, 0.94 V | 55 mV min, 0.8 V min (own rows) | extracted rx_front, CI `rx_front_tap` |
| Summing node time constant | 15.8 ps | 17.4 ps | 14.4 ps | 40 ps (own row) | extracted rx_front, CI `rx_front_tau` |
| Driver after calibration, slope over vdd/2 +-25 mV (pull-up, pull-down) | 51.2, 51.6 ohm | 51.8, 52.6 ohm | 50.7, 51.2 ohm | 45 to 55 ohm | schematic, CI `driver` |
| Pad edge 20 to 80 % | 34.5 ps | 39.9 ps | 31.6 ps | 60 ps (own row) | schematic, CI `driver_tran` |
| Balance codes for 125 and 58 ohm lines (loaded) | 16 | 25 | 11 | 8 to 119 (own row) | schematic, CI `replica_dc` |
| Rep capacitance over the pad's at codes 8, 64 and 119, both data states (the row reads the last of the six) | 0.241 to 0.261 | 0.252 to 0.273 | 0.229 to 0.261 | 0.225 to 0.275 (own row) | schematic, CI `hybrid_cap` |

The drawn rx_front is 131 multiplied devices for simulation (its extraction's fingers merged), and
the slice simulates 1465 devices (counted after `make netlist layout`). Each slicer drives a
set-reset latch that holds its decision through the precharge, and each slicer's latch core is drawn
by hand; the extraction still decides +-5 mV in 355 ps at tt and 519 ps at ss, against the
schematic's 266 and 367 ps, while the larger signals of the lane are decided in time. The tap_data
edge now follows our pad edge through a copy of the driver's predrive, and the model carries the
tap's switching waveform and the bench's neighbours, so the model's eye agrees with the lane within
5 % at every corner. The phase codes have 6 bits and the balance code 7. The replica's rise meets the
pad's fall within 4 ps at every corner, so no spike of our own echo is left at our edges, and the tx
sweep finds our edge by where the echo of the bit before still outweighs ours; a sweep that sees no
such edge takes the alignment's lag one bit earlier and sweeps again. The rx line's range (302 ps
at ff) is still shorter than the eye plus the clock path's spread. Where it holds the far crossing
and not the eye's centre, the rx sweep takes the two runs at its ends as one eye, as if the range
held one UI, which leaves the sample short of the eye's centre where the range is shorter than a UI:
the lane samples 31 ps late at tt and 75 ps early at ff (where every code passes). A delay-locked line with a phase interpolator over one clock period, the
search on that circle of codes and a model that trains at any launch phase are built, but the
interpolator misses its step, duty and tap-spacing rows, so they are held back in the history of
the main branch (`doc/design_notes.rst`, Interpolator held back). tx_clock's duty error moved our
edges by up to 25 ps at ss, and its retuned stages keep each UI within 5.3 ps of 500 ps at code 32
(CI) and within 18.0 ps at its worst code (hand copies of the `tx_path` deck at ss). `signoff/pending` lists every row that is not met, among them the clock-source margin at ff, through which the specification's margin row is not met in the slice's arrangement of each end forwarding its own clock, and `doc/open_limits.rst`
records the attempts. The 2.5 Gb/s lane is error-free at tt on transistors, while the model's margin
there is negative. No low error rate is claimed from a transistor run: a run compares about 140 bits,
and ngspice adds no device noise in transient. The margin is the model's estimate at 1e-12 with the
noise and jitter above. The logic bench closes both ends' training logic of 8 lanes around the model,
and 15 of its 16 cases pass; phase_cut, whose eye's centre leaves one crossing inside the rx range, is
a listed miss: its tables span 1.67 UI, for which taking the two cut runs as one eye is wrong. Its training cases run in Verilator and its reset test in Icarus.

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
Each end forwards the clock from its own clock source, so a far lane's tx phase code moves the far
data against our sampling clock. Once an end's tx phase is final it goes quiet and sends a final
burst, on which the other end centres its rx phase again, and the first end then adapts its echo
once more at its new sampling instant. The second end's tx code thereby also moves the first end's
sample against the first end's own edge, so where the second end's widest tx run is cut by the range
it takes the code halfway between the middle code and a quarter UI past its own edge, and both ends
sample about as far from their own edges. While an end waits for the far end's final burst it listens
on two rx codes 0.3 to 0.65 UI apart, so that it does not take a far echo adaptation on its own
code's crossing for the far end's quiet gap.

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
18 CPU minutes in run CI):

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
