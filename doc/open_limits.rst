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
