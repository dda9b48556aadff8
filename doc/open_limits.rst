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

5. The slicers' common mode is lifted to 4/7 of vdd, each slicer has a trim pair on its own tail, rx_clock
   and tx_clock have 5-bit phase codes, and the lane runs at the codes that the training logic found on
   the model at its corner (11 words, 6 silent). The lane bench (``signoff sim signoff/lane.toml lane
   --corner C``, schematic) gave:

   ====================== ============ ============ ============ =========
   Figure                  tt           ss           ff           limit
   ====================== ============ ============ ============ =========
   errors / bits compared  0 / 132      0 / 137      0 / 138      0 / 127
   far eye at the slicer   158.8 mV     95.0 mV      127.1 mV     60 mV
   residual echo           11.5 mV      25.7 mV      12.8 mV      40 mV
   energy                  5.33 pJ/bit  4.79 pJ/bit  6.09 pJ/bit  18 (tt)
   CPU, blocks+model+lane  25.2 min     21.6 min     25.1 min
   ====================== ============ ============ ============ =========

   prbs_tt, prbs_corners, prbs_bits, far_eye, echo_residual and energy are met at every corner.

Model agreement (model_agreement)
---------------------------------

The model replays the lane's compared bits, seeds and codes with noise and jitter off, and its eye is
set against the transistor eye.

1. Lane bench of the trained lane (the runs of attempt 5 above): 4.4 % at tt (model 165.8 mV, lane
   158.8 mV), 64.6 % at ss (156.4 against 95.0 mV) and 32.7 % at ff (168.6 against 127.1 mV). At ss
   and ff the lane also samples 62 and 44 ps before the far eye's centre, and its silent echo peaks at
   25.7 mV at ss against a few mV of adapted echo cursors, so the model misses how the transistor
   clock path and tap act in the lane at those corners (the clock tables load ck with 60 fF, the lane
   with rx_front and the deserialiser; the model's tap is a static step). Not yet tried: clock tables
   on the slice's own load, and the tap's settling in the model.

As it stands (not a further attempt): with the lane deck at trtol=20, the same bench gave 3.8 % at tt
(model 165.8 mV, lane 159.8 mV), 65.2 % at ss (156.4 against 94.6 mV) and 35.2 % at ff (168.6 against
124.7 mV), schematic, ``signoff sim signoff/lane.toml lane --corner C``.

On the solved channel (not an attempt at this row): 5.6 % at tt (model 167.8 mV, lane 158.9 mV),
47.2 % at ss (159.2 against 108.2 mV) and 35.3 % at ff (172.3 against 127.3 mV), extracted rx_front,
``make lane CORNER=C``. The design review attributes the gap at ss and ff to the tap's switching
transient at the sampling instant and to the bench's neighbours, which the replay leaves out; both
are the next changes to the model and the tap's timing.

2. The model carries the tap's switching waveform from a transient tap deck at the corner (magnitude
   0 and full scale, the TX port's real tap_data edges), placed by the tap_data edge that the timing
   deck gives (249.5 ps after our pad edge of the same bit at tt, 158.6 ps at ss), and the replay adds
   the bench's four neighbours with their PRBS and their phase, a third of a UI after the far data.
   The margin's crosstalk is taken at the same phase. At ss, ``make lane CORNER=ss`` (extracted
   rx_front, the other blocks on schematic, the blocks of this branch's base) gave 3.9 % (model
   104.6 mV against the lane's 100.7 mV, 0 errors in 137 bits), with the trained codes balance 9,
   tap -1, rx phase 20 and tx phase 15. The replay of the silent run gave 25.24 mV against the lane's
   silent echo of 24.92 mV (1.3 %), and the lane sampled 2.2 ps after the model's sampling instant.
   The lane at tt and ff was not run with these changes; the model bench at tt
   (``signoff sim signoff/lane.toml model --corner tt``) trained tap 0, balance 6, rx phase 11 and tx
   phase 14 with a margin of 40.7 mV.

3. The whole slice with the tap predrive, the 6-bit phase lines, the 7-bit replica, the slicers'
   set-reset latches and the model of attempt 2 (``make lane CORNER=C`` on commit 9ed1d57, extracted
   rx_front): 2.3 % at tt (model 165.0 mV against the lane's 161.2 mV), 3.6 % at ss (148.7 against
   143.5 mV) and 0.6 % at ff (139.5 against 138.7 mV), 0 errors in 144, 135 and 146 bits. The row
   is met at every corner and has left ``signoff/pending``.

Slicer decision and latch (slicer_decision, a row of the project's own)
------------------------------------------------------------------------

The slicers must decide and latch +-5 mV within 300 ps at every corner. The rx_front block deck
``bench/blocks/slicer_decision.sp`` (``signoff sim signoff/lane.toml slicer_decision --corner C``,
schematic) gives 286.0 ps at tt, 398.9 ps at ss and 206.4 ps at ff, 481 ps at slow and cold and 388 ps
at ss with bcs passives. x and y fall together to about 0.6 V before they part (about 120 ps from
0.57 to 0.3 V at ss), and the buffered latch adds about 130 ps. Attempts, on scratch copies of the
deck and a bare slicer core:

1. Common mode lifted from 0.665 to 0.76 V: the core moved by about 1 % (336/378 to 339/382 ps).
2. Input pair from 4 to 6 um and tail from 8 to 12 um: the core went from 365/406 to 336/378 ps.
   This is kept.
3. Reset devices at 0.5 um gave 425 ps, at 2 um 402 ps.
4. Latch PMOS at 2.5 um gave 409 ps. NMOS and PMOS latch at 2 um with 0.5 um reset gave no decision.
5. A larger second buffer (1/2 um) with a 3 um pull-up gave 406 ps.
6. A skewed first buffer (0.3/2 um) gave 377 ps at ss but 492 ps at slow and cold.
7. A double-tail latch and a NOR set-reset latch were both slower (355 to 520 ps at slow and cold).

The lane itself decides its larger signal in time at ss (see the PRBS rows). A preamplifier ahead of
each slicer is the remedy left.

Since rx_front is drawn, the deck simulates its extraction, and the wire on the latch and buffer
nodes slows every corner: 412 ps at tt, 619 ps at ss and 292 ps at ff, with thresholds within 3.5 mV
of zero. Attempts on the layout, each measured with the same deck at tt after ``make layout``:

8. The first floorplan, devices in rows in the order of the schematic and tracks 0.3 um apart:
   541.6 ps, and the even slicer's threshold beyond the deck's 20 mV search.
9. Each slicer drawn symmetric about its own axis, its output stage in rows of its own, the
   precharge clock taken from above, mirror nets sharing a track: 486 ps, thresholds 4.7 and -5.9 mV.
10. The latch pair on the axis with the input pair outside it: 467 ps and +-10 mV. The first buffer
    stage beside the latch as well: 456 ps and +-15 mV.
11. Tracks 0.6 um apart on the floorplan of attempt 9: 412 ps and 1.6 mV. This is kept. At 0.8 um
    apart the longer spines gave 429 ps.
12. The latch's and the first buffer's gates wired out beside each device, so that the latch nodes
    stay in the channel between the nmos and pmos rows: 472 to 503 ps, with about 8 fF still on each
    node. Not kept.
13. Scratch copies of the extracted netlist with the latch, the first and the second buffer stage
    doubled: 343 ps at tt and 569 ps at ss. Larger devices load the summing node and move the
    kickback rows, so this is not taken into the schematic without those rows run again.

The slow decision also made the slicer bench's results at ss fragile. With the trim-range
bisections still in the slicer deck, mismatch sample 2 of 10 at ss did not bring q_even down for -5
mV about its trimmed threshold, so that sample gave no offset and slicer_offset_slow failed. Without
those bisections (the trim range is now measured in the block stage), sample 2 decides in 634 ps on
either solver, and all 10 samples give an offset: 4.06 mV at most, in sample 5
(``signoff sim signoff/lane.toml slicer``, KLU, 38 CPU minutes for the 40 samples). In that sample the
odd slicer's trimmed threshold reads 4.06 mV under KLU and 0.94 mV under the default solver at the
same code, and its flip check fails under both. The decisions at ss take 594 to 674 ps, beyond the
half period, and nothing holds a decision through the precharge, so which way a marginal sample goes
still depends on the solver's rounding. The 30 samples at tt come to 1.56 mV at most.

The channel-and-track wiring of the layout script leaves about 9 fF on each latch node. A slicer core
drawn by hand, with the cross-coupled pair wired in metal1 and metal2 inside its own rows, is what is
left to try, together with the preamplifier.

Set-reset latch and hand-drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each slicer now has a set-reset latch behind its buffered x and y, and its latch core is drawn by
hand (see the design notes). The decision deck gives, with the schematic netlist in place of the
extraction (the sign-off deck run by hand), 266.0 ps at tt, 366.9 ps at ss and 197.7 ps at ff, and
on the extraction (``signoff sim signoff/lane.toml slicer_decision --corner C``) 373.6, 519.9 and
263.9 ps, with thresholds of 2.2 mV or less at tt and ss and 2.8 mV at ff. ff is met, and tt and ss
are not. At ss on attempt 18's extraction x and y reach their common-mode dip about 150 ps after
ck, are 0.2 V apart at 290 ps, xb crosses half supply at 370 ps and q_even at 530 ps. Attempts,
each on the decision deck:

14. The set-reset latch drawn through the channels with the rest of the slicer: 415.4, 618.8 and
    299.9 ps on the extraction (tt, ss, ff), thresholds -5.3 and +7.8 mV at ss.
15. Latch buffers of 2/0.3 um: 345.7 ps at ss on the schematic, but on the extraction the even
    slicer gave no decision at ss. Not kept.
16. Latch pull-ups cut off by a pmos on the opposite buffer's output: 444.6 ps at ss on the
    schematic, against 366.9. Not kept.
17. Follower of 2 or 3 um, keeper pmos of 0.6 to 1.5 um, pull-downs of 2 um: 364 to 373 ps at ss
    on the schematic. Not kept.
18. The latch core drawn by hand, with the set-reset latch still in the channels: 372.7, 535.1 and
    265.7 ps on the extraction. The current layout differs from it in where the summing nodes'
    spines and the buffer outputs run (see the kickback row below).
19. Latch pair of 2.25 um on the hand-drawn core: 359.1, 542.8 and 254.8 ps. Not kept.
20. Buffers of 2/1 um on the hand-drawn core: 554.1 ps at ss. Not kept.
21. Scratch copies of an extraction of attempt 18 (534.5 ps at ss): with the wire of the buffer
    outputs and the set-reset latch at 30 %, 443.9 ps at ss; with the wire of p and q at 50 %,
    524.0 ps. The set-reset latch and its inputs, still in the channels, are the next part to draw
    by hand.

The slicer bench (``signoff sim -j 2 signoff/lane.toml slicer``, extracted, 28.8 CPU minutes)
gives a residual offset of 1.56 mV at most over the 30 samples at tt and 2.19 mV over the 10 at ss,
where every sample decides, in 497 to 531 ps. slicer_offset and slicer_offset_slow are met.

No preamplifier is fitted. A gain of 3 to 4 ahead of each slicer would divide the trim's range at
the input by the same factor, below the 30 mV of slicer_trim_range, so the trim has to move to the
preamplifier with it. The summing nodes sit at 4/7 of vdd, which leaves an nmos pair no room for a
tail at ss, so the preamplifier would also need a tailless or wide input pair.

Decision with the spines on metal5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the summing nodes' and the tap data's spines on metal5 (kickback attempt 10), the deck gives
357.4, 524.3 and 249.9 ps at tt, ss and ff on the extraction (``signoff sim signoff/lane.toml
slicer_decision --corner C``), thresholds from -2.2 to +2.8 mV. The layouts of kickback attempts 7
and 9 gave 510.7 ps at ss (thresholds 0.9 and 2.2 mV, the deck run by hand) and 350.1, 534.2 and
249.9 ps (odd threshold 5.3 mV at ss). Attempts on that layout:

22. The spines of the buffer outputs and of q and q_b on metal5 as well: 526.9 ps at ss (hand run),
    with no less than 4.1 fF on xb and yb. Not kept.
23. The set-reset latch row ordered by latch node, the followers and pull-downs of q at the outer
    end and those of q_b at the inner end: 517.7 ps at ss (hand run), but xb and yb rose to 4.5 to
    4.7 fF while q and q_b fell to 5.6 to 6.1 fF. Not kept.
24. The row ordered by input, the xb devices at the outer end under the x buffer and the yb devices
    at the inner end, the cross-coupled pair between: 354.5, 518.7 and 247.9 ps at tt, ss and ff,
    thresholds from -2.2 to +2.8 mV, 3.9 fF on xb and yb and 6.0 to 6.4 fF on q and q_b. Kept.

ff is met, and tt and ss are not. The set-reset latch and its inputs are still wired through the
channels, and drawing them by hand (attempt 21's 444 ps at ss) is the next step.

On the layout of attempt 24 the slicer bench (``signoff sim -j 2 signoff/lane.toml slicer``,
extracted, 34.4 CPU minutes) gives a residual offset of 2.19 mV at most over the 30 samples at tt and
2.81 mV over the 10 at ss, with decisions of 334 to 385 ps at tt and 485 to 527 ps at ss.
slicer_offset and slicer_offset_slow are met.

Kickback at the sampling instant (slicer_kickback)
--------------------------------------------------

The row takes the difference of the summing nodes at the even slicer's sampling instant, zero input,
against its resting value, at most 1 mV. With the slicers of the first drawn layout it read 0.11,
0.15 and 0.15 mV at tt, ss and ff (the deck run by hand on that layout's extraction; 0.37 mV on
either schematic), and 1.60 mV at the odd instant at ss. With the set-reset latch and the hand-drawn cores it reads 3.09, 2.22 and 2.77 mV
(``signoff sim signoff/lane.toml slicer_kickback --corner C``, extracted). At zero input both slicers
decide 1 in every cycle at tt, in both layouts. Each evaluation pushes the summing nodes apart by a
few mV for a few tens of ps (kick_diff_peak_mv 2.6 at tt in the first layout, 5.7 now), and the
other slicer starts its precharge exactly at the sampling instant, so the figure is what is left of
these transients at that instant. It moved between 1.7 and 3.7 mV with each change of the wiring
below. Attempts, on the extraction at tt unless stated:

1. The summing nodes' spines at the ends of the block, their tracks under the core beside the buffer
   outputs and p and q: 3.70 mV (3.57 mV at the odd instant).
2. Spines at +-1.5 um: 1.69 mV, but tap_settle 178 ps at ss.
3. Spines at +-2.5 um: 1.77 mV, tap_settle 175 ps at ss.
4. Spines at +-3.3 um, buffer outputs leaving the core from the nmos: 2.19 mV, 2.81 mV at ss.
5. As 4 with the buffer outputs leaving from the pmos, which is kept for its decision time: 3.09 mV.

6. A scratch copy of the kept extraction with the summing nodes' coupling to ck and ckb (0.09 and
   0.11 fF, against 0.01 and 0.03 fF in the first layout) cut to 0.01 fF: 1.61 mV. With sum_p's
   coupling to p (0.46 fF, against 0.10 fF) cut as well: 1.33 mV. The clock edge at the sampling
   instant is about half the figure; where the clocks pass the summing nodes' wires is not yet found.

A preamplifier ahead of each slicer would keep the slicers' precharge off the summing nodes.

Summing-node spines on metal5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row is met again: 0.69, 0.40 and 0.58 mV at tt, ss and ff (``signoff sim signoff/lane.toml
slicer_kickback --corner C``, extracted, the layout of decision attempt 24), with 0.51 mV at the odd
instant at tt. We first ran the deck
by hand on other netlists at tt:

- On the schematic netlist it reads 0.371 mV with the set-reset latch and 0.371 mV with the
  buffered latch before it (kick_diff_peak_mv 2.56 and 2.57). The latch's buffers load x and y as
  the first buffer stage did, and the input pair's drain swing and its kick are unchanged.
- On the layout before the latch (rebuilt in a scratch folder) it reads 0.11 mV, against 3.09 mV on
  the layout with the hand-drawn cores. The couplings to the summing nodes that grew are e_p to sum_p
  (0.10 to 0.46 fF) and o_p to sum_n (0.05 to 0.39 fF), from the spines of sum_p and sum_n at
  +-3.3 um, 2.2 um from those of e_p and o_p, and ck to sum_p and ckb to sum_n (0.09 and 0.11 fF).
  The couplings to x and y (0.4 to 0.5 fF before) are gone.
- Scratch copies of the extracted netlist with couplings cut to 0.001 fF: the summing nodes to p and
  q of both slicers, 2.60 mV; to p, q and the clocks, 1.10 mV; to the slicers' and the tap's nets
  and vdd, 1.11 mV; the clocks to p and q alone, 2.55 mV; the summing nodes to p, q and the clocks
  together with the clocks to p and q, 0.67 mV. ck couples 0.46 fF to e_p and 0.15 fF to e_q (0.10
  and 0.37 fF before), because tap_data_b's spine stood between ck's and e_q's and screened e_q from
  the clock, not e_p.

Attempts, each on the extraction at tt unless stated:

7. The summing nodes' spines on metal5, over a pad of metal4 at each track: 1.45 mV. e_p to sum_p
   fell to 0.19 fF, o_p to sum_n to 0.12 fF, ck to sum_p to 0.02 fF and ckb to sum_n to 0.05 fF.
   Kept. A scratch copy of it with ck to e_p set to ck to e_q's 0.15 fF gave 1.02 mV.
8. The clocks' spines on metal5 as well: 6.36 mV. Nothing screens the clock from the summing node's
   spine on metal5, and ck to sum_p rose to 0.28 fF. Not kept.
9. As 7 with tap_data_b's spine at the end of the block (-13.37 um, mirror of tap_data's): 0.60,
   0.72 and 0.52 mV at tt, ss and ff, but the vdd tracks and the buffer outputs' tracks above the
   core changed places, and the odd slicer's threshold at ss went to 5.3 mV (slicer decision deck);
   at -12.86 and -15.37 um, 0.61 and 0.63 mV with the same 5.3 mV. Not kept.
10. As 7 with the spines of tap_data and tap_data_b on metal5 in their old places: 0.69, 0.41 and
    0.58 mV at tt, ss and ff, thresholds of 2.8 mV or less at every corner. Kept.

Duty error and phase step of rx_clock at slow and cold (rx_clock_duty_cold, rx_phase_step_cold)
-----------------------------------------------------------------------------------------------

At ss, 1.14 V and -40 C the rx_clock block deck gives a duty error of 71.5 ps at code 31 (23 ps at
code 0) against 15 ps, and a largest phase step of 20.7 ps against 20 ps. The first delay stage turns
the receiver's slow edges into 13 to 18 ps of error, and every trim stage grows it with the code.

1. Receiver PMOS 2.2 times wider: 93.8 ps.
2. Delay-stage PMOS 2.6 times wider: edges lost at codes 28 to 31.
3. Delay-stage PMOS 1.8 times wider: 47.4 ps, with a 21.0 ps step.
4. Receiver biased from a copy of itself: the receiver saturated and edges were lost.

The step is sized for 300 ps of range at ff (312 ps), which a smaller unit would lose.

5. The 6-bit line of eight stages, each with a 7 kohm feedback resistor to its input node, meets
   both rows: 12.3 ps of duty error and a 17.1 ps step (``signoff sim signoff/lane.toml rx_clock
   --corner ss``, schematic). The cause and the fix are in the design notes under Phase lines.

Phase range of rx_clock (rx_phase_range)
----------------------------------------

The row asks for 650 ps or more from code 0 to 63 at every corner, least at ff. The 6-bit line of
eight stages with feedback resistors gives 400.3 ps at tt, 512.3 ps at ss, 302.1 ps at ff and 569.2 ps
at slow and cold (``signoff sim signoff/lane.toml rx_clock --corner C``, schematic). The range is held
back at slow and cold, where a loaded RC node does not settle within half a period and the duty error
grows from stage to stage until pulses are lost. Attempts 1 to 4 and 6 to 8 are hand decks of sampled
codes with sign-off's corner headers (schematic).

1. The 5-bit line with bit 5 added as 32 units on each of its six stages: ck stopped at slow and cold
   from code 32.
2. Ten stages, bit 5 on every stage and the lower bits spread, up to 43 units a stage: ck stopped at
   slow and cold at code 47.
3. Sixteen stages with one 28-unit switch each: ck stopped at slow and cold at code 32, and at code
   62 with the loaded stages between unloaded ones.
4. Sixteen stages with 20 units a switch: no pulse lost, but a 98 ps step at the top carry and 96 ps
   of duty error at slow and cold.
5. A duty-cycle corrector of six transistors around the whole line: ck and ckb low-passed by 10 kohm
   and 100 fF, a tailless NMOS pair with a PMOS mirror into a 50 fF integrator, and a weak inverter
   from the integrator into the receiver's input. The loop held up to 1.8 ns of line delay and ran
   in a relaxation oscillation of about 10 ns at slow and cold, far from settling in a few ns.
6. Sixteen stages with feedback resistors (10 kohm): 22 units a switch gave 454 ps at ff with 46 ps
   of duty error and a 59 ps step at slow and cold, and 30 units gave 579 ps at ff with 130 ps of duty
   error and a step of -73 ps at slow and cold.
7. The final eight stages with 1.25 times the units: 376 ps at ff, 45 ps of duty error at slow and
   cold at codes 62 and 63. With 1.5 times, ck stopped at slow and cold.
8. Twelve 2 kohm stages with 20 kohm feedback resistors: ck stopped at slow and cold.

A line that reaches 650 ps at ff needs about twice the present load, at slow and cold with duty held
within 15 ps. What is left to try: a corrector on each group of two or three stages, where its loop
holds a few hundred picoseconds, a pseudo-differential line cross-coupled at each node (about twice
the transistors of the present line), or a delay-locked line whose range is one clock period.

Pseudo-differential and sixteen-stage rx lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts below are hand decks: the rx_clock block deck with sign-off's headers for ff and for ss
at 1.14 V and -40 C (slow and cold), with a hand-written netlist in place of the schematic's
(schematic level, no sign-off run). None meets the rows, so rx_clock keeps the eight-stage line and
its figures above.

9. Pseudo-differential line: two matched eight-stage lines carrying ck and its complement, the
   present units on both, a cross-coupled inverter pair (1 um and 2.2 um) at every node and no
   feedback resistors, 138 transistors. 431.3 ps at ff, and at slow and cold 747.3 ps with a 16.2 ps
   step and 20.2 ps of duty error.
10. As 9 with 7 kohm feedback resistors, the cross-coupled pairs on every second stage and 390 units
    a line, 104 transistors. 493.4 ps at ff with a 33.7 ps step from code 31 to 32. At slow and
    cold the duty error grew to -56 ps at code 31 and ck stopped from code 43.
11. As 9 with equal loads (24 units of bit 5 and 12 of bit 4 on every stage, the lower bits on pairs
    of stages), 384 units a line and 126 transistors. 669.3 ps at ff with a 13.2 ps step and 9.9 ps of
    duty error, but at slow and cold the steps below code 31 reached 23.7 ps and ck stopped from code
    41.
12. One line of sixteen 1 kohm stages without feedback resistors, 11 units a switch and every bit on
    whole pairs of stages, 85 transistors. 558.2 ps at ff, and at slow and cold 1036.5 ps with a
    34.9 ps step and 143.4 ps of duty error, which grew with the load on every stage alike.
13. As 12 with 14 kohm feedback resistors and 15 units a switch: ck stopped at slow and cold from
    code 57, and the first step was 20.7 ps.
14. As 12 with 7 kohm feedback resistors and 18 units a switch: ck stopped at slow and cold from code
    44, with steps of 15 to 25 ps below code 16.
15. As 12 with 2 kohm stages and 6 units a switch: 466.8 ps at ff, ck stopped at slow and cold from
    code 41.
16. The present line with the delay-stage inverters twice as wide: 260.2 ps at ff, and no ck at all
    at slow and cold.
17. The present line with every MIM unit replaced by an NMOS gate (1 um by 0.15 um, channel on the
    switch), 98 transistors: 239.9 ps at ff and 291.1 ps at slow and cold, a ratio of 1.21, with a
    27.5 ps step at slow and cold (the bits were not retuned) and duty error of 15.7 ps at ff and 8.9
    ps at slow and cold.
18. As 17 with 2 um by 0.2 um gates and the lower bits on pairs of stages, 100 transistors: 572.0 ps
    at ff, where bit 1 (8 units on stages 1 and 2) gave 18.8 ps against 16.4 ps for bit 0 (4 units on
    stages 7 and 8) and the duty error grew to 35 ps at code 63. At slow and cold the line broke down
    from code 32 (a 111.8 ps step and -98 ps of duty error) and ck stopped from code 45.

Across these lines a unit delays 1.73 to 1.94 times as long at slow and cold as at ff (the whole range
where no pulse was lost, or bit 5 alone), and the present line gives 1.88. The kit's passives alone
account for 1.49 of it (rppd at 286 against 234 ohm a square, MIM at 1.1 against 0.9 times nominal).
650 ps at ff therefore means at least 1120 ps at slow and cold, a mean step of 17.9 ps, while the
largest step in these runs was 1.24 to 2.1 times the mean. So the range row at ff and the step row at
slow and cold cannot both hold for a line of MIM units whose delay follows the corner. A duty-cycle
corrector on every two or three stages was not tried, because it would hold the duty but not this
ratio.

MOS gate units are the one lead found. Their capacitance counts only once the node passes the
threshold, which comes later in the swing at slow and cold, and that offsets the slower drive (1.21
in attempt 17). They are strongly non-linear, so a unit's delay depends on its stage and the duty
error grows with the code, and at the load that 650 ps needs the line failed at slow and cold.
What is left to try: MOS units on stages that all carry the same load, paired with PMOS units so
that the load is even over the swing, or a delay-locked line, whose range is set by the clock period.

Delay-locked rx_clock, held back (rx_phase_range and the interpolator's rows)
-----------------------------------------------------------------------------

The rx line's row asks for 650 ps at ff, and a delay-locked line with a phase interpolator gets it
from the clock period itself (about 1000 ps at every corner). That circuit also has to meet the
interpolator's rows: steps of 2 to 20 ps over the 64 codes with the wrap from code 63 back to 0
included, at every corner and at 1 GHz and 1.25 GHz, the line's 0 and 90 degree taps within 5 ps of a
quarter period, 15 ps of duty error and no missing edge, with the loop settled before the sweep. It
does not meet them yet, so it is kept in the history of the main branch and not in the tree (design
notes, Interpolator held back), and the commands below ran on that circuit with its own block decks
and rows. All figures are from the schematic.

1. Detector pair into 2 um diodes, one average a clock, a weak inverter from the duty loop into the
   mixing node (hand lock deck at tt, 100 ns): the duty loop ran out of range at 36 ps and the loop
   rang; the tap spacing was -4.6 ps at tt.
2. Switched stacks as detector: the lock moved by 110 to 200 ps at tt and ff (hand detector sweeps
   with vcp forced), from charge shared on the stacks' inner nodes.
3. Pair with 8 um by 0.5 um diodes, bleeds and a current floor, ``signoff sim signoff/lane.toml
   rx_clock --corner C``: at tt a range of 1020.6 ps, steps from -57.9 to 35.9 ps
   (wrap -20.7 ps), tap spacing 9.9 ps, duty 993.8 ps at code 15 (one crossing missed where the trees
   hand over), skew 7.2 ps, the lock error still moving by 3.4 ps in the last 10 ns (1 failure); at ff
   1016.0 ps, steps -16.0 to 33.1 ps, spacing 8.2 ps, duty 53.2 ps, skew 4.4 ps, 2 failures; at ss
   ck stopped for runs of codes (duty read 13111 ps, steps -370.9 to 393.9 ps) and the loop was 82 ps
   from lock at 80 ns. The 1.25 GHz deck at tt gave a largest step of 106.4 ps and 10.8 ps of spacing.
4. The same deck at tt with vduty held by a source: the same steps within 2 ps, so the duty loop does
   not cause them. Within a quadrant the delay is flat over the first codes and steep over the last,
   and every quadrant's first code lands 10 to 33 ps before the previous quadrant's last.
5. Slower leg inputs (b1 and b2 at a fifth or a third of their width) with a 13 or 20 fF mixing node,
   and a 250 fF mixing node with the present buffers (hand runs of the tt deck): edges missing at
   several codes, and steps from -1154 to 920 ps with the 250 fF node.
6. Duty loop with the squaring inverter's mean held half way to mid-supply, and a 60 uA detector tail
   (``signoff sim``, ss): ck still stopped for runs of codes at ss and at slow and cold. At ff the
   larger tail set the loop ringing (tap spacing 26.9 ps, delays jumping by up to 50 ps from code to
   code), so the tail went back to about 40 uA.
7. The first complete design (4 um by 0.2 um diodes, the limited duty loop, the 40 uA tail),
   ``signoff sim signoff/lane.toml rx_clock --corner C``: at tt a range of 1020.3 ps, steps from
   -58.4 to 37.1 ps (wrap -20.3 ps), tap spacing 10.1 ps, duty 980.7 ps at code 15, skew 8.0 ps and 1
   failure (the lock error still moving by 3.6 ps); at ff 1011.7 ps, steps -16.9 to 31.6 ps, spacing
   8.3 ps, duty 50.2 ps, skew 5.2 ps and 2 failures. At 1.25 GHz and tt (``signoff sim
   signoff/lane.toml rx_clock_2g5 --corner tt``) the steps run from -116.7 to 101.8 ps and the tap
   spacing is 9.5 ps.

8. Legs as current-starved inverters on the line's vbp and vbn, the squaring inverter AC-coupled as
   before (``signoff sim -j 1 --out build/signoff/rxpi2_a signoff/lane.toml rx_clock --corner tt``):
   no ck edge after lock, so no figure. The mixing node had no DC path and drifted to a rail.
9. The same legs with the node's mean held by 10 kohm around a first squaring inverter and trimmed by
   vduty, 1.5 um tap buffers (``signoff sim -j 2 --out build/signoff/rxpi2 signoff/lane.toml rx_clock
   --corner tt``): range 999.6 ps, steps from -14.9 to 37.3 ps (wrap 6.1 ps), duty 40.1 ps, skew
   4.3 ps, tap spacing 12.2 ps, no failure; at tt and -40 C steps to 36.4 ps and duty 44.6 ps at code
   16. The largest steps and the backward ones sit at the quadrant changes, where the lower tree's output
   is switched to a new tap in mid-edge and the node keeps the charge (design notes, Interpolator
   held back).
10. 7.5 kohm in place of 10 kohm, the same command: at tt range 995.8 ps, steps from -8.6 to 29.1 ps
    (wrap 4.2 ps), duty 44.6 ps at code 16, skew 5.7 ps, tap spacing 9.5 ps, lock error 0.3 ps, no
    failure; at tt and -40 C steps -10.4 to 27.9 ps, duty 42.6 ps. At ff (``--corner ff``) the loop rang:
    the lock error moved by 69 ps in the last 10 ns, the unwrap broke (steps to 984 ps) and 2 failures;
    with 100 fF on vbn it still moved by 13.8 ps (steps -71.2 to 112.7 ps, 2 failures).
11. Detector tail at about 30 uA, the legs on their own bias copy (``signoff sim -j 2 --out
    build/signoff/rxpi2_C signoff/lane.toml rx_clock --corner C``): at tt range 1018.8 ps, steps -18.8
    to 27.0 ps, duty 37.5 ps, tap spacing 22.4 ps, no failure, and the lock 35.8 ps off at -40 C; at ff
    range 988.4 ps, steps -5.8 to 33.7 ps (wrap 11.6 ps), duty 33.3 ps, tap spacing 9.0 ps, the lock still
    moving by 10.8 ps (2 failures); at ss ck stopped for runs of codes (duty read 11441 ps).
12. The same with the first squaring inverter at 3 um by 9 um, the same command: at tt range 1003.7 ps,
    steps -12.9 to 40.1 ps, duty 38.5 ps, skew 3.1 ps, tap spacing 22.3 ps, 1 failure (the ck edge moved
    by 3.3 ps in the last 10 ns); at ff range 979.8 ps, steps -18.0 to 39.6 ps (wrap 20.2 ps), duty
    43.9 ps, tap spacing 9.4 ps, the lock moving by 12.1 ps (1 failure); at ss range 1105.8 ps, steps
    -105.8 to 53.1 ps, one crossing missed at code 31 (duty read 1102 ps), tap spacing 67.2 ps with the
    loop 16.6 ps from lock and still moving (2 failures); at ss and -40 C steps -25.2 to 34.0 ps, duty
    68.0 ps, skew 14.7 ps, tap spacing 28.2 ps (1 failure).
13. Detector tail back at about 40 uA and 100 fF on the legs' vbpl, the same command: at tt range 989.6 ps, steps -12.5 to 41.1 ps (wrap 10.4 ps), duty 37.8 ps at
    code 16, skew 3.0 ps, tap spacing 7.9 ps, no failure; at tt and -40 C steps -14.0 to 40.3 ps, duty
    36.9 ps, spacing 6.6 ps; at ff range 951.6 ps, steps -57.1 to 93.7 ps, duty 51.2 ps, spacing
    22.8 ps, the loop ringing (its lock error moved by 49.8 ps in the last 10 ns, 2 failures); at ss
    range 1018.8 ps, steps -28.8 to 51.1 ps, duty 54.9 ps, spacing 36.1 ps, the loop 21.8 ps from lock
    and moving (2 failures); at ss and -40 C steps -15.8 to 37.3 ps, duty 38.8 ps, spacing 18.5 ps, 1
    failure (the ck edge moved by 2.2 ps). ck runs at every code at every corner. At 1.25 GHz and tt
    (``signoff sim -j 2 --out build/signoff/rxpi2_2g5 signoff/lane.toml rx_clock_2g5 --corner tt``)
    range 802.4 ps, steps -16.1 to 34.2 ps, duty 44.4 ps, spacing 14.1 ps, no failure.

14. The first squaring inverter at 2 um by 6 um, a smaller load on the mixing node (``signoff sim -j 2
    --out build/signoff/rxpi2_C signoff/lane.toml rx_clock --corner C``): at tt range 994.2 ps, steps
    -6.0 to 33.6 ps (wrap 5.8 ps), duty 32.9 ps at code 16, skew 3.3 ps, tap spacing 8.0 ps, no
    failure; at tt and -40 C steps -7.4 to 32.2 ps, duty 32.9 ps; at ss steps -22.6 to 41.5 ps, duty
    61.5 ps, skew 13.6 ps, 2 failures; at ss and -40 C one code read a period off at a quadrant change
    (steps -1005.3 to 963.9 ps), duty 61.8 ps at code 31, skew 22.4 ps. ff and 1.25 GHz were not run.
    Better at tt and worse at slow and cold, so the inverter went back to 3 um by 9 um.

Not yet tried: trees that keep the tap carrying most legs at a quadrant change (one tree on t1 and t5,
the other on t3 and t7, each leg's select its weight bit exclusive-or phase4), which removes the charge
that the mixing node keeps from a quadrant change; a loop filter without the 10 kohm and 100 fF pole,
against the ringing at ff; and a trim of the detector's static offset against the tap spacing.

15. Record 12's circuit with each code held six periods instead of two and read in its last period
    (a hand copy of the tt deck): quadrants 0 and 1 within 13 to 20 ps a step, the change from code
    47 to 48 at -24.1 ps and duty 29.4 ps, so part of the quadrant-change error is the mixing node's
    settling after a code change, which a lane with a fixed code does not see.

The next round, kept in the history of the main branch as well, changed the trees and the loop
filter. Its records follow.

16. Tree A on t1 and t5 and tree B on t3 and t7, one pass gate a tap, each leg's select its weight bit
    exclusive-or phase4 and the sixteenth unit on tree A in even quadrants and tree B in odd ones
    (``signoff sim -j 2 --out build/signoff/rxpi4_C signoff/lane.toml rx_clock --corner C``, 206
    transistors): at tt range 985.3 ps, steps 10.1 to 26.0 ps (wrap 14.7 ps), duty 25.4 ps at code 3,
    skew 3.0 ps, tap spacing 10.7 ps with the lock 33.4 ps off and settled, no failure; at tt and -40 C
    steps 10.1 to 25.2 ps, duty 24.2 ps, spacing 8.6 ps; at ff range 972.2 ps, steps -20.7 to 60.4 ps,
    duty 23.4 ps, spacing 23.4 ps, the loop ringing (its lock error moved by 96.2 ps in the last 10 ns, 2
    failures); at ss range 993.3 ps, steps 6.2 to 24.3 ps, duty 13.3 ps, spacing 36.5 ps, the loop
    116.5 ps from lock and moving by 11.6 ps (2 failures); at ss and -40 C steps 6.3 to 22.3 ps, duty
    14.6 ps, spacing 15.9 ps with the lock 41.8 ps off and settled, no failure. Every step is forward
    wherever the loop has settled. With one pass gate between a tap and its tree's buffer, the
    selected taps t1 and t3 carry the buffer's input more directly than t9 carries its MIM, which moved
    the lock by about 33 ps.
17. As 16, with the detector on its own 1 um by 1.6 um buffers from d1, d3 and d9 (and the same on d5
    and d7 for even stage loads), so that the trees' load stays off the lock (``signoff sim -j 2 --out
    build/signoff/rxpi4b_tt signoff/lane.toml rx_clock --corner tt``, 216 transistors): range 995.3 ps,
    steps 4.7 to 23.5 ps, duty 31.0 ps at code 3, tap spacing 14.1 ps with the lock 53.4 ps off and
    settled, no failure; at -40 C steps 8.1 to 22.1 ps, duty 29.6 ps, spacing 11.3 ps, lock 38.1 ps
    off. The lock moved further off with the detector's slower edges, so the offset is the detector's
    own and not the trees' load. Taken back.
18. Loop filter, hand lock decks (the block deck's start and sign-off's headers, lock only, 100 ns, the
    lock error read every 2 or 5 ns; schematic of attempt 16, not a sign-off run):

    ========================================= ==================================== ===========================
    Filter                                    ff                                   ss
    ========================================= ==================================== ===========================
    300 fF, 10 kohm, 100 fF (attempt 16)      +-50 ps limit cycle, period ~15 ns   still moving at 98 ns, +124 ps
    300 fF, 1 kohm, 100 fF                    +-25 ps limit cycle, period ~6 ns    -
    600 fF, 1 kohm, 100 fF                    settled from 45 ns at +5.9 ps        passes 0 at 56 ns, +79 ps at 98 ns and moving
    ========================================= ==================================== ===========================

    With 600 fF and 1 kohm the tt loop settles by 50 ns at +31 ps. At ss, the same filter with a MIM
    of about 7 fF on push_diode, with 8 um diodes and mirrors, with the mirrors at 0.5 um long and with
    the tail at 1 um wide all pass 0 and go on to +50 to +85 ps by 98 ns; the detector's window from d0
    in place of t3 left the loop at -23 ps and creeping at 98 ns. None of these settles at 0 at ss.

19. The 600 fF and 1 kohm filter in the design (``signoff sim -j 2 --out build/signoff/rxpi4c_C
    signoff/lane.toml rx_clock --corner C``): at tt range 986.0 ps,
    steps 11.3 to 26.0 ps, duty 25.9 ps at code 3, tap spacing 10.9 ps with the lock 33.2 ps off, no
    failure; at ff range 984.9 ps, steps 3.5 to 28.1 ps, duty 27.8 ps at code 7, spacing 10.4 ps, lock
    6.0 ps off and settled, no failure; at ss steps -23.4 to 24.9 ps, duty 14.6 ps, spacing 33.6 ps, the
    lock 39.0 ps off and moving by 20.7 ps (2 failures); at ss and -40 C steps 2.5 to 22.4 ps, duty
    14.6 ps, spacing 16.0 ps, the lock moving by 6.2 ps (1 failure). The ringing at ff is gone, and the
    loop at ss is slower than with 300 fF. At 1.25 GHz and tt (``signoff sim -j 1 --out build/signoff/rxpi4c_2g5
    signoff/lane.toml rx_clock_2g5 --corner tt``) range 803.8 ps, steps -3.8 (the wrap) to 19.6 ps,
    duty 13.8 ps, spacing 13.0 ps with the lock 19.3 ps off and moving by 4.4 ps (1 failure).
20. As 19, with t9's MIM at 4 um by 4 um in place of 1.6 um, to delay t9 against the detector's offset
    (``signoff sim -j 2 --out build/signoff/rxpi4d_C signoff/lane.toml rx_clock --corner C``): at tt
    steps 10.9 to 25.6 ps, duty 24.2 ps, spacing 6.9 ps with the lock 6.5 ps off; at tt and -40 C lock
    -3.0 ps, spacing 8.6 ps; at ff steps 3.6 to 27.5 ps, duty 40.4 ps at code 7, spacing 15.8 ps with
    the lock -21.5 ps off; at ss steps -1.2 to 23.5 ps, duty 11.8 ps, spacing 27.0 ps, the lock 65.3 ps
    off and moving by 12.5 ps (2 failures); at ss and -40 C steps 4.6 to 24.6 ps, duty 30.2 ps, spacing
    9.6 ps, no failure. The offset moves with the corner and a load trim only shifts it, so the MIM went
    back to 1.6 um.

21. As 19, with spare pass gates that take the tap each tree leaves into a copy of the tree's buffer, so
    that every tap carries the same load at every code (``signoff sim -j 2 --out build/signoff/rxpi4e_C
    signoff/lane.toml rx_clock --corner C``, 218 transistors): at tt
    steps 8.4 to 20.3 ps, duty 27.1 ps at code 3, tap spacing 6.3 ps, no failure; at tt and -40 C
    steps 7.2 to 22.8 ps, duty 27.4 ps, spacing 8.9 ps; at ff steps 6.0 to 26.0 ps, duty 14.1 ps,
    spacing 5.5 ps, no failure; at ss steps -37.9 (the wrap) to 24.8 ps, duty 13.9 ps, spacing 36.6 ps,
    the lock moving by 12.2 ps (2 failures); at ss and -40 C steps 0.8 to 23.0 ps, duty 11.2 ps, spacing
    15.3 ps, the lock moving by 4.6 ps (1 failure). The duty row is met at ff, ss and slow and cold, and
    tt's largest step is 0.3 ps over the row. At 1.25 GHz (``signoff sim -j 2 --out
    build/signoff/rxpi4e_2g5_C signoff/lane.toml rx_clock_2g5 --corner C``) the three rows are met at
    tt (step 18.4 ps, spacing 3.1 ps) and ff (17.0 ps, 3.7 ps); at ss the lock is 147.9 ps off and
    moving, step 26.8 ps, spacing 47.5 ps, 2 failures.

22. As 21, with the detector's tail always on in place of the window from t3. In a hand lock deck at ss
    (100 ns) the lock error approached 0 from -59 ps and slowed (-7.4 ps at 98 ns), where with the
    window it passes 0 at about 2 ps a period and goes on; with the diodes' bleeds removed instead it
    went on at about 0.6 ps a period through -1.8 ps at 98 ns. In the block deck at tt (``signoff sim
    -j 2 --out build/signoff/rxpi4f_tt signoff/lane.toml rx_clock --corner tt``) the loop settled
    216 ps off and still moving, steps -24.9 to 57.4 ps, duty 37.8 ps, 2 failures (at -40 C 254 ps off,
    2 failures). ff and ss were stopped unfinished. Taken back; the window stays. That the window is
    where the ss offset comes from is suggested by the hand decks and not shown.

Attempts 23 to 30 are on the loop alone. Hand lock decks are the block deck's start with sign-off's corner
headers, lock only, 100 ns, with 0 V sources in series with the push and pull outputs (MPPO and MNPO),
so that each period's pump charge can be read (schematic, not sign-off runs).

23. Pump current trace at ss, the circuit of attempt 21 (hand lock deck): the pump's net charge each
    period pulls vcp down at every lock error from -82 to +48 ps, -5.5 fC at -76 ps and still -1.6 fC
    at +48 ps, so the loop moves the error at about 2 ps a period through zero. With the window shut
    the push output carries about 1.4 uA and the pull output about 5 uA, and the pull current never
    falls below 3.8 uA. The pull path's NMOS mirror gains with vcp above its diode: DC copies at ss give
    1.2 to 1.7 at 0.75 V against 0.9 to 1.1 at 0.35 V (1 to 20 uA), and vcp sits at 0.77 to 0.8 V
    there, so most of the excess comes from the bleeds' idle currents through a mirror that gains. With
    the whole tail on one side the push output peaks at about 12 uA at ss against 42 uA at ff, and
    the line at ss runs close to its shortest delay (913 ps with vctrl at vdd), so the loop's gain
    there is small: the offset is that excess charge divided by a small gain. The same deck at 1.25 GHz and ss starts 112 ps long and
    pulls further.
24. The diodes reset to vdd and the pull mirror to ground while the window is shut (PMOS on t3, NMOS
    on t7) and no bleeds (hand lock deck, ss): the pump gave no charge at all (not traced further).
    Taken back.
25. An NMOS cascode on the pull mirror (a diode stacked on MNPM, its copy over MNPO) with the tail of
    attempt 21 (hand lock deck, ss): the lock error still -63.6 ps at 78 ns and moving, slower than
    before. Taken back here; tried again in 27.
26. Starving devices twice as wide (5.6 um and 2.6 um), the floor halved and the legs' copy MNBL twice
    as wide, so that the legs keep their current (hand decks): the shortest delay at ss falls from
    913 to 694 ps, below the 800 ps of 1.25 GHz. With the tail source of 27 (no precharge) the loop
    settled by 45 ns at
    tt, ss, ff and slow and cold, the lock -17.9, -4.8, -41.7 and -6.4 ps. But the line no longer
    keeps its duty: at tt d1 to d9 takes 1024 ps for a rising edge of d1 and 888 ps for a falling one
    (1020 and 1009 ps before), since the loaded odd stages now rise more slowly than they fall and
    the light even stages do not. 1.8 um inverter PMOS in the odd stages balanced tt (1025 and
    1031 ps) and put ss 177 ps the other way. Not kept.
27. The tail as a t3 switch (1 um) over a current source on vbn (MNPS, a line stage's NMOS bias), and a
    0.3 um PMOS on t3 that holds the tail at vdd while the window is shut (hand lock decks). Without
    the PMOS the tap that rose first with the window shut recharged the tail from its own diode each
    period; on the line of 26 the PMOS moved the lock from -41.7 to 3.1 ps at ff and from -17.9 to
    23.9 ps at tt. On the present line the lock then settles at every corner (0.1 ps or less in the
    last 10 ns), d9 late by 23.3, 26.7, 21.0 and 16.3 ps at tt, ss, ff and slow and cold. With the
    cascode of 25 it sat at 1.8 ps at ss (still moving by 1.9 ps in the last 10 ns) and 1.6 ps at ff,
    but the start was slower at both. With the push mirror at 5 um (1.25 times) in place of the
    cascode: 9.9, 15.3, 4.6 and 3.9 ps, all settled.
28. 27 with the 5 um push mirror (commit 0202f4a, 220 transistors), ``signoff sim -j 2 --out
    build/signoff/loop_a_C signoff/lane.toml rx_clock --corner C``: at tt lock 9.0 ps, tap spacing
    3.9 ps, steps 6.7 to 20.0 ps, duty 25.1 ps, no failure (at -40 C lock 4.7 ps, spacing 4.3 ps);
    at ss lock 15.1 ps, spacing 6.2 ps, steps 0.2 to 21.7 ps, duty 21.3 ps, no failure (at -40 C lock
    4.0 ps, spacing 5.8 ps); at ff lock 2.6 ps, spacing 5.2 ps, steps 6.6 to 27.5 ps, duty 18.4 ps, no
    failure. At 1.25 GHz (``signoff sim -j 1 --out build/signoff/loop_a_2g5_C signoff/lane.toml
    rx_clock_2g5 --corner C``) tt and ff meet all three rows (spacing 3.0 and 4.0 ps); at ss vctrl
    sits at 1.10 V and the lock 94.2 ps long, spacing 30.0 ps, no failure. A hand copy of the ss deck
    that prints each code reads 0.8 to 1.7 ps of spacing, 2.8 ps at code 31 and 6.2 ps at code 63:
    the read edges of those two codes straddle a change of phase5, which switches tree B's pass gates
    on t3 and t7. 20 kohm and 50 fF between vctrl and the legs' MNBL changed no code by more than
    0.2 ps, so the kick does not come through the legs' bias.
29. 10 kohm under each side of the NMOS mirror (hand lock decks): with the 5 um push mirror the lock
    moved to 5.4 ps at ss and -4.7 ps at ff; with a 4.6 um push mirror (1.15 times) to 6.6, 9.1,
    2.9 and -0.5 ps at tt, ss, ff and slow and cold, all settled.
30. 29 in the design (commit 8dd38de, 220 transistors), ``signoff sim -j 2 --out build/signoff/loop_b_C
    signoff/lane.toml rx_clock --corner C`` (``-j 1`` for ff) and ``signoff sim -j 1 --out
    build/signoff/loop_b_2g5_C signoff/lane.toml rx_clock_2g5 --corner C``; the design notes give the
    table. The loop settles at every corner and rate and the tap spacing is within 5 ps everywhere
    except ff (5.2 ps) and 1.25 GHz at ss (29.7 ps, the line's shortest delay above the period).

Items 31 to 38 are on the interpolator and the duty corrector alone, on attempt 21's loop.

31. Interpolator: the mixing node of attempt 21 at codes 0 to 19, each held three periods (hand deck at tt,
    ``python3 build/hand/deck.py base_tt --codes 0:19 --hold 3``, lock and start as the block deck; the
    hand decks live in ``build/hand`` and are not committed). The rising crossing of the node at code 0
    comes 147 ps after the lower phase's buffer edge and about 95 ps before the upper one's, because the
    7.5 kohm current (about 80 uA against the legs' 16 units of 14 uA) turns at the crossing and pushes
    the node towards the trip while the legs still mix. The node's own crossing therefore moves by 4,
    6, 8 and 13 ps for codes 1 to 4 and by 25 to 38 ps for codes 6 to 8, at a slope that falls from 2.4
    to 0.9 mV/ps; the squaring chain's delay (mix to square 75 to 100 ps, square to ck 200 to 217 ps)
    follows the slope and smooths this into ck steps of 12 to 20 ps. The duty of a period inside one
    code moves from -0.2 ps at code 0 to -10 ps at code 8 and back to 0 at code 15. The block deck reads
    the duty on the first rise one period after a code change, and for the codes whose rise lands late
    in its period (codes 0 to 4 and 63 at tt) that pulse's fall comes after the next code change. That
    fall moves by about 1.4 steps, as the node still holds the previous code's peak, so these codes read
    +17 to +27 ps where their steady duty is -3 to +1 ps; 27.1 ps at code 3 in sign-off is such a read.
    At ff the same codes read 6 to 13 ps, as their steady duty there is -2 to -8 ps.
32. Interpolator: other holding resistors and a linear hold (hand decks on sign-off's schedule, codes 0 to
    63 and back to 0 two periods each, ``python3 build/hand/full.py VARIANT tt,ff,sscold``, each on a copy
    of the netlist with the change; sscold is ss at -40 C):

    =========================================== ================= ================= ===============
    Hold                                        tt steps, duty    ff steps, duty    ss, -40 C steps
    =========================================== ================= ================= ===============
    7.5 kohm from square (attempt 21)           8.4 to 20.3, 27.1 5.9 to 26.0, 14.1 0.8 to 23.0
    10 kohm from square                         7.0 to 20.9, 25.0 5.2 to 25.7, 15.2 -1.0 to 25.4
    12 kohm from square                         5.3 to 20.8, 21.6 5.3 to 27.2, 16.5 -2.2 to 27.6
    15 kohm from square, 15 kohm to a trip copy 4.7 to 21.4, 21.4 4.5 to 26.3, 16.4 -0.2 to 26.7
    =========================================== ================= ================= ===============

    The trip copy was a shorted inverter of 0.3 um by 0.9 um with 100 fF. With 15 kohm from square the
    bow inside quadrant 0 flattens (15.6 to 19.5 ps at ff, codes 0 to 19 held three periods), but the
    reads one period after a change are off by up to 4 ps at tt and 8.7 ps at slow and cold (code 8,
    30.0 ps step), since a weaker hold leaves more of a code change's charge on the node. That charge
    comes from legs that switch apart: from code 15 to 0 the four legs' inputs switch 70, 86, 117 and
    169 ps after the change at tt and 127 to 246 ps at slow and cold, as each select node carries its
    weight's gates behind equal pass gates. 20 and 30 kohm to the trip copy alone left the duty wandering
    by up to 24 ps from code to code at tt.
33. Interpolator: select timing (hand decks). Select pass gates and complements scaled with the weight
    read code 16 20.4 ps late at tt (three-period holds), as phase4 then carries three times the gates
    and the exclusive-or's glitch at a quadrant change passes to the legs. MIM on the lighter selects,
    so that all four carry bit 3's load, made the legs switch within 3 ps of each other but 170 ps after
    the change (tt): steps 8.1 to 20.9 ps and duty 36.0 ps at tt, 5.6 to 26.3 ps at ff, -8.1 to 42.5 ps
    at slow and cold. Two inverters on each code bit and on phase4 ahead of the exclusive-or gates (228
    transistors) read code 16 about 10 ps late: 2.0 to 26.2 ps at tt, 6.2 to 26.9 ps at ff. Taken back.
34. Interpolator: slower leg inputs (hand decks, sign-off's schedule). The tree buffers at half width
    (1.5 um by 2.2 um, spares alike): steps 8.3 to 19.0 ps with duty 22.1 ps at tt, 9.6 to 23.3 ps with
    35.4 ps at ff; at a third: 5.7 to 20.6 ps with 31.1 ps at tt and 10.1 to 23.8 ps with 43.0 ps at ff,
    as the buffers' delay then follows their number of legs. Leg pass gates at 0.15 um by 0.26 um: 8.5 to
    20.5 ps at tt and 5.7 to 26.5 ps at ff, no change. A fit of non-binary weights to attempt 21's curves
    at tt, ff and slow and cold (interpolating each quadrant's delay against its weight; not simulated)
    found no set with a largest step under 25.4 ps, as the bow moves with the corner.
35. Interpolator: leg NMOS starving devices at 0.39 um in place of 0.325 um, so that a unit pulls what it
    pushes at mid-supply (12.1 against 14.4 uA at tt before; DC sweep of one leg): hand decks give 8.4 to
    20.3 ps with duty 26.7 ps at tt, 5.9 to 25.8 ps with 14.2 ps at ff and 4.3 to 22.3 ps with 11.4 ps at
    slow and cold (0.8 to 23.0 ps before).
36. Interpolator: a hold that turns about a quarter period after the crossing, so that it no longer pushes
    the node while the legs mix (hand decks). 7.5 kohm from ckb in place of square: 8.2 to 20.8 ps with
    duty 22.1 ps at tt, 5.9 to 25.5 ps with 15.1 ps at ff, -1.4 to 22.8 ps with 9.2 ps at slow and cold.
    A restoring leg of six unit legs driven by a delayed copy of the node (ck, even or passed) in place
    of the resistor, with 130 fF on the node: inside quadrant 0 the steps ran 12.2 to 18.4 ps at ff, but
    over the sweep the leg from passed gave 3.3 to 20.8 ps at tt, 4.8 to 27.6 ps at ff and -6.6 to 34.0 ps
    at slow and cold, where the gate chain's delay reaches almost half a period. A deck with current
    sensors in the node's branches (ff, leg from ck, 65 fF) showed the first squaring inverter's gate
    current at up to 120 uA against the legs' 224 uA, and the node swinging from 0.15 to 1.18 V, where the
    legs lose their current near the rails.
37. Interpolator: the restoring leg behind a copy of a line stage on the legs' bias, driven by square, so
    that it turns the squarer's delay plus about an eighth of a period after the crossing; no holding
    resistor; legs as in 35 (hand decks, sign-off's schedule):

    ====================================== ================= ================= ===============
    Restoring leg, first squaring inverter tt steps, duty    ff steps, duty    ss, -40 C steps
    ====================================== ================= ================= ===============
    6 units, 3 um by 9 um                  7.7 to 19.9, 18.7 5.5 to 26.0, 14.9 -0.1 to 21.7
    8 units, 3 um by 9 um                  9.6 to 20.5, 20.5 5.5 to 25.5, 13.5 1.6 to 20.2
    10 units, 3 um by 9 um                 8.8 to 22.4, 17.0 3.8 to 27.0, 15.0 2.7 to 20.9
    8 units, 2 um by 6 um (commit 4c428a6) 8.8 to 21.5, 13.4 5.9 to 25.7, 14.2 0.3 to 21.3
    8 units, 1.5 um by 4.5 um              8.3 to 22.1, 14.2 4.4 to 27.2, 14.8 -
    6 units, 3 um by 9 um, 85 fF node      -                 6.2 to 27.4, 17.0 -3.5 to 24.9
    ====================================== ================= ================= ===============

    6 fF and 13 fF on the delayed copy moved the bow to codes 1 to 4 at tt and gave 30.5 and 33.6 ps at
    ff (code 34). Sign-off of that circuit, commit 4c428a6 (``signoff sim -j 2 --out build/signoff/mix23_C
    signoff/lane.toml rx_clock --corner C`` and ``signoff sim -j 1 --out build/signoff/mix23_2g5_C
    signoff/lane.toml rx_clock_2g5 --corner C``, 226 transistors; the design notes give the table): at
    tt steps 8.8 to 21.5 ps, duty 13.3 ps at code 24, skew 2.6 ps, no failure; at tt and -40 C 8.7 to
    22.2 ps, duty 22.3 ps at code 63; at ff 5.9 to 25.7 ps, duty 14.2 ps; at ss -59.8 (the wrap) to
    24.4 ps, duty 19.7 ps, 2 failures; at ss and -40 C 0.3 to 21.3 ps, duty 8.6 ps, 2 failures (the lock
    moving by 4.6 ps and the ck edge by 3.6 ps); at 1.25 GHz 5.5 to 17.1 ps at tt and 5.4 to 19.0 ps at
    ff, no failure, and at ss 34.7 ps with the lock 147.8 ps off and moving. The duty row is now met at
    tt and ff. At ss the loop moves vctrl from 0.81 to 0.69 V during the sweep, the restoring leg's
    current and delay move with it, and the duty loop trails by 10 to 20 ps; a hand deck at ss locking
    for 200 ns (vctrl flat by 170 ns) reads steps of 5.5 to 24.7 ps and duty 13.9 ps (attempt 21's
    circuit in the same deck: 2.1 to 23.9 ps and 8.9 ps).
38. Interpolator: the small steps at codes 31 to 32 and 63 to 0 (6 ps at ff, 0.3 ps at slow and cold). At
    these changes phase5 moves tree B and its spare between t3 and t7; the spare's or tree's buffer input
    is charged from t3, the detector's window, and vctrl takes a step of 4 mV that rings for about 10 ns
    (hand deck at ff, codes 24 to 40 held three periods): the tap spacing reads -5.5, -1.5 and -3.6 ps at
    codes 32 to 34 where it is -2.8 ps elsewhere, and codes 33 to 36 read 2 to 6 ps off. Without the
    spare B pass gates (a diagnostic only) code 32 read 21 ps late instead; a stronger phase5 complement
    and 10 fF on tree A's selects changed nothing. The detector needs a window tap that no tree switches.

Not yet tried: a line whose shortest delay at ss is below 800 ps and that keeps its duty (attempt 26),
for example the wider starving devices with an even load on every stage; the bow of the steps inside a quadrant (12 to
20 ps at tt against the ideal 15.6 ps in a hand copy of attempt 19's deck, 26 ps at ff in attempt 21); the duty's move with the weight inside a quadrant
(27 ps at tt), for example a duty loop fast enough to follow a code or a trip that follows the mixing
node's swing; and a smaller cell (220 transistors against about 150).

Phase step of tx_clock at ss and at slow and cold (tx_phase_step, tx_phase_step_cold)
-------------------------------------------------------------------------------------

The rows ask for 20 ps or less between neighbouring codes at every corner, largest at ss, and at
slow and cold. The present tx_clock gives 19.2 ps at tt, 21.4 ps at ss, 18.1 ps at ff and 23.2 ps at
slow and cold, with 656.9 ps of range at ff (attempt 17). Before it, the 6-bit tx_clock gave 19.1 ps
at tt, 20.8 ps at ss (code 40 to 41) and 19.5 ps at ff, with 653.8 ps of range at ff (``signoff sim
signoff/lane.toml tx_clock --corner C``, schematic). On that line the steps at ss fall from 18.6 to
15.7 ps across each group of eight codes, because a unit on stage 4 delays less as its stage fills,
and they are about 1.4 ps larger while bit 3 loads stage 3. Attempts 2 to 5 are hand decks of
sampled codes with sign-off's corner headers (schematic).

1. The 5-bit layout with every unit doubled and a new bit 0: 21.67 ps and a -3.8 ps step at ss, 584
   ps of range at ff (``signoff sim``, and a hand deck at ff).
2. Bit 5 alone on stages 1 and 2 with 1.9 kohm stages: 19.9 ps at ss, 632 ps at ff.
3. 2.1 kohm stages with bit 3 at 28 units: a 32.5 ps step at ss from code 15 to 16.
4. Bits 0 and 1 moved beside bit 5 on stages 1 and 2: -1.2 ps at ss from code 32 to 33.
5. Five stages with the input inverter removed: steps of -69 ps at ss.
6. 2.1 kohm, 63, 31 and 31 units for bits 5, 4 and 3 on their first stages: 20.8 ps.

Scaled from the runs above (not run), a 7.8 um rppd would bring the step under 20 ps and the range
at ff to about 620 ps, so the two rows do not both hold with this layout. A fifth stage, which keeps
each node lighter, needs two more transistors a clock and an inversion elsewhere.

At slow and cold the line of attempt 6 gives 22.7 ps with 1018.2 ps of range (``signoff sim
signoff/lane.toml tx_clock --corner ss``, whose tx_phase_step_cold row runs ss at -40 C, schematic).
Attempts 7 to 14 are hand decks of the ck0 line alone over all 64 codes, with the kit's corner
libraries at the sign-off corners' supply and temperature (schematic). On the line of attempt 6 this
deck reads 22.8 ps and 1016.4 ps at slow and cold and 20.1 ps and 653.0 ps at ff, against 22.7, 1018.2,
19.5 and 653.8 ps from the block deck. Slow and cold is called sc below.

7. Bit 4 whole on stage 3 beside bit 3, and stage 4 for bits 0 to 2 alone, weights unchanged: the
   small steps became alike in every group (23.5 to 18.4 ps at sc), but bit 3 delayed half as much
   with bit 4 on, and the step from code 55 to 56 was -92.4 ps at sc and -24.4 ps at ff.
8. Bit 3 split over stages 1 and 2 beside bit 5, bit 4 whole on stage 3: -67.3 ps at sc from code
   55 to 56, for the same reason.
9. The line of attempt 6 with 16, 32 and 48 fixed 1.7 fF units on stage 4: the small steps' ratio of sc
   to ff fell from 1.86 to 1.70 and 1.57, but the range at ff fell to 637.2, 620.6 and 604.3 ps, the
   delay at code 0 at sc rose by 95, 177 and 245 ps, and the duty error at sc grew to 54.5, 63.0 and
   71.3 ps. With 32 units the steps in the groups with bit 4 on were still 31 % smaller at sc.
10. Fixed units on stages 3 and 4 (12 and 16) with the bits reweighted twice toward equal ratios at
    sc and ff: 610.0 ps at ff, 83.5 ps from code 31 to 32 at sc and -2.8 ps from code 39 to 40.
11. Five stages, with the input inverter removed to keep the polarity, and every bit on its own
    stages (bit 5 on stages 1 and 2, bit 4 on stage 3, bit 3 on stage 4, bits 0 to 2 on stage 5),
    95 transistors in all: no bit changes another's step, and the small steps were 18.2 to 27.6 ps at
    sc against 10.2 to 13.2 ps at ff in every group, with 668.3 ps of range at ff. The carries were
    not yet weighted (-75.1 ps from code 31 to 32 at sc, and 52.0 ps from 32 to 33).
12. As 11 with fixed units on stages 4 and 5 (20 and 36), then with 0.7 times the resistor and 1.43
    times the unit area on every stage (fixed units 16 and 24) or on stages 1 to 3 (32 and 40): the
    small steps' ratio of sc to ff fell to 1.70 to 1.75, but the delay at code 0 at sc rose to 966 to
    1186 ps, the highest codes passed the deck's 2 ns read window, and the duty error at sc reached 81
    to 96 ps.
13. As 11 with inverters half as wide and fixed units on stages 4 and 5: 1234 ps at code 0 at sc,
    and the read window was passed from code 55.
14. Bottom-plate switches 1 and 5 um long on bits 0 to 2, so that a unit counts less where the
    switch is slower: 22.3 ps at sc with 1 um, and with 5 um the code was no longer monotonic
    (-58.4 ps at sc).

A stage's delay grows more slowly than its load, because a loaded node does not settle within the
half period of 1 ns, and most of all at sc: with an 8 ns clock period the same line reaches 1337.2
ps at sc instead of 1016.4 ps, and its small steps are alike in every group (hand deck as above).
This is what holds the range at sc to 1.56 times that at ff, while the kit's passives alone give
1.49 and the inverters more. A unit switched on a lightly loaded stage keeps its whole delay at sc
(1.86 to 2.0 times its ff delay), a unit on a loaded stage does not (1.5 times). The largest step at
sc is therefore a small step on a light stage 4, and the steps on a loaded stage 4 are about two
thirds of it. Every line tried that meets 650 ps at ff either shares a stage between two bits, which
makes one bit's step depend on the other (attempts 6, 7 and 8), or gives the low bits
a light stage whose step at sc is 1.9 to 2.0 times its ff step (attempt 11). Loading the light stages
with fixed units evens the ratios but moves the code-0 delay at sc past what the 2 ns read window
and the word clock leave (attempts 9, 12 and 13).

Attempts 15 to 17 move the trips of stage 4 and the buffer to hold the duty error, which the UI
widths at the mux output follow (design notes, TX phase line at slow and cold).

15. The phase buffers' PMOS at 12 um instead of 13.2 um: 21.4 ps at ss and 23.3 ps at slow and cold
    (block deck), with -0.2 ps from code 55 to 56 at slow and cold. At 10 um the hand deck gave 22.5
    ps at ss and -6.0 ps from code 31 to 32.
16. 12 um buffer PMOS, 16 um stage 4 PMOS, and bit 4 as 27 units on stage 3 and 36 on stage 4:
    16.7, 21.1 and 17.6 ps at tt, ss and ff, 23.0 ps at slow and cold, and 656.3 ps of range at ff
    (``signoff sim signoff/lane.toml tx_clock --corner C``, schematic), but every code 13 to 20 ps
    slower, which moved the training at ff (design notes). With the 13.2 um buffer and the same stage
    4 the hand deck gave 20.6 ps at ss and 22.4 ps at slow and cold, but 22.2 ps at ff with 651.4 ps
    of range.
17. The present line: as 16 with the stage 4 PMOS at 13.2 um. 19.2, 21.4 and 18.1 ps at tt, ss and
    ff, 23.2 ps at slow and cold, and 656.9 ps of range at ff (``signoff sim signoff/lane.toml
    tx_clock --corner C``, schematic).

What is left to try: an interpolator between neighbouring TX phases, which are one UI apart at every
corner, so that its range follows the clock rather than the kit's corners, or a delay-locked line.
Either needs more transistors than the slice's 1600 leave to this block.

Replica capacitance share (replica_cap_share, a row of the project's own)
-------------------------------------------------------------------------

The row asks for rep at a quarter of the pad's whole capacitance (0.225 to 0.275), from the hybrid
capacitance deck ``bench/blocks/hybrid_cap.sp``.

1. With a 45 fF MIM on rep, as first drawn: 0.38 to 0.45 (hand deck at tt).
2. With the MIM removed: 0.29 to 0.37 at tt, 0.29 to 0.37 at ss, 0.29 to 0.35 at ff.
3. With the balance termination taken out of a scratch netlist: the quarter-scale legs alone give
   0.23 to 0.26, and the termination adds about 34 fF.

A MIM can only add capacitance, so the row needs a termination with less capacitance (smaller
switches in its legs), which is left open.

4. Measured again, the quarter-scale legs without the termination give 0.306 and 0.228 at tt (a
   scratch netlist through the deck), so the legs alone miss the row as well: rep has its larger
   capacitance in the same state of its own legs as the pad, and rep runs on the inverted data.
5. The 7-bit replica (switches 14.2 and 9.5 um in all, rhigh half slices, a 3.6 by 3.6 um MIM on
   each half's base pull-down node) gives 0.241 to 0.261 at tt, 0.252 to 0.273 at ss and 0.229 to
   0.261 at ff, at balance codes 8, 64 and 119 and both data states (``signoff sim signoff/lane.toml
   hybrid_cap --corner C``, schematic). The row is met. The margins are 0.002 (ss, code 64, data
   high) and 0.004 (ff, code 119, data high): the pad's own capacitance moves by 6 % from ss to ff
   and the termination's by about 10 fF over the code, and rep follows neither. A sweep of every
   eighth code and of codes 63, 65, 120 and 127 through a copy of the deck at ss and ff stayed
   within 0.225 to 0.273, so no code between the three checked ones is worse.

Hybrid DC move (hybrid_dc, a row of the project's own)
------------------------------------------------------

The lane bench prints this row, and the 7-bit replica has not been through it. The figures below
are estimates from the replica deck and from design runs outside the decks.

1. The 5-bit code, with the extracted rx_front (``make lane CORNER=C``): 2.7, 0.15 and 3.0 mV at tt,
   ss and ff, with about 5.6 mV a code at ss.
2. The 7-bit code: the replica deck's step at the summing node is 1.0 to 2.3 mV a code at tt, 1.0
   to 1.8 mV at ss and 1.4 to 3.1 mV at ff between the codes of the 58 and 125 ohm lines
   (``signoff sim signoff/lane.toml replica_dc --corner C``, schematic). Near the codes that the
   lane trained before (about 590, 480 and 690 ohm at tt, ss and ff) half a code leaves at most
   1.0, 0.8 and 1.4 mV.
3. The part that no balance code removes comes from the trace. A linear step run (50 ohm and 540 fF
   at the pad, the package trace model, far end 50 ohm and 180 fF) gives the pad an effective
   impedance of 51 ohm at the edge, 102 ohm 200 ps later, 105.4 ohm at 300 to 400 ps and 103.9 ohm
   at DC, the slow fall being the trace's skin effect. The lane samples 174, 207 and 283 ps after
   our pad edge at tt, ss and ff, where the pad sits about 2.1 % below, 0.9 % below and 1.4 % above
   its DC impedance. The balance code nulls the current bit there, so a held bit leaves about 2.8,
   1.2 and 1.8 mV at the summing node. Our estimate of hybrid_dc is therefore 2 to 4 mV at tt, 0.4
   to 2 mV at ss and 0.4 to 3 mV at ff, with tt still above the row.
4. A series-RC leg on rep was sized against the trace. An AC run at tt (tx_driver, pad_esd and the
   trace model at the pad, tx_replica at balance code 52, 1 A into each node, schematic) shows rep's
   impedance at a quarter of the pad's within 1.4 % from 10 MHz to 1.2 GHz, then 4.5 % high at 1.9
   GHz and 11 % at 3.1 GHz, because the trace looks like about 100 ohm with 300 fF at 1.2 GHz. The
   trace's own input impedance (AC run of the model alone, far end 50 ohm and 180 fF) is 103.9 ohm
   at DC, 104.7 ohm at 150 to 300 MHz, 97.5 ohm at 1.2 GHz, 81 ohm at 2.5 GHz and 64 ohm at 5 GHz,
   so the 55 ohm that the pad sees belongs to the first 50 ps of an edge, not to 1 GHz. Following
   it to 3 GHz needs about 45 fF more on rep with a time constant near 50 ps. The hybrid capacitance
   deck counts that at 1 GHz (0.08 of the pad), against margins of 0.002 to 0.004, and a leg slow
   enough to look resistive at 1 GHz does not reach the edge. The leg was therefore not built. No
   resistor-capacitor load can follow the rise from 103.9 ohm at DC to 104.7 ohm at 200 MHz.

What is left is the trace's mismatch at the sampling instant (about 1 to 3 mV) and half a code. A
leg that follows the trace can only be built once the capacitance row counts it on rep against the
trace on the pad.

On the lane, the 7-bit replica gives 2.33, 1.77 and 2.93 mV at tt, ss and ff (``make lane CORNER=C``
on commit 9ed1d57, trained balance codes 22, 36 and 16), against 2.7, 0.15 and 3.0 mV with the 5-bit
replica. The row is met at ss, and the residue at tt and ff is the trace's mismatch at the sampling
instant that the estimate above gives.

Margin with the skew present at training (margin, model_training_skew; met on the model)
-----------------------------------------------------------------------------------------

The margin row takes the worst lane of both ends over three trainings on the model: at the bench's
launch with the sampling instant shifted by -30, 0 and +30 ps after training, and trained afresh with
the forwarded clock 30 ps early and 30 ps late against the far data, each at its trained instants.
model_training_skew counts the lanes that did not link in the two skewed trainings. On the RC line
(``signoff sim signoff/lane.toml model --corner C`` on commit 3b4be95) the margin is 24.09, 44.4 and
-54.3 mV at tt, ss and ff, and at ff with the clock 30 ps early 7 lanes of 8 do not link (end A
finds no passing rx code on lanes 2 to 7). The 302 ps rx range at ff holds no passing run once the
clock comes 30 ps early. At the bench's launch the worst lane of end B keeps 5.1 mV at ff.

1. The delay-locked rx_clock of the open limit below (attempt 21's circuit), with the search on the
   circle, the folding model and the edge-aligned launch from the history of the main branch, and
   these trainings (``signoff sim -j 4 --out build/signoff/int-C signoff/lane.toml model --corner C``,
   schematic and model, on a branch that was not kept). At tt every row of the model held. The margin
   was 36.3 mV, no lane failed in the skewed trainings or at any of the eight launches, and the
   trained instant sat 7.8 ps from the far centre. At ff the margin after training was 29.9 mV and
   the late training kept 36.9 mV, but with the clock 30 ps early end B's lane 7 timed out (cause 9),
   leaving -118.2 mV, and two lanes of end B trained code 35, 30.3 ps from the far centre, which the
   model's centring assertion refuses. Launches 1 and 5 (125 ps) lost 7 lanes each, because end A's
   tx sweep saw one echo sign at all 64 codes: the sign changes only in a dip of the echo pulse
   about our own edge, narrower than two tx steps at ff. At ss the rx table did not rise with the
   code, since the loop had not settled, and the bench stopped.
2. As 1 on the final bursts, with a tx code classed by whether the echo's agreement with our current
   bit reaches half the window's votes (at ff it dipped to 12 of 128 near our edge without changing
   sign), and with a detector whose loop settles at every corner (tap spacing 3.9, 6.2 and 5.2 ps at
   tt, ss and ff), same command, schematic and model. At ff every launch linked every lane, the
   margin after training was 34.5 mV and the skewed trainings kept 39.8 and 39.0 mV, but with the
   clock 30 ps early one lane trained rx code 35, 30.3 ps from the far centre, which the model's
   centring assertion refuses, so the margin was not printed. The transistor lane at tt
   (``signoff sim -j 4 --out build/signoff/int-lane-tt signoff/lane.toml lane --corner tt``, 3.5
   CPU minutes of block runs) sampled on the far eye's centre (0 ps), with our edge 217.6 ps from the
   sample and the silent replay within 18.4 %, but the tap_data edge came 132.4 ps before the sample
   and the lane made 7 errors in 144 bits. It stays in the history of the main branch, not the tree.
3. On the RC line, the receive sweep setting its code four codes before the passing run's centre,
   with the first end's half move of the clock-source section's attempt 3 (quick runs of the model
   bench's trainings on the parameter files of the model bench runs of commit 6f48d28; branch
   half-move, commit 3c3fe57): 43.8, 43.4 and -57.8 mV at tt, ss and ff, with 3 lanes lost at ff at the
   bench's launch. With the rx tables stretched to 960 ps on the model and two codes before the centre,
   every lane linked in every training and the margin was 35.1, 43.0 and 29.8 mV, so on the model the
   row needs the range. Taken back.
4. The delay-locked rx_clock on the integration of attempt 2 with the loop's pump and the restoring
   leg drawn in, the half move and the receive code one code before the run's centre (the clock-source
   section's attempt 6; branch pi2, commit 014cace): every lane linked in every training and the
   margin was 36.4, 42.6 and 33.3 mV at tt, ss and ff, but the model's centring assertion (25 ps) fired
   at tt and ff, at 25.3 to 33.5 ps before the far pulse's centre, and at the run's centre the margin
   was 36.4, 41.4 and 32.3 mV with the assertion at ff (25.3 ps). The interpolator misses its step (21.4
   ps) and duty (15.7 ps) rows at tt, which the RC line meets, so it stays out of the tree.
5. The replica's edges aligned with the pad's and the tx sweep that this needs (the clock-source
   section's attempt 7; the clean-clone CI run of commit dcedd8b): 24.13,
   38.93 and -54.11 mV at tt, ss and ff. At ff with the clock 30 ps early 4 lanes did not link, against
   3: end A's lanes 5 to 7 centred a cut run at rx code 16 (-16.6 mV at their trained instant), and end
   B's lanes 4 to 7 ended their echo adaptation at a rail (cause 7), lane 4 at rx code 16 with -54.1
   mV. At the bench's launch the worst lane at ff kept 25.0 mV, against 5.1 mV. In the tree.
6. As 5, with the lag taken one bit earlier and a second TX sweep where the first sweep keeps a run of
   the lower class (design notes, "Alignment one bit late at the middle tx code"; the clean-clone CI
   run of commit a4d7651, with the tap predrive's junction loads of the next section): 24.13, 39.61 and
   24.65 mV at tt, ss and ff, and every lane linked in the skewed trainings. The lanes lost at ff had
   trained tx code 48 after a sweep that saw no edge of our own, not only a cut run of rx codes. Both
   rows are met; the rx range's own rows (rx_phase_range, sampling_centre) are not.

Forwarded clock from each end's clock source (model_source_training, source_margin)
-----------------------------------------------------------------------------------

The model bench trains both ends with each end forwarding the clock from its own clock source, so
that a far lane's tx code moves its data (design notes, "Forwarded clock from each end's clock
source"). Both rows take the lanes of both ends, the margin with +-30 ps after training. With
the training as it was (``signoff sim signoff/lane.toml model --corner C`` on commit 71e8975), 8, 0 and
8 lanes did not link at tt, ss and ff, and the margin was 16.2, -45.7 and -68.0 mV.

1. Final bursts: each end goes quiet and sends a final burst once its tx code is final, the other end
   centres its rx phase again on it, and the first end adapts its echo again (model bench, the same
   command on the commit that brought them in). 0, 0 and 3 lanes did not link, and the margin was
   19.96, -179.5 and -11.5 mV. At ff end B's echo adaptation ends at a rail on three lanes, with the
   302 ps rx range. At ss the first end samples 123 ps before its own next edge on lane 1 (377 ps
   after its edge, against 239 ps at the second end), because its sample moves by the whole of the
   second end's tx move. The bench's other trainings, with the clock following the far tx code, kept
   their figures, and with the clock 30 ps early at ff 3 lanes failed against 7 before.
2. As 1, with the second end's tx code moved only half way from the middle code to the centre that its
   sweep found (taken within 20 codes of the middle code), so that both ends share the distance
   (hand runs of the model bench, ``model.run_bench`` on the parameter files of the model bench runs
   of commit 71e8975). With the clock from each end's source: 0, 1 and 0 lanes did not link, margin
   39.6, -115.7 and -11.5 mV, and at ss the two ends sampled 333 and 359 ps after their own edges on
   lane 1. With the clock following the far tx code, where nothing couples the ends, the margin fell
   to 23.2, 9.2 and -1.6 mV, since the second end's edge then moves off half a UI for nothing. Taken
   back.

The figures of attempts 1 and 2 come from the model's clock-source case as it was then, which placed
the two ends' own edges as no phase of their clock sources gives. The reading drawn from them, a sum
of the two ends' edge-to-sample times set by the path delays alone, is withdrawn.

The model bench now places both ends for one phase of the two clock sources and trains at four phases
a quarter UI apart, each at the bench's launch and with the forwarded clock 30 ps early and late (design
notes, "Forwarded clock from each end's clock source"). With the final bursts of attempt 1 (``signoff
sim signoff/lane.toml model --corner C`` on the commit that brought in the sweep): 5, 8 and 1 lanes did
not link at tt, ss and ff, and the margin was -192.3, -238.7 and -55.9 mV. At tt and phase 0 every lane
of the first end samples 17 to 38 ps before its own next edge, 33 ps or less from the far centre: the
second end's tx sweep puts its own edge half a UI from its sample, and the two ends' times from edge
to sample add up to what the channel leaves (694 ps at tt). At tt and phase 125 ps the far data lands
beyond the rx line's 400 ps at the first end, and its search centres a cut run 110 ps early.

The model then still counted the bit of the bench's launch as the main cursor when a far tx code moved
the far data by more than half a UI, so at tt and phase 0 its margin took the eye of the next bit,
33 ps from its centre, as ISI. With the move folded into one UI about the far pulse's centre (quick
runs of the model bench's trainings, ``model.run_bench`` on the parameter files of the model bench runs
of commit 6f48d28): 8, 8 and 1 lanes did not link, and the margin was -134.9, -173.7 and -55.9 mV.

3. The first end, after centring on the second end's final burst, sweeps its tx phase once more with
   the far end quiet, moves half way from its code to the centre of the run that holds it, adapts its
   echo, and sends a second final burst, on which the second end centres again and adapts its echo
   (the same quick runs; branch half-move, commit 4b1145b). With the far data fixed against the
   forwarded clock the half move is nothing, and the margin at tt and ss stayed 24.1 and 42.7 mV, but at
   ff it fell from -41.1 to -86.6 mV and the lanes not linked with the clock 30 ps early rose from 3 to
   6. In the clock-source trainings: 6, 8 and 6 lanes did not link, margin -134.9, -176.1 and -145.7 mV.
   The phases that lost lanes lost them to the rx range (causes 5, 7 and 9 after a cut run). Taken back.
4. The same quick runs with each rx table stretched to 960 ps about its middle code, as a stand-in for a
   range of one UI and an eye on the model: without the half move, every clock-source training at tt
   kept -15 to -36 mV where all lanes linked, one end sampling near its own next edge; with it, 9.1 to
   57.1 mV at tt where all lanes linked, but 7 lanes did not link at tt and phase 250 ps and at ss and
   phase 375 ps (cause 5 at the first end and 9 at the second; not traced further).
5. As 3 and 4, with the receive sweep setting its code two or four codes before the passing run's
   centre, so that the two ends' times from edge to sample add up to less (the same quick runs; branch
   half-move, commit 3c3fe57). On the stretched tables, two codes early (30 ps): every lane linked at
   every corner, phase and skew, and the worst margins were 35.1, 43.0 and 29.8 mV at tt, ss and ff with
   the far data fixed against the forwarded clock and -22.2, 11.7 and -19.4 mV in the clock-source sweep
   (tt at phase 250 ps, ss at phase 0, ff at phase 125 ps). Four codes early (61 ps): tt met in every
   training (33.2 mV with the far data fixed, 29.1 mV in the sweep), but ss lost 7 lanes at phase 250
   ps and ff lost 7 with the far data fixed. On the tables as simulated, four codes early: 43.8, 43.4
   and -57.8 mV with the far data fixed (3 lanes lost at ff, none before at the bench's launch), and
   8, 6 and 0 lanes, -170.1, -159.4 and -86.3 mV in the sweep. Taken back.

6. The delay-locked rx_clock with its search on the circle (the integration of the margin row's
   attempt 2, with the loop's pump of commit 8dd38de and the restoring leg of commit 4c428a6 drawn in),
   the half move of attempt 3 ported to that search, and the receive code one code (15.6 ps) before the
   run's centre (branch pi2, commit 014cace; rx_clock at tt: 989.6 ps range, largest step 21.4 ps, duty
   15.7 ps; quick runs on the parameter files of that branch's model bench runs). In the clock-source
   sweep 0, 8 and 0 lanes did not link at tt, ss and ff and the worst margin was 17.7, -136.6 and 21.1
   mV. At ss and phase 375 ps end A's tx sweep saw one class over its whole range after the alignment,
   and every lane timed out (cause 9). The model's centring assertion (25 ps) fired in most trainings,
   at 25.3 to 33.5 ps before the far pulse's centre. At the run's centre instead: 1, 8 and 8 lanes,
   -95.4, -127.2 and 12.1 mV. Not in the tree, since the interpolator misses its step and duty rows.

On the model, then, an rx range of about one clock period with the half move and a sampling instant a
little before the far eye's centre linked every lane at every phase at tt and ff and came within
3 mV of the margin row there, with the replica as it was; with the RC line's range no change of the
training did.

7. The replica's edges aligned with the pad's (design notes, "Replica rising late against the pad's
   fall") and the tx sweep that this needs (design notes, "Transmit sweep without the echo's spike"),
   on the RC line (the clean-clone CI run of commit dcedd8b): 7, 8 and 0
   lanes did not link at tt, ss and ff, and the margin was -41.2, -81.5 and -56.3 mV. Every training
   at ff linked every lane. Where every lane linked, the margins under 20 mV come from a run that the
   rx range cuts: at tt and phase 0 with the clock 30 ps early, end A's lanes 2 and 3 trained rx code 8
   where the others trained 52, and keep -41.2 mV. The lanes lost are end B's echo adaptation ending
   at a rail (cause 7) at phase 375 ps (7 lanes at tt with the clock 30 ps late, 8 at ss): with the
   sweep's votes and the sequencers' states printed (a hand copy of the logic, same parameter files), at
   tt end A's first sweep on every lane and end B's sweep on 7 of 8 lanes read an agreement with our
   current bit of about zero at most codes, with the far end idle in its wait, and reached three bits
   in four only at tx codes 28 to 32, so the sweep took the centre of a cut run of one class (tx code
   48). The model's echo at the sample was our current bit's there (44.8 mV a cursor at most codes),
   so the logic's current bit was the bit before it: the alignment runs at the middle tx code, where
   the sample came 8 ps after our edge and 38 ps after a tap_data edge, inside the tap's settling
   (109 ps at tt), and took the lag one bit late. The sweep then agreed only where the bit before
   carries as much echo as ours (codes 28 to 32). At the bench's launch every sweep saw our edge in 4
   to 5 codes. In the tree.
8. As 7, with the lag taken one bit earlier and a second TX sweep after a sweep that keeps a run of the
   lower class (the margin row's attempt 6; the clean-clone CI run of commit a4d7651): 0, 1 and 0 lanes
   did not link at tt, ss and ff, and the margin was -41.2, -40.5 and -51.0 mV. At tt the worst lanes
   are those of attempt 7 that centre a cut run (rx code 8). At ss and phase 375 ps end A's echo
   adaptation on lane 7 ends at a rail with both ends at tx code 48, not traced further. In the tree.
9. As 8, with the receive sweep taking two runs that meet both ends of the range as one eye (their
   union centred as if the range held one UI, less two codes) and a waiting end listening on the two
   listening codes from the start of its wait (design notes, "Two cut runs of one eye" and "Lost lock
   taken for the far end's final gap"; clean-clone CI run of commit 90ff227): every lane linked in every training at tt, ss and ff,
   and the margin was 17.8, 31.5 and 5.6 mV. The ss lane of attempt 8 was the waiting end taking the
   far end's echo adaptation on its crossing for the far end's gap. The margins left under 20 mV are
   the union's centre lying short of the eye's where the range is shorter than a UI: at ff and phase
   125 ps end B's lanes sample at rx code 44 and 45, with 5.6 to 13.8 mV at the early skew and 57.7 to
   58.9 mV at the late one, and at tt and phase 375 ps every code but code 0 passes at end A, which
   takes that run's centre (code 32) and keeps 17.8 mV at the late skew. Quick runs of the same trainings on the
   parameter files of ``signoff sim signoff/lane.toml model --corner C``: the union alone, 0, 0 and 0
   lanes and 18.8, -20.3 and 12.8 mV; the listening alone, 0, 0 and 0 lanes and -7.5, 19.9 and -58.6
   mV; both without the two codes, 18.8, 32.2 and 12.8 mV, with the model's instant at ss 25.03 ps
   from the far pulse's centre (model_sampling_centre). In the tree.
10. As 9, with the neighbours placed as lanes of the slice in these trainings: the far neighbours
    moving with their own tx codes as the far data does, and the margin taking our own neighbours at
    their pad edges, as the training did (design notes, "Forwarded clock from each end's clock source";
    clean-clone CI run of commit e5b5cb1): every lane linked in every training, and the margin was
    27.2, 36.2 and 2.9 mV at tt, ss and ff. At tt and phase 375 ps, where end A's lanes with two
    neighbours kept 17.8 mV at the late skew before, they keep 36.1 mV at the same codes. What is left
    is ff: at phase 125 ps end B's lanes sample at rx code 44 and 45, 35.1 mV at the bench's launch
    and 2.9 mV with the sample 30 ps early, where the crossing's failing run is codes 9 to 19 and the
    eye's centre lies about 53 codes (250 ps) after its middle, beyond code 63. In the tree.
11. As 10, with the union's centre taken half of the true UI from the crossing's middle, or at the
    nearer end of the range where that centre lies outside it, the UI in rx codes given to the logic by
    hand (157, 123 and 209 half codes at tt, ss and ff, from the rx tables), as a bound on what a rule
    for the cut runs can reach with the RC line's range (quick runs of the same trainings on the
    parameter files of ``signoff sim signoff/lane.toml model --corner C`` at commit e5b5cb1; not in the
    tree, since the logic cannot know the UI in codes): every lane linked, and the margin was 31.3, 36.5
    and 19.9 mV. At ff the worst training is then phase 250 ps, where end A's run is bounded at code 9
    and cut at code 63 and its centre (rx code 35 to 37) keeps 19.9 mV at the early skew. Taking such a
    run's centre half the true UI less an 11-code crossing from its bounded end as well gave 27.7, 36.5
    and 10.2 mV: at ff, phase 0 and the clock 30 ps early, end A's lane 1 then samples at rx code 10
    and keeps 10.2 mV. Even with the UI known, no rule for the cut runs tried here met the row at ff.

The four phases a quarter UI apart missed a band at tt, about 430 to 460 ps, where a lane does not
link. With sixteen phases 31.25 ps apart, each at the bench's launch and with the clock 30 ps early
and late (quick runs of the model bench's trainings, ``model.run_bench`` on the parameter files of
``signoff sim signoff/lane.toml model --corner C``, at commit 199234d): 1, 0 and 0 lanes did not link
at tt, ss and ff, and the margin was 27.2, 33.9 and -2.0 mV over the trainings where every lane
links. At tt, phase 437.5 ps and the clock 30 ps late, end A lane 0 failed twice with echo range: the
second end's tx sweep kept code 17, the centre of a run cut at code 0, and end A's centring on the
second end's final burst put its sample at rx code 44, 11.7 ps after its own edge. At ff the worst
training is phase 62.5 ps, where end B's lanes centre the union of two cut runs at rx codes 50 to 52
and keep -2.0 mV with the sample 30 ps early. The attempts below are the same quick runs, each on a
hand copy of the logic, with the logic bench and the model bench's trainings at the bench's launch run
as well.

12. The second end's tx code halfway between the middle code and its sweep's centre, on every sweep:
    every lane linked, and the margin was 17.5, 51.6 and -2.6 mV. At tt, phase 468.75 ps, end A lane 4
    sampled 75 ps after its own edge (17.5 mV), since the second end's sweep had kept the lower of two
    cut runs. With the far data fixed against the forwarded clock the margin at ff fell from 24.6 to
    15.4 mV (end B, whose half move then helps nothing). Taken back.
13. The second end's tx code halfway between the middle code and a quarter UI past its own edge nearest
    code 24, on every sweep, with the quarter UI taken as 8, 9, 10 and 12 codes: 0, 0, 0 and 0 lanes did
    not link at tt, 0, 0, 1 and 0 at ss and 0, 0, 0 and 1 at ff, and the margin was 37.2, 33.5, 36.9 and
    33.9 mV at tt, 49.8, 49.8, -122.5 and 43.3 mV at ss and -3.7, -1.6, -2.5 and -3.7 mV at ff. The ss
    lane at 10 codes is end A's lane 6 at phase 312.5 ps with the clock 30 ps early, whose tx sweep read
    an agreement of about zero at every code after the alignment and which then ended with no eye (not
    traced). With 9 codes the logic bench failed 120 checks: end B's lanes in 11 cases sampled 177 to
    196 ps from their own edge, against its 200 ps. Taken back.
14. As 13 with 9 codes, taken only where the second end's widest run is cut by the range (design notes,
    "Second end's tx code on a cut run"): every lane linked in every training, and the margin was 27.2,
    33.9 and -2.0 mV at tt, ss and ff. The worst trainings are those of before, where no run of the
    second end is cut: at tt, phase 125 ps, end B's lanes at rx codes 61 to 63 with the sample 30 ps
    early. The logic bench passes as before. With the far data fixed against the forwarded clock end
    A's codes at tt and ss are those of before, and the margin 39.9, 41.3 and 24.6 mV. At ff the tx
    range (1.3 UI) cuts the second end's runs at the bench's launch too: end A's tap code there is 1
    against 0 before, and end B's lanes sample 75 to 103 ps before their next own edge, against 167
    to 198 ps from an edge before. In the tree.

Analysis. With both rx phases centred on the far data, the two ends' times from their own edge to
their sample add up to twice the time from the far launch to the far pulse's centre: 694, 696 and 691
ps at tt, ss and ff. Before attempt 7 the margin with +-30 ps reached 20 mV only for a time from our
edge to our sample of 180 to 323 ps at tt, 174 to 336 ps at ss and 148 to 375 ps at ff (the model's
probe at the trained rx code, balance and tap of each corner, every tx code, on the parameter files of
the model bench runs of commit 6f48d28), so two such times added up to at most 646 ps at tt and 672 ps
at ss and no training put both ends inside. That window was the replica's spike at each of our
falling edges. With the replica's edges aligned the same probe (end A's lane 0 at each corner, on the
parameter files of ``signoff sim signoff/lane.toml model --corner C`` on commit dcedd8b) holds 20 mV at every tx code at ss and ff (39.9 and 31.6 mV at
worst) and at 63 of 64 at tt (19.4 mV at 377 ps from our edge to our sample). The time from our edge
to our sample no longer limits the row. With the alignment mended as well (attempt 8) what is left is
the rx range, whose cut runs set the worst margins, and one lane at ss and phase 375 ps. With the
cut runs centred as one eye and the waiting end listening (attempt 9), every lane links, ss meets the
row, and what was left at tt was the model's crosstalk, placed at the bench's launch (attempt 10). What
is left at ff is the range's shortfall against a UI, which no rule for the cut runs tried made up,
even with the UI in codes known (attempt 11).

Sampling instant (sampling_centre, model_sampling_centre)
---------------------------------------------------------

sampling_centre is the lane's own eye scan and model_sampling_centre the model's instant at the
trained rx code, each against the far pulse's centre, 25 ps or less at every corner. Both follow
from the rx line's range. The eye's passing run is about 400 ps wide, and the rx clock path's delay
moves by about +270 and -220 ps at ss and ff from tt, so a code range that holds the eye bounded on
both sides at every corner with the bench's one launch phase needs about 900 ps. The 6-bit line
reaches 400, 512 and 302 ps at tt, ss and ff (see rx_phase_range below). Where the run is cut, the
logic takes the centre of the widest run, which lies off the eye's centre by up to half the cut.

1. 5-bit lines (403, 497 and 311 ps), centre of the widest passing run: -12.5, -50.0 and -18.75 ps
   at tt, ss and ff on the lane (``make lane CORNER=C`` on the solved channel).
2. 6-bit lines and the widest run bounded by failing codes on both sides, with the 5-bit bench's
   launch phase: on the model +90, -6 and -60 ps, and two lanes failed with "no eye" at ff (model
   bench at each corner on the merged slice, before the launch moved).
3. The launch phase moved in nine steps from -80 to +90 ps on the model at every corner (the table
   in the design notes, "Launch phase with the 6-bit lines"), and the bench launched 15 ps later than
   in attempt 2. On the lane (``make lane CORNER=C`` on commit dae74e1): +56.25, -12.5 and -62.5 ps,
   and on the layout with the summing-node spines on metal5 (commit 9ed1d57) +43.75, -12.5 and
   -62.5 ps, with the model at +91.6, +9.1 and -45.1 ps, every lane trained and margins of 24.9,
   44.4 and 30.6 mV. No launch centres tt and ff together, because the middles of their ranges lie about
   220 ps apart modulo a UI while the ff range is shorter than the eye.

4. The two cut runs centred as one eye, as if the range held one UI, less two codes (design notes,
   "Two cut runs of one eye"; clean-clone CI run of commit 90ff227): on the lane +31.25, +6.25 and -81.25 ps at tt, ss and ff, and on the
   model +31.5, +17.1 and -45.1 ps. At tt the union's centre lies short of the eye's by half of what
   the range falls short of a UI (about 7 codes); at ff every code passes at the bench's launch, and
   the range's centre is taken.

The rows need a longer rx line (or a delay-locked line whose range is one clock period) before the
search can centre every eye.

Our edge to the next sampling instant (edge_clearance)
------------------------------------------------------

The row asks for 200 ps or more between our pad edge and the next sampling instant at every corner.
The tx line now reaches 796, 930 and 652 ps at tt, ss and ff. At ff that is 1.3 UI, so our edge
crosses the sampling instant once in the range (tx code 33 on the model), both runs of one echo sign
are cut by the range's ends, and the centre of the wider run (code 16) leaves 187 ps on the model.

1. 5-bit tx line (308 ps at ff): 174.4, 207.0 and 282.5 ps at tt, ss and ff (``make lane CORNER=C``
   on the solved channel).
2. 6-bit tx line, with the rx launch of sampling_centre's attempt 3: 260.9, 236.1 and 174.1 ps
   (``make lane CORNER=C`` on commit dae74e1). A run bounded on both sides, where one exists, is the
   short run of the other echo sign around our own edge, so the logic keeps the widest run (design
   notes, "Short bounded run taken over the eye").
3. Not aimed at this row: the same on the layout with the summing-node spines on metal5, 244.4,
   236.0 and 174.0 ps (``make lane CORNER=C`` on commit 9ed1d57).

Not yet tried: place our edge half a UI from the crossing that the sweep finds, which on the ff
tables gives tx code 9 or 57 and about 250 ps.

Silent replay (silent_replay)
-----------------------------

The model's replay of the silent run must come within 20 % of the lane's silent echo. Once the tap
switches clear of the sample the silent echo is a few millivolts, and the model leaves out 3 to 4 mV
of it at tt and ss: about the current bit's residue at the trained balance code that hybrid_dc
measures (2.33, 1.77 and 2.93 mV), which the model takes from echo runs at 9 of the 128 codes with
the rest interpolated (its r0 after balance is -0.76 mV at tt).

1. The tap's waveform and the neighbours in the replay, on the 5-bit slice: 1.3 % at ss (model
   25.24 mV against the lane's 24.92 mV), when the tap's transient at the sample made most of the
   echo (``make lane CORNER=ss``, commit 87548e2).
2. The slice with the tap predrive and the 7-bit replica, with the first rx_front latch layout: 38.1,
   50.3 and 22.6 % at tt, ss and ff (model 6.78, 4.33 and 10.17 mV against 10.96, 8.71 and
   13.15 mV; ``make lane CORNER=C`` on commit dae74e1).
3. The same on the layout with the summing-node spines on metal5: 29.1, 47.8 and 16.6 % (6.78, 4.33
   and 10.18 mV against 9.55, 8.30 and 12.20 mV; ``make lane CORNER=C`` on commit 9ed1d57).

Not yet tried: echo runs at more balance codes near the trained one, so that the model's residue of
the current bit follows the lane's.

Tap edge against our pad edge (tap_edge_offset, met)
----------------------------------------------------

The block deck ``bench/blocks/tap_timing.sp`` holds the tap_data edge within 40 ps of our pad edge,
so that the tap edge keeps 200 ps from the sampling instant. The lane's own row, tap_edge_clearance,
reads 268.1, 238.6 and 215.9 ps at tt, ss and ff (``make lane CORNER=C`` on commit 9ed1d57).

1. tap_predrive as drawn into the first latch layout of rx_front: -18.2, +37.9 and -38.3 ps at tt,
   ss and ff.
2. The same on the layout with the summing-node and tap_data spines on metal5: -22.3, +31.1 and
   -41.4 ps (``signoff sim signoff/lane.toml tap_timing --corner C``).
3. The predrive's second stage loaded with 50 fF instead of 47 fF: -15.6, +42.2 and -37.0 ps. The
   MIM units follow the capacitor corner, so more of them widens the spread (79 against 73 ps). Not
   kept.

The spread over corners comes from the MIM loads (+-10 %) that the driver's predrive does not have.

4. The second stage's MIMs replaced by the drains of an off NMOS and an off PMOS and the first stage at
   0.6 of its width (design notes, "Second stage's load as drain junctions"; ``signoff sim
   signoff/lane.toml tap_timing --corner C``). With 17 um each: -14.4, +34.7 and -34.9 ps, but the
   lane's tap_edge_clearance fell to 199.6 ps at ff. With 16.3 um each: -18.7, +28.0 and -37.8 ps, met
   at tt, ss and ff.

Routing violations of the logic (flow_violations)
-------------------------------------------------

The logic of 8 lanes goes through the kit's stock OpenROAD flow (``flow/run.py``). In sign-off the
flow bench stops after global routing and its repairs (``make flow STAGE=grt``), times the result at
the slow and fast Liberty with global-route parasitics, and counts the cells; it prints no routing
violations, so the row fails. Detailed routing was tried outside sign-off, each run with four threads
while other runs shared the machine:

1. 8 lanes of the shared engine at 50 % of the unbuffered synthesis area, tracks on the cells' grid
   (0.48 by 0.42 um) and 30 % of each layer held back from the global router: the router's first
   pass left 7,712 violations, most of them Metal2 shorts and spacing faults. The flow had used 24.8
   CPU minutes before detailed routing. The run was stopped in the second pass.
2. The same at 30 %: the first pass took 35.2 CPU minutes and left 7,173 violations (Metal2 shorts
   2,458, spacing 1,952, rechecks 1,720). Stopped in the second pass.
3. 2 lanes of the shared engine at 50 % with two free sites beside every cell in global placement
   and one in detailed placement: routed with no violation after four passes and a second routing
   after the antenna repair, in 47 CPU minutes of detailed routing (13.3 for the first pass, which
   left 3,350 violations).

On the logic with an engine in every lane, one and two lanes routed with no violation in 32.7 and
74.0 CPU minutes of detailed routing (``make flow LANES=1`` and ``LANES=2``). The router's cost grows
with the Metal2 faults that its first pass leaves at the via landings over the cells' pins, and none
of density, padding or layer adjustments removed a pass. From attempt 3, 8 lanes would take several
times 47 CPU minutes, against 25 for the whole flow and 200 for all of CI, so the row stays open
with the detailed route run outside sign-off.

Logic bench (logic_bench)
-------------------------

The bench's phase_cut case moves every sampling instant by -94 ps, so that the rx range holds a single
crossing of the far data and no run of passing codes is bounded.

1. Widest bounded run, else the widest run, 6-bit codes on the widened tt parameters (``python3
   bench/logic/run.py --case phase_cut``, model): no lane linked. The crossing lay between codes 31 and 32, and with the rx code held at
   mid-scale while waiting, the far checker never locked ("no eye").
2. As 1, with the rx code alternating between codes 32 and 16 while a lane listens: the tx sweep
   centred on the short run of the other echo sign around our own edge, and lanes 0 to 5 of the first
   end failed with "echo range".
3. As 2, with the widest run taken unless a bounded run is as wide (``make logic``, model): every
   lane links, and 3 of 16 lane ends sample 2.1 codes (28 ps) before the eye's centre against the
   check of 2 codes, so ``failures = 3``. The rx line's range (837 ps, 1.67 UI) is shorter than the
   970 ps that a bounded eye needs at every launch phase.

The case stays in the bench as a listed miss (``KNOWN_MISSES`` in ``bench/logic/run.py``). Its failed
checks are printed as ``listed_miss_failures`` and left out of ``failures``, and the bench fails if
the case passes or is not run, so the list is cut when the case is fixed. With the registered write
port and the FIFO's rising-edge entries, ``make logic`` gives ``failures = 0``, ``listed_miss_failures
= 3`` (the same three lane ends, 2.1 codes early), ``x_outputs = 0`` and training in 867 us
(``python3 bench/logic/run.py --jobs 2``, model, 6.8 CPU minutes).

4. The two cut runs centred as one eye, as if the range held one UI, less two codes (design notes,
   "Two cut runs of one eye"), which the slice's rx line (302 to 512 ps) holds and this bench's widened
   tables (1.67 UI) do not: the runs at the two ends belong to two eyes, and all 16 lane ends sample
   at rx code 62, 11.9 codes after the eye's centre, so ``listed_miss_failures = 16`` (``make
   logic``, clean-clone CI run of commit 90ff227). Before this change the same bench gave 10 (6 lane ends 2.1 codes early, and 4 of
   end A's with our edge 197 ps from the sample). The bench's tables are not the slice's line, and
   the case stays a listed miss.

Logic size and setup (logic_size, flow_setup)
---------------------------------------------

Both rows held before the phase codes grew to 6 bits and the balance code to 7 bits: 19,917 cells
and 0.096 ns of setup slack at the slow corner (``make flow STAGE=grt LANES=8``, 13.4 CPU minutes).

1. The widened logic: 20,286 cells and -0.072 ns, from ``reg_address`` to the registered read data
   (``make flow STAGE=grt LANES=8``, 10.3 CPU minutes).
2. The sweep keeps one widest run with a bounded flag, and the listening code's turns come from the
   link tick's counter: 20,253 cells (2,832 flops) and -0.194 ns, from ``reg_address`` to a lane's
   balance register (11.0 CPU minutes).
3. The write port (address, data, strobe) registered before its decode, each FIFO's entries and
   pointer on the rising edge of the word clock behind a 16-bit word register on the falling edge,
   and the PRBS error count's saturation taken from the carry of its one sum: 18,969 cells (2,998
   flops, 827 inverters against 1,789) and 0.012 ns, from the training lane's valid flag to the offset
   trim's probe code, with 0.082 ns of hold at the fast corner (``make flow STAGE=grt LANES=8``, 15.5
   CPU minutes). Both rows are met.
4. As 3, with the valid flag out of the trim's window sum and the clock check's edge count held at
   zero outside that check, the logic as committed: 19,441 cells (2,998 flops) and 0.005 ns, from a FIFO's read pointer
   to the echo vote, with 0.100 ns of hold (14.3 CPU minutes). Both rows are met, with 5 ps of setup
   to spare. Synthesis alone gave 18,850 and 19,194 cells for runs 3 and 4, so most of the 472 cells
   between them come from the mapping of two small changes.
