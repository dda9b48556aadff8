Open limits and attempts
========================

Each row below is printed as unmet, or not yet measured in sign-off, with what was tried. Figures name
the run that made them and come from the schematics (no layout is extracted yet).

PRBS on transistors (prbs_tt, prbs_bits)
----------------------------------------

The lane bench runs the block stages, the first-cut adaptation and then the transistor lane, far end
active and far end silent. The lane stage has not completed inside the sign-off bench.

1. Lane of 11 words with a 10 ps step limit, run by hand at tt: stopped after 45 CPU minutes without
   finishing (about 45 s a simulated ns).
2. Lane of 11 words with a 25 ps step limit, ``make lane`` at tt: stopped by the bench's 40-minute
   limit after 33 CPU minutes, with the lane stage not finished.
3. Sign-off now runs the block stages alone, and ``make lane`` runs every stage with a 120-minute
   limit. Runs of every stage at tt, ss and ff (``signoff sim -D lane_stages=all signoff/lane.toml
   lane --corner C``, schematic, about 65 CPU minutes each) gave:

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

   At tt the eye at the slicer input is wide open, yet 15 of 160 bits are wrong. The slicers take
   400 to 600 ps to decide at tt and the deserialiser takes q_even on ckb rising, 500 ps after the
   decision edge, so the errors point at the slicer's decision time against the deserialiser's capture
   edge. This has not been confirmed bit by bit yet. At ss the slicers do not decide, the alignment
   fails, and the fallback alignment compares only 71 bits. The ff run had not finished when these
   were recorded.

Slicer decision time at ss
--------------------------

The StrongARM slicers at an input common mode of 0.6 V decide a 3 mV input in about 620 ps at tt and
not at all within the period at ss (rx_front block bench ``bench/blocks/slicer_decision_ss.sp``). At ss
the lane bench's slicer ramp finds the even slicer 22 mV off at trim code 32 and no flip at code 40, so
the lane runs untrimmed there and prbs_corners stays open.

rx_clock delay spread
---------------------

ck moves by +88 ps at ss and -74 ps at ff against tt (``bench/blocks/rx_clock_spread.sp``), against
25 ps in the plan. Seven sizings between 213 and 300 ps of delay at tt moved by the same proportion.
The lane bench launches the forwarded clock at the tt phase at every corner and prints the sampling
point against the far pulse's peak (``sampling_offset_ps``).
