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
     - cursors run in sign-off (r0 60.0 mV before, -0.4 mV after at tt); echo_residual waits for the
       lane stage
   * - R2
     - Sign-sign LMS on the previous bit alone walks the tap to a wrong code when the current-bit
       residue is larger than the tap error, and a dithering code is taken as converged.
     - breaks echo_residual
     - Balance and tap adapt together. Convergence needs both codes within one LSB over 32 updates
       and neither at a rail.
     - First-cut adaptation tests from start codes at both rails and mid-scale
       (``tests/test_adapt.py``). The model case on simulated cursors comes with the model.
     - partly covered
   * - R3
     - Equal summing resistors load the replica node four times more than the pad node, which leaves
       10 to 20 mV of static own-bit residue.
     - costs margin
     - The replica termination is sized with the summing branch in place and the balance code absorbs
       the rest.
     - Lane bench, DC hybrid run with our data held high, then low, at the adapted balance code
       (``hybrid_dc_mv``, 2 mV or less).
     - open: the run follows the lane stage, and about 16 mV is expected at tt
   * - R4
     - No receive path into the logic, so a one-UI slip between decisions and sent bits drives the
       tap to the wrong sign.
     - breaks the design
     - rx_deserialiser, received word clock, FIFO, clock check and an alignment step. The model
       passes decisions through L bits of latency.
     - Logic bench with L = 0 to 31 and both parities. The deserialiser is built; the logic is not.
     - open (logic)
   * - R5
     - The clock wire's termination returned to VTT ripples VTT by 20 to 36 mV at the sampling
       instants, opposite on the two slicers.
     - breaks far_eye and PRBS rows
     - The clock wire is terminated in 50 ohm in series with a MIM capacitor to vss. VTT feeds the
       summing network alone.
     - Lane bench prints VTT's deviation at both slicers' sampling instants (``vtt_even_mv``,
       ``vtt_odd_mv``, 2 mV or less).
     - open: needs the lane stage in sign-off
   * - R6
     - The model's slicer offset and calibration node did not depend on the code, so the searches
       run to a rail.
     - breaks the driver rows
     - Offset is v_raw + g_trim (trim - 32) from simulated trim steps, and the calibration node
       follows the code.
     - Logic bench checks of the trim and calibration codes. The lane bench already takes trim from
       the simulated trim step.
     - open (model, logic)
   * - R7
     - A TX FFE, the plan's fallback for a short margin, only shapes what the far end receives.
     - breaks margin with no remedy
     - The fallback is on the receive side (balance code, a second tap, a shaped replica load).
     - Model margin against sampling phase at ss; far_eye on transistors.
     - open (model)
   * - R8
     - A statistical model eye compared with 150 noiseless transistor bits reads 38 to 55 % low.
     - breaks model_agreement
     - For agreement the model replays the lane's bits, seeds and phases with noise and jitter off.
     - Lane bench comparison, and a model run with one seed shifted that must fail it.
     - open (model)
   * - R9
     - Every search ends in a fixed number of steps, so no time-out fires and an open ZQ pin reads as
       calibrated.
     - breaks logic_cal_failure
     - A search is accepted only with a flip between the final code and its neighbour.
     - Logic bench cases: ZQ open, ZQ shorted, slicer offset of 40 mV either way, a tap needing 80 mV.
     - open (logic)
   * - R10
     - The two ends share no hand-over, so trim and adaptation can run on far data.
     - breaks the design
     - Calibration first at both ends, a quiet check, role bit, and a waiting end that starts after
       the trainer's signal stops.
     - Logic bench with a second sequencer: reset skew, equal roles, a far end that never idles.
     - open (logic)
   * - R11
     - The forwarded clock's receiver and buffers move the sampling point by +65 ps at ss and -40 ps
       at ff against a phase set at tt.
     - breaks margin at ss
     - rx_clock is two buffer stages with a delay spread of 25 ps or less, and the bench launches one
       phase at every corner.
     - rx_clock block bench at each corner (delay against tt), and the lane bench's sampling point
       against the far pulse's peak (``sampling_offset_ps``) with the tt launch phase.
     - open: +88 ps at ss and -74 ps at ff
   * - R12
     - The plan's ISI line was below what its own main cursor allows.
     - costs margin
     - The budget is a range up to full-tail ISI until simulated cursors replace it.
     - Lane bench prints the far pulse's main cursor, signed and absolute ISI, and main plus signed
       ISI against the simulated DC level (``far_dc_error_mv``, 1 mV or less).
     - met at every corner (0.07, 0.19 and 0.03 mV at tt, ss and ff)
   * - S1
     - A trained tap still injects its current while the driver idles, and offset trim removes it
       as if it were slicer offset (20 to 32 mV of threshold error in the link).
     - breaks slicer_offset in the link
     - rx_front takes the idle signal and turns the tap DAC's tail off while it is high.
     - rx_front block bench (tap step with idle high is zero). The model's separate tap_data in idle
       and a retraining case from a non-zero tap come with the model and the logic.
     - fixed in rx_front, open in model and logic
   * - S2
     - A first end that fails in adaptation looks to the second end like a finished trainer, and the
       link state has no exit, so neither end can retrain.
     - breaks the design
     - A lane returns from link to idle, with a cause, when the far polynomial fails to lock within a
       time-out or is lost.
     - Logic bench with two sequencers: a first end failing in adaptation, and one end reset during
       the link.
     - open (logic)
