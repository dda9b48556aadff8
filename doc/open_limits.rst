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

Phase step of tx_clock at ss (tx_phase_step)
--------------------------------------------

The row asks for 20 ps or less between neighbouring codes at every corner, largest at ss. The 6-bit
tx_clock gives 19.1 ps at tt, 20.8 ps at ss (code 40 to 41) and 19.5 ps at ff, with 653.8 ps of range
at ff (``signoff sim signoff/lane.toml tx_clock --corner C``, schematic). At ss the steps fall from
18.6 to 15.7 ps across each group of eight codes, because a unit on stage 4 delays less as its stage
fills, and they are about 1.4 ps larger while bit 3 loads stage 3. Attempts 2 to 5 are hand decks of
sampled codes with sign-off's corner headers (schematic).

1. The 5-bit layout with every unit doubled and a new bit 0: 21.67 ps and a -3.8 ps step at ss, 584
   ps of range at ff (``signoff sim``, and a hand deck at ff).
2. Bit 5 alone on stages 1 and 2 with 1.9 kohm stages: 19.9 ps at ss, 632 ps at ff.
3. 2.1 kohm stages with bit 3 at 28 units: a 32.5 ps step at ss from code 15 to 16.
4. Bits 0 and 1 moved beside bit 5 on stages 1 and 2: -1.2 ps at ss from code 32 to 33.
5. Five stages with the input inverter removed: steps of -69 ps at ss.
6. The final line (2.1 kohm, 63, 31 and 31 units for bits 5, 4 and 3 on their first stages): 20.8 ps.

Scaled from the runs above (not run), a 7.8 um rppd would bring the step under 20 ps and the range
at ff to about 620 ps, so the two rows do not both hold with this layout. A fifth stage, which keeps
each node lighter, needs two more transistors a clock and an inversion elsewhere.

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
