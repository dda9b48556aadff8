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

RESULTS_TABLE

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
