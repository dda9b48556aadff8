noonecho-lane datasheet
=======================

noonecho-lane is a simultaneous bidirectional die-to-die data slice in IHP SG13G2 1.2 V CMOS. One
package wire carries 2 Gb/s NRZ in both directions at once, and each end removes its own signal
before its slicers. A quarter-scale replica driver with a 7-bit balance termination forms the hybrid,
a resistive summing node subtracts the replica from the pad, and one current-DAC tap cancels the first
post-cursor of what remains. Two half-rate StrongARM slicers sample the summing node on both edges of
a forwarded 1 GHz clock. The training logic of one end serves 8 lanes with one shared training engine
and sets every code of the slice.

Every figure below names its source (the real-number model, the schematic, or the extracted layout of
rx_front, which stands in for the schematic in every bench) and the run that made it. No low error
rate is claimed from a transistor run: a run compares about 130 bits, and ngspice adds no device
noise in transient. A margin is the model's estimate at 1e-12 with the noise and jitter it states.

Ports
-----

The slice (``spice/slice.spice``, subcircuit ``slice``) is one lane of one end.

=================================== ========= ===========================================================
Port                                Direction Function
=================================== ========= ===========================================================
pad                                 inout     the package wire, driven and received at once
ck_pad                              in        forwarded 1 GHz clock wire, terminated in 50 ohm; the benches
                                              launch its edges 62.4 ps ahead of the far data's edges
word[15:0], ck_word_in              in        word from the logic's output register, 125 MHz word clock
ck0_in to ck3_in                    in        four 500 MHz TX phases one UI apart
pu[4:0], pd[4:0]                    in        driver pull-up and pull-down codes (impedance calibration)
balance[6:0]                        in        replica termination code
idle                                in        driver in idle: half the legs up, half down, 50 ohm to VDD/2
tap_sign, tap[4:0]                  in        echo tap sign and magnitude
trim_even[5:0], trim_odd[5:0]       in        slicer offset trims
rx_phase[5:0], tx_phase[5:0]        in        delay codes of rx_clock and tx_clock
iref                                in        20 uA reference current for the bias block
rx_word[15:0], rx_word_clock        out       received word and its clock (ck divided by 8)
vdd, vss                            supply    1.2 V +-5 %
=================================== ========= ===========================================================

The training logic (``rtl/``, top ``noonecho_logic``, parameter LANES = 8) runs on the 125 MHz word
clock ``clk`` with an asynchronous active-low reset ``rst_n``.

=================================== ========= ===========================================================
Port                                Direction Function
=================================== ========= ===========================================================
clk, rst_n                          in        word clock and reset
role                                in        static strap: which end trains first, which PRBS it sends
reg_address[7:0], reg_write,        in        register port
reg_write_data[31:0]
reg_read_data[31:0]                 out       read data, one clock after its address
tx_word[l][15:0]                    out       word to lane l's serialiser
idle, pu, pd, balance, tap_sign,    out       codes of each lane
tap, trim_even, trim_odd, rx_phase,
tx_phase
cal_select_pd[l], cal_compare[l]    out, in   impedance calibration leg select and comparator
rx_word_clock[l], rx_word[l][15:0]  in        received words, through a FIFO on each lane's word clock
link_up[l], cause[l][3:0]           out       link state and failure cause of each lane
=================================== ========= ===========================================================

Registers
---------

============== ============================ ===================================================================
Address        Register                     Bits
============== ============================ ===================================================================
0x00           control                      0 enable (reset 1), 1 restart training of the whole bundle (write 1)
0x04           engine, read only            4:0 engine step, 10:8 lane in training, 31:24 echo lag found
0x10 + 8 l     status of lane l, read only  4:0 state, 11:8 cause, 12 link up, 13 PRBS7 lock, 14 PRBS15 lock
0x11 + 8 l     codes of lane l              4:0 pu, 9:5 pd, 16:10 balance, 17 tap sign, 22:18 tap, 24 idle
0x12 + 8 l     codes of lane l              5:0 trim_even, 13:8 trim_odd, 21:16 rx phase, 29:24 tx phase
0x13 + 8 l     errors of lane l, read only  15:0 bit errors of the far PRBS in link, saturating
0x14 + 8 l     hold of lane l               0 hold: the lane's codes and idle stay as written
============== ============================ ===================================================================

A write to a code register sets the code one clock later. The engine overwrites the codes of the lane that it
trains unless that lane's hold bit is set, and a held lane is left at once.

Training
--------

The engine trains the lanes one after another, in the same order at both ends, while the other lanes
idle. When every lane has had its attempt the trained lanes enter the link together, and a lane that
drops out later is retrained alone while the others stay in it. For the lane in training:

#. Impedance calibration of the pull-up code against the external 200 ohm, then of the pull-down code
   against the calibrated pull-up, majority of 16 decisions a step, accepted only with a flip at the
   final code.
#. Clock check: exactly one received word-clock edge for every 8 ck periods.
#. Quiet check: neither PRBS checker may lock for 64 words.
#. Offset trim of both slicers with both drivers idle, majority of 64 decisions a step, accepted only
   with a flip at the final code.
#. Burst and listen: the first end sends bursts of its PRBS, the second centres its rx phase on a
   burst and answers, and the first centres on the answer. The rx phase is centred on the passing
   run of the far checker's error counts with our driver idle. Where the passing runs meet both ends
   of the range they are one eye, and their union is centred as if the range held one UI, less two
   codes for the range's excess over a UI at ss.
#. Alignment: the lag at which the received sign follows our toggled full-scale tap.
#. Transmit sweep of the tx phase, with the far end idle and the balance at code 96, for our edges clear
   of the sampling instant: a code is classed by whether three bits in four agree with our current bit,
   and the widest run of one class is centred together with the run after our edge. A chosen run of
   the lower class means that the sweep saw no edge of our own: the alignment's lag is taken one bit
   earlier and the sweep runs again, once an attempt. Where the widest run meets an end of the range,
   the second end takes the code halfway between the middle code and 9 codes past its own edge nearest
   code 24, so that both ends sample about as far from their own edges, since each end's tx code also
   moves the far end's sampling instant against the far end's own edge.
#. Echo adaptation, sign-sign LMS of the balance code against the current bit and of the tap against
   the previous bit, converged when both stay within one code over 32 updates off the rails.
#. Final burst: 512 words quiet, then 1280 words of PRBS at the trained codes. The other end takes a
   loss of the far PRBS shorter than 384 words for the far tx sweep, and a far end quiet for 768
   words for one that failed. It listens on two rx codes 0.3 to 0.65 UI apart from the start of its
   wait, and centres its rx phase again on the final burst.
#. The second end adapts likewise after its final centring and sends its own final burst. The first
   end centres on it, adapts its echo again at its new sampling instant and pauses for 128 words, and
   the second end leaves the lane 64 words after that. Then link: both ends send and each counts the
   far PRBS's errors.

A failed lane keeps its cause in its status register and is tried again from calibration after 256
words. Both ends stay on a failing lane for 8,192 words before it is set aside; set-aside lanes are
tried again once the rest is trained. Only the enable bit or the lane's hold bit stops a lane.

Each end forwards the clock from its own clock source (the source of its ck0_in to ck3_in), since the
slice has no clock output and tx_clock delays only the lane's own data, so a far lane's tx phase code
moves the far data against our sampling clock. The final bursts let each end centre on the far data
at the far end's final code. The phase of one end's clock source against the other's is not fixed.
The model bench trains in this arrangement at sixteen phases of the two clock sources 31.25 ps apart,
each at the bench's launch and with the forwarded clock 30 ps early and late, and its rows take the
worst (Results). Every lane links at each phase tried, and the margin falls short of 20 mV at ff for
some of them.

===== ================== ========================================================================
Cause Name               Meaning
===== ================== ========================================================================
1     calibration range  a calibration search ended at a rail without a flip (ZQ open or shorted)
2     no forwarded clock no received word clock
3     far end active     a PRBS checker locked during the quiet check until its time-out
4     trim range         a trim search ended without a flip
5     no eye             no rx phase code passed the far PRBS
6     alignment          no lag followed the toggled tap
7     echo range         balance or tap adapted to a rail
8     link lost          the far checker lost lock, or did not lock, in the link
9     time-out           a step or a wait ran past its time-out
===== ================== ========================================================================

Results
-------

Run CI is the clean-clone CI run of commit 93c73ec (``bash .ci/run``), whose ``signoff run`` ran
the lane bench at tt, ss and ff (the same as ``make lane CORNER=C``): the block runs, the training
logic of both ends on the model at that corner's parameters, then the transistor lane of end A, lane
0, at the codes that the logic found, far end active for 11 words and silent for 6. Its lane25 bench
is the 2.5 Gb/s lane at tt. The corners are tt (1.2 V, 25 C), ss (1.14 V, 125 C, slow passives) and
ff (1.26 V, -40 C, fast passives). Block rows come from the block decks of the same run.

Every bench launches the forwarded clock at one phase, chosen on the model: at the bench sources (both
behind 50 ohm) its edges lead the far data's edges by 62.4 ps at every corner. The trained codes, the
sampling instants and the lanes linked are figures at that launch. The margin is the worst lane of
both ends over three trainings on the model: at that launch with the sampling instant shifted by -30,
0 and +30 ps after training, and trained afresh with the forwarded clock 30 ps early and 30 ps late.
In those three trainings the far data keeps its phase against the forwarded clock whatever the far tx
code, which is not the slice's arrangement. A fourth training has each end forward the clock from its
own clock source, at sixteen phases of the two clock sources 31.25 ps apart, each also trained with
the clock 30 ps early and late; its rows take the worst.

======================================================= ============== ============== ============== ================== =======================
Figure                                                  tt             ss             ff             Limit              Source, run
======================================================= ============== ============== ============== ================== =======================
Errors of bits compared, transistor lane                0 of 132       0 of 135       0 of 146       0 of 127 or more   extracted, CI
Far eye at the slicer input, both ends sending          153.0 mV       142.4 mV       138.4 mV       60 mV min          extracted, CI
Residual echo, far end silent                           11.3 mV        9.6 mV         11.5 mV        40 mV max          extracted, CI
Energy, one end                                         6.01 pJ/bit    5.35 pJ/bit    6.90 pJ/bit    18 pJ/bit at tt    extracted, CI
Model eye against the transistor eye                    4.0 %          4.7 %          1.7 %          20 % max           model, extracted, CI
Model's silent replay against the lane's silent echo    26.2 %         36.8 %         17.6 %         20 %               model, extracted, CI
Canceller converged, worst lane of end A                9904 UI        12590 UI       13940 UI       20,000 UI max      model, CI
Margin at 1e-12 (2 mV rms, 15 ps rms, +-30 ps)          39.9 mV        41.3 mV        24.7 mV        20 mV min          model estimate, CI
                                                                                                                        far data fixed against the
                                                                                                                        forwarded clock (not the
                                                                                                                        slice's arrangement)
Lanes not linked, trained with the clock 30 ps off      0              0              0              0                  model, CI
                                                                                                                        far data fixed, as above
Clock from each end's source: lanes not linked          0              0              0              0                  model, CI
                                                                                                                        worst of sixteen phases of
                                                                                                                        the clock sources, each
                                                                                                                        also 30 ps early and late
Clock from each end's source: margin at 1e-12           27.2 mV        33.9 mV        -2.0 mV        20 mV min          model estimate, CI
                                                                                                                        as above
Sampling instant against the far eye's centre           +31.25 ps      +6.25 ps       -75.0 ps       25 ps              extracted, CI
The model's sampling instant against the far centre     +31.5 ps       +17.1 ps       -45.1 ps       25 ps              model, CI
Our pad edge to the next sampling instant               272 ps         219 ps         165 ps         200 ps min         extracted, CI
tap_data edge to the next sampling instant              294 ps         227 ps         203 ps         200 ps min         extracted, CI
Slicer input move, our data high then low               2.33 mV        1.77 mV        2.93 mV        2 mV               extracted, CI
Trained codes: pu, pd, balance, tap                     12, 11, 22, -1 20, 19, 36, -1 6, 6, 16, 1                       model, CI
Trained codes: trims, rx phase, tx phase                30/31, 9, 34   29/33, 38, 41  30/31, 31, 17                     model, CI
Slicer offset after trim, worst mismatch sample         2.19 mV (30)   2.81 mV (10)                  12 mV max          extracted, ``slicer``
Slicer decision and latch, +-5 mV                       354.5 ps       518.7 ps       247.9 ps       300 ps             extracted, ``slicer_decision``
Slicer trim range, smaller side                         43.5 mV        34.5 mV        58.5 mV        30 mV min          extracted, CI
Kickback at the other slicer's sampling instant         0.69 mV        0.40 mV        0.58 mV        1 mV               extracted, ``slicer_kickback``
Driver after calibration, pull-up and pull-down         51.2, 51.6 ohm 51.8, 52.6 ohm 50.7, 51.2 ohm 45 to 55 ohm       schematic, ``driver``
Pad edge, 20 to 80 %                                    34.5 ps        39.9 ps        31.6 ps        60 ps              schematic, ``driver_tran``
rx phase range, largest step                            400, 12.5 ps   512, 17.2 ps   302, 9.5 ps    650 ps, 20 ps      schematic, ``rx_clock``
tx phase range, largest step                            801, 19.2 ps   938, 21.4 ps   657, 18.1 ps   650 ps, 20 ps      schematic, ``tx_clock``
UI width error at the TX mux output, code 32            5.3 ps         5.1 ps         5.3 ps         20 ps              schematic, ``tx_path``
tap_data edge against our pad edge                      -18.7 ps       +28.0 ps       -37.8 ps       40 ps              extracted, ``tap_timing``
Tap settled after the tap_data edge                     109 ps         135 ps         96 ps          150 ps             extracted, ``rx_front_tap``
Rep capacitance over the pad's, six states              0.241-0.261    0.252-0.273    0.229-0.261    0.225 to 0.275     schematic, ``hybrid_cap``
2.5 Gb/s: errors of bits compared, far eye              0 of 131,                                    0 errors (stretch) extracted, CI lane25
                                                        138 mV
2.5 Gb/s: model margin at 1e-12                         -129.8 mV                                                       model estimate, CI lane25
======================================================= ============== ============== ============== ================== =======================

Limits of 2 mV, 25 ps, 40 ps, 200 ps, 300 ps, 650 ps, 20 ps, 20 %, the kickback and the trim range are
the project's own; the others are the specification's. The rows that are not met (the specification's margin row in the slice's arrangement, through the
clock-source margin at ff for some of the sixteen phases of the two ends' clock sources tried; the sampling instant
on the lane and on the model at tt and ff, our edge at ff, the silent replay at tt and ss, hybrid DC at tt and ff, the slicer decision at tt and ss,
the rx phase range and the tx phase step at ss and at slow and cold) stand in ``signoff/pending`` with
their analysis, and
``doc/open_limits.rst`` records the attempts. At slow and cold (ss, 1.14 V, -40 C), beyond the
specification's corners, rx_clock's duty error is 12.3 ps and its largest phase step 17.1 ps, and tx_clock's largest step
23.2 ps.

The 2.5 Gb/s lane trained on its own model run at tt (codes 12, 11, 22, 0, 30/31, 58, 40) and is
error-free on transistors over 131 bits, while the model's margin with its noise and jitter is
negative at that rate: 15 ps rms of jitter and +-30 ps of skew take a larger share of a 400 ps UI.

Energy
------

One end at 2 Gb/s and tt, from run CI's lane bench and ``tx_path`` deck at tt. The TX side and the
clock receiver have supplies of their own in the block stage's timing run; the lane's measured total
less those is the receive path.

===================================================== ======== ==========
Block                                                 mW       pJ/bit
===================================================== ======== ==========
tx_clock, the four TX phases and the word clock       2.08     1.04
tx_serialiser                                         0.09     0.04
tx_mux4 (data and tap), sign gates, tap predrive      0.44     0.22
tx_driver, tx_replica and the rest of the TX side     6.04     3.02
rx_clock, forwarded-clock receiver and delay line     2.53     1.26
rx_front, bias and rx_deserialiser (lane less above)  0.84     0.42
Lane, measured                                        12.02    6.01
===================================================== ======== ==========

One end takes 0.66 pJ/bit more than before the 6-bit lines and the tap predrive (5.35 pJ/bit), 0.41
of it in rx_clock and 0.21 in tx_clock. The driver's share follows from its 50 ohm into the line's 50 ohm from both ends. The split of the
TX side comes from the ``tx_path`` deck, whose loads are that deck's own.

Simulation cost
---------------

CPU minutes of each bench in run CI, where sign-off ran eight jobs at once on 8 cores. The whole
``bash .ci/run`` took 140.4 CPU minutes (user 8335 s and system 91 s), 24.3 minutes on 8 cores,
within the plan's 200. The same benches' own prints have differed by up to a factor of 2 between
runs on machines of this kind: the run of commit e5b5cb1, with twelve clock-source trainings a corner
in the model bench against forty-eight now, took 202.7 CPU minutes, and a lane's block runs at tt 6.0
CPU minutes against 3.4. The figures are the benches' own prints of their processes' CPU time. The
model and lane benches each run their own block and model stages; the lane and lane25 benches leave
out the clock-source trainings, which only the model bench's rows read.

===================================================== =========================== ================
Bench                                                 Runs in sign-off            CPU min
===================================================== =========================== ================
lane: block runs, model, then the transistor lane     tt, ss, ff                  3.4 + 0.1 + 14.2,
(active, silent, hybrid DC)                                                       3.2 + 0.1 + 9.7,
                                                                                  3.7 + 0.1 + 11.6
model: block runs and the model's 51 trainings        tt, ss, ff                  3.6 + 1.8,
                                                                                  3.4 + 1.9,
                                                                                  3.7 + 1.9
lane25: block runs, model and active lane at 2.5 Gb/s tt                          3.1 + 0.6 + 6.8
slicer: trim search, flip check and decision          30 samples at tt, 10 at ss  15.5
flow: stock OpenROAD flow to global routing           once, one thread            7.2
logic bench: builds and 16 cases                      once                        2.5 + 1.3
===================================================== =========================== ================

The block decks, the driver bench, the fault campaign and the tests make up the rest. The
transistor lane costs 4.6 to 6.0 CPU s a simulated ns. At tt the lane and the silent lane each spent
about 3 CPU minutes on three solver sets that missed their operating point before the fourth found
it (61 CPU s for one such attempt of the lane deck, run by hand; Lane bench, "Operating point at other
codes" in the design notes).

Plots
-----

.. image:: channel_loss.png

Channel loss, from the channel's own run (``python3 channel/plot.py``).

.. image:: eye_ss.png

Eye at the slicer input at ss, extracted rx_front (``make lane CORNER=ss`` on commit 9ed1d57, then ``make plots``).

.. image:: bathtub_ss.png

Bathtub at ss, model estimate with 2 mV rms noise and 15 ps rms jitter (``make lane CORNER=ss`` on commit 9ed1d57).

.. image:: training_trace.png

Training trace of end A lane 0 on the model at tt (``make lane CORNER=tt`` on commit 9ed1d57).

.. image:: rx_front_layout.png

Layout of rx_front (``layout/rx_front.tcl``, ``make layout``).
