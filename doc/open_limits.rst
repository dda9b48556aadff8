Open limits and attempts
========================

Each row below is printed as unmet, or not yet measured in sign-off, with what was tried. Figures name
the run that made them and come from the schematics (no layout is extracted yet).

PRBS on transistors (prbs_tt, prbs_corners, prbs_bits)
-------------------------------------------------------

The lane bench runs the block stages, the first-cut adaptation and then the transistor lane, far end
active and far end silent.

1. Lane of 11 words with a 10 ps step limit, run by hand at tt: stopped after 45 CPU minutes without
   finishing (about 45 s a simulated ns).
2. Lane of 11 words with a 25 ps step limit, ``make lane`` at tt: stopped by the bench's 40-minute
   limit after 33 CPU minutes, with the lane stage not finished.
3. Sign-off ran the block stages alone, and ``make lane`` ran every stage with a 120-minute limit.
   Runs of every stage at tt and ss (``signoff sim -D lane_stages=all signoff/lane.toml lane --corner
   C``, schematic, about 65 CPU minutes each) gave:

   ====================== ============ ============ =========
   Figure                  tt           ss           limit
   ====================== ============ ============ =========
   errors / bits compared  15 / 160     30 / 71      0 / 127
   far eye at the slicer   193.1 mV     -4.5 mV      60 mV
   residual echo           12.0 mV      44.8 mV      40 mV
   energy                  3.81 pJ/bit  3.18 pJ/bit  18 (tt)
   VTT at even / odd       0.10 / 0.10  0.07 / 0.07  2 mV
   hybrid DC move          7.4 mV       4.1 mV       2 mV
   ====================== ============ ============ =========

   Every one of the 15 errors at tt was a 0 read as 1: the deserialiser took each slicer's output
   500 ps after its decision edge, before a slow decision was made.
4. The deserialiser now takes each slicer's output one period after its own decision edge, the latch
   behind each slicer is buffered, and the serialiser and deserialiser are built from
   transmission-gate flops without reset (1336 devices in the slice). The lane deck runs with
   ``.options klu reltol=2e-3`` and 10 words, and every stage runs in sign-off at each corner. The lane
   bench at each corner (``signoff sim signoff/lane.toml lane --corner C``, schematic) gave:

   ====================== ============ ============ ============ =========
   Figure                  tt           ss           ff           limit
   ====================== ============ ============ ============ =========
   errors / bits compared  0 / 144      2 / 143      0 / 144      0 / 127
   far eye at the slicer   191.6 mV     -13.5 mV     170.7 mV     60 mV
   residual echo           11.9 mV      49.9 mV      10.6 mV      40 mV
   energy                  3.46 pJ/bit  3.00 pJ/bit  4.00 pJ/bit  18 (tt)
   VTT at even / odd       0.09 / 0.09  0.06 / 0.07  0.13 / 0.12  2 mV
   hybrid DC move          7.4 mV       4.1 mV       7.5 mV       2 mV
   CPU, blocks + lane      11.0 + 18.1  9.5 + 15.3   10.6 + 19.5  minutes
   ====================== ============ ============ ============ =========

   prbs_tt and prbs_bits are met. At ss the forwarded clock keeps the tt launch phase and its path
   runs 79 ps late, so the slicers sample 79 ps after the far pulse's peak, where the eye is closed
   (-13.5 mV) and our own TX edges, 213 ps later than at tt, leave 49.9 mV of echo. The phase code in
   rx_clock, the TX delay trim and the slicer's common-mode lift (L1, L5, C4 and C5 of the design
   review) are the remedies, and prbs_corners, far_eye and echo_residual stay open at ss until then.

Slicer decision time at ss
--------------------------

The StrongARM slicers at an input common mode of 0.6 V decide a 3 mV input in about 510 to 540 ps at
tt and not at all within the period at ss (rx_front block bench ``bench/blocks/slicer_decision_ss.sp``,
also at 20 mV). The buffered latch cut the time from x or y to q_even from about 280 to 150 to 164 ps
at tt, but the decision itself is slow. At ss the lane bench's slicer ramp leaves q_even between the
levels when it is read, so no threshold is found there and the lane runs untrimmed. The common-mode
lift or a preamplifier (L1 of the design review) is the remedy.

rx_clock delay spread
---------------------

ck moves by +88 ps at ss and -74 ps at ff against tt (``bench/blocks/rx_clock_spread.sp``), against
25 ps in the plan. Seven sizings between 213 and 300 ps of delay at tt moved by the same proportion.
The lane bench launches the forwarded clock at the tt phase at every corner and prints the sampling
point against the far pulse's peak (``sampling_offset_ps``).
