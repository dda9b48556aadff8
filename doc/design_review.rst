Design review
=============

The plan of the slice was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by reading and with small numeric models, and
reported twelve faults (R1 to R12). A second reading of the plan added two more (S1 and S2). The plan
was fixed for each. The first transistor lane was then reviewed block by block (L1 to L10), and the
changes that followed from it were reviewed once more (C1 to C5). A finding stays open until the test
or run named against it exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The 4 dB trace looks resistive, so the pad sees 58 to 125 ohm rather than 50 ohm. A fixed
       200 ohm replica load then leaves 38 to 55 mV of our own bit at the slicer.
     - breaks echo, eye and PRBS rows
     - The replica load is a split termination to the rails with a 5-bit balance code, adapted
       against the current bit.
     - Lane bench at each corner: echo cursors r0 to r10 before and after adaptation
       (``echo_r*_before_mv``, ``echo_r*_after_mv``) and the echo_residual row.
     - met: echo_residual 10.7, 21.5 and 12.0 mV at tt, ss and ff on the trained codes (runs T S F)
   * - R2
     - Sign-sign LMS on the previous bit alone walks the tap to a wrong code when the current-bit
       residue is larger than the tap error, and a dithering code is taken as converged.
     - breaks echo_residual
     - Balance and tap adapt together. Convergence needs both codes within one LSB over 32 updates
       and neither at a rail.
     - First-cut adaptation tests from start codes at both rails and mid-scale
       (``tests/test_adapt.py``). The model case on simulated cursors comes with the model.
     - met on the model: all lanes converge in 8288 to 11940 UI at tt, ss and ff; one lane of the tt
       model run did not link (model_training)
   * - R3
     - Equal summing resistors load the replica node four times more than the pad node, which leaves
       10 to 20 mV of static own-bit residue.
     - costs margin
     - The replica termination is sized with the summing branch in place and the balance code absorbs
       the rest.
     - Lane bench, DC hybrid run with our data held high, then low, at the adapted balance code
       (``hybrid_dc_mv``, 2 mV or less).
     - open: 2.7, 0.2 and 3.0 mV at tt, ss and ff (runs T S F); the trace's tail needs a replica
       load shaped like its impedance
   * - R4
     - No receive path into the logic, so a one-UI slip between decisions and sent bits drives the
       tap to the wrong sign.
     - breaks the design
     - rx_deserialiser, received word clock, FIFO, clock check and an alignment step. The model
       passes decisions through L bits of latency.
     - Logic bench with L = 0 to 31 and both parities. The deserialiser is built; the logic is not.
     - met in the logic bench cases (latency sets 0 to 3, both parities) and on the transistor lane
       (aligned at every corner)
   * - R5
     - The clock wire's termination returned to VTT ripples VTT by 20 to 36 mV at the sampling
       instants, opposite on the two slicers.
     - breaks far_eye and PRBS rows
     - The clock wire is terminated in 50 ohm in series with a MIM capacitor to vss. VTT feeds the
       summing network alone.
     - Lane bench prints VTT's deviation at both slicers' sampling instants (``vtt_even_mv``,
       ``vtt_odd_mv``, 2 mV or less).
     - met: VTT no longer feeds the summing network (sum_n has its own divider), and its deviation is
       under 0.01 mV
   * - R6
     - The model's slicer offset and calibration node did not depend on the code, so the searches
       run to a rail.
     - breaks the driver rows
     - Offset is v_raw + g_trim (trim - 32) from simulated trim steps, and the calibration node
       follows the code.
     - Logic bench checks of the trim and calibration codes. The lane bench already takes trim from
       the simulated trim step.
     - met: the model takes offset and trim step from the slicer bench and the calibration legs from
       the driver bench at each corner
   * - R7
     - A TX FFE, the plan's fallback for a short margin, only shapes what the far end receives.
     - breaks margin with no remedy
     - The fallback is on the receive side (balance code, a second tap, a shaped replica load).
     - Model margin against sampling phase at ss; far_eye on transistors.
     - met: margin 43.5, 34.9 and 41.7 mV at tt, ss and ff (model estimate); far_eye 95.0 mV at ss
   * - R8
     - A statistical model eye compared with 150 noiseless transistor bits reads 38 to 55 % low.
     - breaks model_agreement
     - For agreement the model replays the lane's bits, seeds and phases with noise and jitter off.
     - Lane bench comparison, and a model run with one seed shifted that must fail it.
     - open: 5.6 % at tt, 47.2 % at ss and 35.3 % at ff (runs T S F); the shifted-seed test fails the
       comparison as it must
   * - R9
     - Every search ends in a fixed number of steps, so no time-out fires and an open ZQ pin reads as
       calibrated.
     - breaks logic_cal_failure
     - A search is accepted only with a flip between the final code and its neighbour.
     - Logic bench cases: ZQ open, ZQ shorted, slicer offset of 40 mV either way, a tap needing 80 mV.
     - logic bench cases ZQ open and shorted, offsets of 40 mV and a tap needing 80 mV; see logic_bench
   * - R10
     - The two ends share no hand-over, so trim and adaptation can run on far data.
     - breaks the design
     - Calibration first at both ends, a quiet check, role bit, and a waiting end that starts after
       the trainer's signal stops.
     - Logic bench with a second sequencer: reset skew, equal roles, a far end that never idles.
     - logic bench cases with two sequencers: 10 us skew both ways, equal roles, a far end that never
       idles
   * - R11
     - The forwarded clock's receiver and buffers move the sampling point by +65 ps at ss and -40 ps
       at ff against a phase set at tt.
     - breaks margin at ss
     - rx_clock is two buffer stages with a delay spread of 25 ps or less, and the bench launches one
       phase at every corner.
     - rx_clock block bench at each corner (delay against tt), and the lane bench's sampling point
       against the far pulse's peak (``sampling_offset_ps``) with the tt launch phase.
     - open: ``sampling_centre`` fails at ss, where the trained rx phase samples 50.0 ps before the
       far eye's centre against 25 ps (-12.5 ps at tt, -18.8 ps at ff, runs T S F); the row stands in
       ``signoff/pending``
   * - R12
     - The plan's ISI line was below what its own main cursor allows.
     - costs margin
     - The budget is a range up to full-tail ISI until simulated cursors replace it.
     - Lane bench prints the far pulse's main cursor, signed and absolute ISI, and main plus signed
       ISI against the simulated DC level (``far_dc_error_mv``, 1 mV or less).
     - met at every corner (0.01, 0.03 and 0.01 mV at tt, ss and ff)
   * - S1
     - A trained tap still injects its current while the driver idles, and offset trim removes it
       as if it were slicer offset (20 to 32 mV of threshold error in the link).
     - breaks slicer_offset in the link
     - rx_front takes the idle signal and turns the tap DAC's tail off while it is high.
     - rx_front block bench (tap step with idle high is zero). The model's separate tap_data in idle
       and a retraining case from a non-zero tap come with the model and the logic.
     - met in rx_front (tap_idle row), in the model, and in the logic bench's retraining case from a
       non-zero tap (retrain_from_tap, 0 failed checks in ``make logic``)
   * - S2
     - A first end that fails in adaptation looks to the second end like a finished trainer, and the
       link state has no exit, so neither end can retrain.
     - breaks the design
     - A lane returns from link to idle, with a cause, when the far polynomial fails to lock within a
       time-out or is lost.
     - Logic bench with two sequencers: a first end failing in adaptation, and one end reset during
       the link.
     - the sequencer leaves the link with "link lost" and retrains; logic bench cases reset_in_link and
       faults
   * - L1
     - Slicer input common mode at vdd/2 leaves the 4 um input NMOS 68 uA at ss and 21 uA at
       slow-cold, so the slicers do not decide at ss.
     - blocks ss and every crossing
     - Lift both slicer inputs alike to about 0.8 V, or a preamplifier ahead of each slicer.
     - Slicer bench: decision and latch within 300 ps for 5 mV at every corner and slow-cold.
     - open at ss: 399 ps (286 at tt, 206 at ff), 481 ps at slow and cold; the lane decides its own
       signal without error at ss
   * - L2
     - The capacitive trim loads the integrating nodes and gives only 22 to 24 mV of range.
     - blocks ss; slicer_offset
     - A trim for each slicer that does not load its integrating nodes, 30 mV either way.
     - Slicer bench: trim range at each corner, slicer_offset over 30 samples.
     - met: trim range 44.6, 35.6 and 55.4 mV; offset after trim 2.2 mV at tt and 3.4 mV at ss over 30
       samples
   * - L3
     - The SR latch alone takes 255 to 309 ps at tt, because the partial-swing x and y drive the
       NAND gates directly.
     - blocks the lane at tt with L4
     - x and y are buffered by inverters, and the latch is a set-reset stage driven on both sides at
       once, held by weak inverters.
     - Slicer decision bench (``bench/blocks/slicer_decision.sp``): at tt and 20 mV, q follows x or
       y by 150 and 164 ps (was 280 ps). The lane's prbs_tt.
     - met at tt and ff; decision and latch at ss is L1
   * - L4
     - The deserialiser takes q_even on ckb, 500 ps after ck, while q_even is ready 404 to 622 ps after
       ck at tt.
     - blocks the lane at tt
     - Each slicer's output is taken one period after its own decision edge, and the word register
       between the odd shift and the next even shift.
     - Deserialiser block bench (capture margins at tt, ss and ff, every word right) and prbs_tt.
     - met: 0 errors in 132 to 138 bits at tt, ss and ff
   * - L5
     - rx_clock's delay moves +88 ps at ss and -74 ps at ff against tt, and nothing tracks it.
     - blocks the corners
     - A 5-bit phase code in rx_clock, centred by the logic on the far end's PRBS.
     - Lane bench prints the sampling instant against the far eye's centre at every corner; logic
       bench case with no passing phase.
     - met on range and step at tt, ss and ff; duty error and step at slow and cold open (71.5 ps, 20.7
       ps)
   * - L6
     - The tap DAC's decode takes about 270 ps at ss and the tap settles in 242 to 326 ps against
       150 ps.
     - costs echo margin at ss
     - Decode the steering one UI early and switch make-before-break.
     - rx_front tap bench: settling at every corner.
     - met: tap settled in 117, 145 and 101 ps at tt, ss and ff
   * - L7
     - Plain capacitors inside leaf cells are wire estimates that extraction would count again.
     - blocks the layout
     - Wire estimates live in the levels above; a capacitor meant as a device is cap_cmim.
     - Netlist test: no plain capacitor inside a leaf.
     - met: no plain capacitor in any leaf but pad_esd's bond pad (tests/test_leaf_netlists.py)
   * - L8
     - The replica carries no share of the pad's 530 fF, about 5 ps of edge mismatch.
     - costs echo margin
     - A MIM capacitor on rep brings it to a quarter of the pad's whole capacitance.
     - Echo cursors before and after adaptation at each corner.
     - open the other way: rep carries 0.29 to 0.37 of the pad's capacitance without a MIM
       (replica_cap_share)
   * - L9
     - The lane deck had 3016 devices, 2382 in kit flops, and cost 36 CPU s a simulated ns, so three
       corners did not fit CI.
     - blocks every lane row in CI
     - Transmission-gate flops without reset, no word register in the serialiser, KLU with
       reltol=2e-3, 10 words.
     - The lane at every corner inside sign-off, with its CPU time printed (``lane_cpu_minutes``,
       ``lane_cpu_s_per_ns``).
     - met: 1493 transistors in the slice; the lane deck costs 6.9 to 7.9 CPU s a simulated ns
   * - L10
     - The fallback alignment took the lag of largest correlation, which can have a small overlap,
       and a clean lane was flagged ambiguous by a short-overlap side peak.
     - hides errors
     - No fallback: a stream that does not align prints no error count. Lags are ranked by
       correlation times the square root of the overlap.
     - Measurement tests with short-overlap side peaks on either side (``tests/test_measure.py``).
     - met
   * - C1
     - Pull-ups on sum_n returned to VTT push 0.4 mA into it, -120 mV of slicer offset before trim.
     - breaks the design
     - sum_n from its own divider of the same impedance, no current into VTT.
     - Slicer bench offset before trim at each corner; VTT rows.
     - met: sum_n from R parallel 3R to vdd and R to vss, no current into VTT
   * - C2
     - A lift to 0.8 V with pull-ups costs a third of every cursor but not the offset or noise.
     - costs margin
     - Lift only as far as the slicer bench needs, or a preamplifier.
     - margin and far_eye at ss; the lane bench prints main cursor and ISI at each corner.
     - met: lift to 4/7 of vdd keeps 0.85 of the signal; far_eye 95.0 mV at ss
   * - C3
     - A single phase burst is missed with 10 us of reset skew, and after a mid-link reset the
       surviving end never retrains.
     - breaks logic_bench
     - Steps 1 to 4 at both ends first, repeated burst-and-listen windows, "link lost" restarts
       training in the end's own role.
     - Logic bench: 10 us skew in both directions, a mid-link reset of each end.
     - logic bench cases skew_a_first, skew_b_first and reset_in_link
   * - C4
     - A 4-bit phase code cannot give 300 ps of range with 20 ps steps at every corner.
     - breaks the centring check at ff
     - 5-bit phase code, about 15 ps a step at tt.
     - Lane bench prints the sampling instant against the far eye centre at every corner.
     - met: 5-bit code, 403, 498 and 312 ps of range at tt, ss and ff
   * - C5
     - Centring on the far eye moves the sampling instant towards our own TX edges at ss and
       slow-cold.
     - costs echo margin; breaks it at slow-cold
     - A delay trim in tx_clock that follows the TX path's own spread, or has its own code.
     - Lane bench prints our edge to the next sampling instant at every corner, 200 ps or more.
     - open at tt: our edge 174 ps from the next sampling instant (207 and 283 ps at ss and ff)

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow: slow and cold (ss, 1.14 V, -40 C), fast and hot at low supply (ff, 1.14 V, 125 C), and
passives against transistors (ss transistors with bcs passives, ff with wcs passives). Figures are
from the schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Block
     - slow and cold
     - fast and hot, 1.14 V
     - ss, bcs passives
     - ff, wcs passives
   * - rx_clock
     - fails: duty error 71.5 ps (15), step 20.7 ps (20)
     - passes
     - passes
     - passes
   * - tx_clock, TX path, deserialiser
     - passes (tx step 19.95 ps)
     - passes
     - passes
     - passes
   * - rx_front
     - slicer decision 481 ps (300)
     - passes (234 ps)
     - slicer decision 388 ps; tap full scale 53.4 mV below 55 mV, mended by a 4.3 uA tap unit
     - passes
   * - driver, calibration, replica, pad
     - passes (comparator offset of -3 mV with 4 mV hysteresis mended by wider switches)
     - passes
     - passes (pull-up 54.2 ohm mended by 3u PMOS slices, now 51.7 ohm)
     - passes
   * - replica capacitance share
     - fails, as at every corner
     - fails
     - fails
     - fails

The rx_clock cases are kept as rows of the project's own (``rx_clock_duty_cold``,
``rx_phase_step_cold``), and the slicer's as the slicer_decision row; all three stand in
``signoff/pending`` with their attempts in ``doc/open_limits.rst``.

Drawn receive front end
-----------------------

rx_front was drawn by ``layout/rx_front.tcl`` and its extraction put back into every bench of the
lane. The block passes the kit's DRC and LVS (``signoff run signoff/rx_front.toml``). The findings
below came from its extraction and from the lane and block benches run on it
(``signoff sim signoff/lane.toml BENCH --corner C``).

.. list-table::
   :header-rows: 1
   :widths: 4 32 28 26 10

   * - ID
     - Finding
     - Fix
     - Test or run
     - Status
   * - D1
     - In the first drawn slicers one threshold lay beyond the decision deck's 20 mV search. The
       clock, a tap_data_b wire and the other latch node ran beside one node of a mirror pair and
       not beside its partner.
     - Each slicer drawn symmetric about its own axis, mirror nets on one track or a track apart,
       the precharge clock taken from above, tracks 0.6 um apart.
     - ``slicer_decision`` thresholds at mid trim; the lane's trained trims.
     - met: 1.6 and 1.6 mV at tt, -0.3 and 3.4 mV at ss
   * - D2
     - Each latch node carries about 9 fF of wire, and the slicers decide +-5 mV in 412, 619 and
       292 ps at tt, ss and ff (286, 399 and 206 ps on the schematic). In mismatch sample 2 of 30 at
       ss the even slicer does not decide -5 mV at all, so slicer_offset has no value there.
     - Six floorplan and wiring attempts, recorded in ``doc/open_limits.rst``.
     - slicer_decision at every corner; slicer_offset's mismatch samples.
     - open (the lane decides its signal in time)
   * - D3
     - The steering inverters' outputs crossed the resistor row with 10.6 fF of wire, and the tap
       settled in 168 ps at tt.
     - The inverters flank the steering pair in the rows beside it (4.7 fF).
     - tap_settle in ``signoff/rx_front.toml`` at every corner.
     - met: 110, 135 and 95 ps
   * - D4
     - Magic extracts every finger as a device, 552 against 138, which would have tripled the front
       end's cost in every bench.
     - Parallel fingers are merged into multiplied devices with their junction areas summed.
     - ``tests/test_merge_fingers.py``; the slicer deck gives equal figures on both netlists.
     - met: 139 devices; the tt lane deck ran at 4.6 CPU s a simulated ns (5.5 on the schematic)
   * - D5
     - sum_p and sum_n carry 10.6 and 11.9 fF of wire, where the schematic's benches had assumed
       15 fF, and the summing resistors' far ends see 1.8 fF.
     - The estimated loads on the summing node and on the latches' outputs are removed from the
       rx level and the block decks.
     - sum_tau, far_eye and echo_residual at every corner.
     - met: sum_tau 15.5, 17.0 and 14.2 ps; far eye 155.2, 94.4 and 127.5 mV
   * - D6
     - A summing resistor drawn one square short (6.6 um in place of 8.6 um) is a slip of one line
       in the layout script's device table.
     - The LVS compares resistor sizes within 1 %.
     - The layout fault ``tests/faults/sum_resistor_short.patch`` in ``signoff/rx_front.toml``.
     - met: caught by lvs


Trained, drawn lane
-------------------

The trained, drawn lane was reviewed as a whole: the drawn block and the analog leaves at ss and
slow-cold, the model against the transistor lane, the logic and the stock flow on it, the ss eye
split into its causes, and the README run as a new user would. Rows T1 to T7 changed circuits, the
logic and the model; each stays open until its test or run exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The phase codes' range is shorter than the eye plus the clock path's spread, so the rx search
       centres on a cut run of passing codes (38 ps early at ss on the model).
     - breaks sampling_centre, edge_clearance
     - 6-bit lines covering one UI plus the spread; centre of the widest run bounded by failing codes.
     - sampling_centre, edge_clearance; a model row on the sampling instant; a logic bench case
     - open: both lines have 6 bits and the search takes the widest bounded run (logic bench cases
       ``phase_low`` and ``phase_high`` within 1.1 codes of the eye's centre; ``phase_cut`` a listed
       miss). The rx line reaches 400, 512 and 302 ps at tt, ss and ff, short of 650 ps, so
       sampling_centre reads +43.75 and -62.5 ps at tt and ff, model_sampling_centre +91.6 and -45.1
       ps, and edge_clearance 174.0 ps at ff (``make lane CORNER=C`` on commit 9ed1d57)
   * - T2
     - tap_data switches 55 ps before the sample at ss, and the tap's transient is sampled.
     - costs 34 mV of eye at ss
     - tap_data after a copy of the predrive; less steering feedthrough; the model carries the
       transient.
     - tap_data edge to the next sample, 200 ps or more; echo_residual
     - met: tap_predrive puts tap_data with our pad edge; tap_edge_clearance 268.1, 238.6 and 215.9 ps
       and echo_residual 9.6, 8.3 and 12.2 mV at tt, ss and ff (``make lane CORNER=C`` on commit
       9ed1d57). The model carries the tap's waveform. Its replay of the silent run (silent_replay)
       misses at tt and ss, in ``signoff/pending``. The block row tap_edge_offset is met at tt, ss
       and ff with junction loads in place of the predrive's second MIM
   * - T3
     - The model's replay has no neighbours, while the bench's aggressors cost 24 and 32 mV of eye at
       ss and ff.
     - breaks model_agreement
     - The replay adds the bench's aggressors with their bits and timing.
     - model_agreement at every corner
     - met: 2.3, 3.6 and 0.6 % at tt, ss and ff (``make lane CORNER=C`` on commit 9ed1d57)
   * - T4
     - The slicer's output stage races the precharge, and nothing holds the decision.
     - breaks the PRBS rows under mismatch at ss
     - A set-reset latch of equal depth for both polarities behind each slicer.
     - slicer_decision; slicer_offset_slow (10 samples at ss)
     - met in part: the latch holds q through the precharge (q_even at 1.139 V 950 ps after its edge
       at ss), and every one of the 10 samples at ss decides, with 2.81 mV of offset at most (``signoff
       sim signoff/lane.toml slicer``). slicer_decision stays open (T5)
   * - T5
     - The drawn slicer's latch nodes carry 9 to 10 fF of wire and regenerate slowly.
     - breaks slicer_decision
     - A compact hand-drawn core, then a preamplifier if ss still misses.
     - slicer_decision at every corner on the extraction
     - open: the cores are drawn by hand (5.9 fF on x and y against about 10 fF), and the extraction
       decides in 354.5, 518.7 and 247.9 ps at tt, ss and ff; no preamplifier is fitted
   * - T6
     - rx_clock's duty error grows with the code at slow-cold (71.5 ps at code 31).
     - breaks rx_clock_duty_cold
     - A duty-cycle corrector or a cross-coupled pseudo-differential line.
     - rx_clock_duty at every corner and rx_clock_duty_cold
     - met: a feedback resistor on each rx stage holds each node's mean at the next stage's trip; duty
       error 4.6, 13.5 and 7.0 ps at tt, ss and ff and 12.3 ps at slow and cold (``signoff sim
       signoff/lane.toml rx_clock``), on a line whose range is still short (T1)
   * - T7
     - One balance code moves sum_p by 5.6 mV at ss, and the balance switches load rep.
     - breaks hybrid_dc, replica_cap_share
     - A 7-bit balance code, smaller switches and a series-RC leg.
     - hybrid_dc and replica_cap_share at every corner
     - met in part: 7 bits, with 14.2 um of PMOS and 9.5 um of NMOS switches in all against 57 and 19 um
       before; replica_cap_share 0.229 to 0.273
       at every corner; hybrid_dc 2.33, 1.77 and 2.93 mV at tt, ss and ff (``make lane CORNER=C`` on
       commit 9ed1d57), open at tt and ff. The series-RC leg was not built: the trace reads 104 ohm
       at DC and 97.5 ohm at 1.2 GHz, and a leg that follows its edge would break the capacitance row
   * - T8
     - The logic was about ten times the plan's size (6,052 flops and 43,940 cells for 8 lanes), with
       five search engines in every lane, and setup failed at the slow corner by 2.47 ns on paths that
       chained a popcount, a sum, a compare, a min/max and a mux in one cycle.
     - breaks the flow rows and CI's time
     - One training engine trains the lanes in turn, in the same order at both ends, while the other
       lanes idle. Each lane keeps its codes, FIFO, PRBS and a link supervisor. Codes are writable
       registers with a hold bit a lane. Word votes, popcounts and PRBS word errors are registered
       before they are summed, and echo_lms takes its range and convergence a word after each update.
       role is a static strap.
     - ``logic_size`` on the flow's cells; flow_violations, flow_setup, flow_hold; the flow's CPU
       minutes; every logic bench case.
     - met in part: after global routing the 8 lanes come to 19,917 cells with 0.096 ns of setup and
       0.107 ns of hold slack in 16.5 CPU minutes (``make flow STAGE=grt``); detailed routing is too
       costly for CI, so flow_violations stays open in ``signoff/pending``
   * - T9
     - Every cause but a lost link was final, so 40 us of reset skew left every lane of both ends
       failed for good, as would a forwarded clock that starts 2.7 us after reset.
     - breaks ordinary start-up
     - A failed lane keeps its cause and retries from calibration after a pause. Both ends stay on
       one lane for 8,192 words before setting it aside, so the first end's next attempt still meets
       a second end that starts 40 us later. The second end waits 1,280 quiet words after the first
       end's adaptation before its own, and a first end heard again in that time has started over.
     - Logic bench cases ``skew_a_first_40``, ``skew_b_first_40``, ``late_clock`` (forwarded clock 5
       us late) and ``lane_drop`` (one lane retrains alone while the others stay in link).
     - met: every case ends with every lane of both ends linked and no failed check (``make logic``)

Simulation cost and the channel
-------------------------------

The clean-clone CI run of the shared-engine logic, and the channel's resistance, were reviewed
against the plan's budgets and the specification's channel.

.. list-table::
   :header-rows: 1
   :widths: 4 32 28 26 10

   * - ID
     - Finding
     - Fix
     - Test or run
     - Status
   * - E1
     - CI took 307 CPU minutes against 200. The model and lane benches each ran a corner's block
       runs and training; every slicer sample also bisected the trim range; the tap table was 126
       operating points; benches ran four ngspice each beside sign-off's own jobs; the steering
       fault ran the model bench at three corners.
     - Shared stages and Verilator builds, the trim range in the block stage, the tap table as one
       DC sweep, KLU on the slicer decks, block decks cut to about half, a quarter of the cores for
       a bench's own runs, the flow on one thread to global routing, the fault on a typical-corner
       row.
     - ``time make check`` in CI; each bench's CPU in ``doc/datasheet.rst``.
     - met in the clean-clone CI run of commit 93c73ec, 140.4 CPU minutes (24.3 minutes on 8 cores),
       though runs of the same benches have differed by up to a factor of 2. Earlier, the
       clean-clone CI run of commit 1ea2e38 took 186.1 CPU minutes (35.0
       minutes on 8 cores), down from 307, while the run of commit 8582fa2, the same benches, took
       206.7. With the 6-bit lines, the tap predrive, the slicer latches and the model's tap and
       neighbours, the run of commit 5d97522 took 200.1 CPU minutes in all (``time make check``
       199.8, 34.6 minutes on 8 cores), 0.1 over the budget, and that of commit fc94852 207.9; the
       lanes' transients, the slicer samples, the block stages, the 2.5 Gb/s lane and the flow are
       the largest shares. With the retuned tx_clock and its UI width row, the run of commit 51ead61
       took 196.1 CPU minutes (``time make check`` 194.9, 39.5 minutes on 8 cores beside a two-core
       design run). The model and lane benches no longer share their stages, and the run of commit
       e259995 took 100.1 CPU minutes (``time make check`` 99.9, 18.0 minutes on 8 cores); the same
       benches' prints are about half those of the run of commit 51ead61, which was not traced. With
       the model bench's twelve clock-source trainings, the run of commit a15e547 took 114.8 CPU
       minutes (21.0 minutes on 8 cores), and that of commit d4210d3, whose benches are the same,
       151.4 (27.4 minutes), every bench's own print about 1.4 times larger; the cause was not traced.
       The run of commit dcedd8b, with the same benches, took 111.3 (20.6 minutes), that of
       commit a4d7651 126.0 (23.5 minutes), and that of commit 90ff227, whose lane at tt tries four
       solver sets, 117.9 (20.5 minutes). The run of commit e5b5cb1, with the same benches, took
       202.7 (35.6 minutes), 2.7 over, every bench's own print 1.4 to 2.1 times larger; the same
       block runs by hand on that machine before it took as long, so the machine was slower
   * - E2
     - The trace's R came from a perimeter skin-effect formula where the skin depth (2.1 um at
       1 GHz) is about the trace's size, and the neighbours shared no return resistance.
     - R and L from a filament solve of the traces and the plane, with mutual resistance; the
       trace narrowed to 1.60 um and the film under it to 1.6 um for -4.03 dB and 50.1 ohm.
     - ``tests/test_channel.py`` (known answers at DC, in the skin limit and for a wide strip);
       ``python3 channel/measure.py``; runs T, S and F of the lane bench.
     - met: -4.03 dB; the lane is error-free at every corner on the new channel
   * - E3
     - KLU found no transient operating point for the silent lane at tt on the new channel, nor
       for the 2.5 Gb/s lane.
     - The lane bench tries three solver settings in turn on that failure and prints which ran.
     - ``tests/test_lane_bench.py``; runs T and R25 (``lane_silent_solver = 1`` at tt).
     - met

Redesigned lane
---------------

The redesigned lane (shared engine, 6-bit lines, tap predrive, slicer latches, 7-bit replica) was
reviewed with held-out training runs at other clock-to-data skews. The rows below change rx_clock,
the phase search, the model and the bench launch. Each stays open until its test or run exists in
the project and passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 25 22 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - Training depends on the bench's launch phase: at ff, clock shifts of -15 to -60 ps linked 0 to
       5 lanes of 8, and at tt shifts of +15 to +125 ps took the margin down to -119 mV. The rx line
       (302 to 512 ps) is shorter than the eye plus the path's spread.
     - breaks the design for any package skew
     - rx_clock becomes a delay-locked quadrature line and a 6-bit phase interpolator whose 64 codes
       go round one clock period; the search takes the widest passing run on that circle; the bench
       launches the forwarded clock edge-aligned with the far data.
     - Logic bench at eight launch phases; the model bench's eight launches
       (``model_launch_training``, ``launch_margin``); rx_phase_step with the wrap,
       sampling_centre, model_sampling_centre and margin at every corner.
     - open: the interpolator does not yet meet its block rows (largest step 21.5 ps at tt and 25.7
       ps at ff with a settled loop, open limits records 23 to 38), so the project keeps the RC line; the search on the circle, the folding model, the edge-aligned launch and both
       eight-launch benches are built and wait for it (design notes, Interpolator held back)
   * - U2
     - The tx sweep lands on code 31 when every code falls in one run of one echo sign, which put our
       edge 1.5 ps from the sample at ff with the clock 30 ps early.
     - breaks training at some skews
     - A run over the whole tx range fails and retries; a widest run cut by an end of the range is
       placed half a UI from its bounded end.
     - Logic bench launches; edge_clearance at every corner.
     - open: built and passing in the logic bench at eight launch phases on an interpolator's table,
       held back with U1
   * - V3
     - An RC-CR network is in quadrature only for a sine: on the receiver's near-square clock its
       outputs cross 117 to 229 ps apart, and the interpolator's largest step reaches 22.6 to 50 ps.
     - breaks the rx step row
     - Quadrature from a quarter-period delay-locked line.
     - rx_phase_step with the wrap; rx_iq_spacing (5 ps) at 1 GHz and 1.25 GHz.
     - open: the delay-locked line now settles at every corner, and its 0 and 90 degree taps lie 4.5,
       5.2 and 4.5 ps from a quarter period at tt, ff and ss (29.7 ps at 1.25 GHz and ss, where the
       line's shortest delay exceeds the period); held back with U1
   * - V4
     - On the circle of 64 codes both slicers pass in two runs one UI apart, and a table wrapped
       modulo a clock period puts the main cursor one UI off for about half the launches.
     - breaks the model bench at half the launches
     - Each slicer's instant is folded modulo one UI around the far centre in the model and the lane
       bench; the model asserts the folded instant within 25 ps of the centre.
     - Model and logic benches at eight launch phases; ``model_assertions``.
     - open: built with its tests, held back with U1
   * - V6
     - A tx range of 650 to 711 ps at ff cuts the one-UI run of one echo sign at an end of the range
       for 9 to 15 % of skews, and centring the visible part leaves our edge 162 to 178 ps from the
       sample.
     - costs edge_clearance at some skews
     - A tx sweep whose widest run touches an end of its range sets the code half a UI from the run's
       bounded end.
     - edge_clearance at the eight launch phases (logic bench).
     - open: built (18 codes from the bounded end) and passing at the eight launches on the model,
       held back with U1
   * - W1
     - Skew present at training: with the clock 30 ps early, 7 of 8 lanes did not link at ff.
     - breaks the margin row
     - An rx range of one clock period (U1).
     - Model bench trained at -30 and +30 ps (margin, model_training_skew).
     - met on the model: the replica's edges aligned and the lag taken one bit earlier after a sweep
       without our edge; margin 39.9, 41.3 and 24.7 mV, every lane linked
   * - W2
     - Clock from each end's own source: a far tx code moves the far data, and no lane linked at tt or ff.
     - breaks training
     - Final bursts and a second rx centring.
     - Model bench clock-source training (model_source_training, source_margin).
     - open: replaced by W3's sweep
   * - W3
     - The clock-source case placed both ends as no phase of their clock sources does; nothing fixes that phase.
     - breaks training
     - Training that holds at every phase of the two clock sources.
     - Model bench: sixteen phases 31.25 ps apart, each also trained 30 ps early and late
       (model_source_training, source_margin).
     - open: every lane links at every phase tried, the neighbours move as lanes of the slice; the
       margin is met at tt and ss, and -2.0 mV at ff needs U1's rx range
   * - W4
     - The second end's cut-run tx code put the first end's sample 11.7 ps after its own edge (tt,
       437.5 ps).
     - breaks training
     - On a cut run the second end shares the edge-to-sample sum.
     - Sixteen phases (model_source_training).
     - met on the model
