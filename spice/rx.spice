* Receive side of the slice: bias, clock receiver, front end and deserialiser

.subckt rx pad rep iref ck_pad tap_data tap_data_b tap0 tap1 tap2 tap3 tap4 idle
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ rx_phase0 rx_phase1 rx_phase2 rx_phase3 rx_phase4 rx_phase5
+ rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 rx_word_clock vdd vss

xbias iref vtt ibias vdd vss bias
xclock ck_pad rx_phase0 rx_phase1 rx_phase2 rx_phase3 rx_phase4 rx_phase5 ck ckb vdd vss rx_clock
xesd_clock ck_pad vdd vss pad_esd
xfront pad rep vtt tap_data tap_data_b tap0 tap1 tap2 tap3 tap4 idle
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ ck ckb ibias q_even q_odd vdd vss rx_front
xdeserialiser q_even q_odd ck ckb rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 rx_word_clock vdd vss rx_deserialiser

* ESTIMATED WIRE LOADS
* ck and ckb run about 60 um to the slicers and the deserialiser, vtt about 40 um.
cw_ck ck vss 12f
cw_ckb ckb vss 12f
cw_vtt vtt vss 8f
cw_q_even q_even vss 4f
cw_q_odd q_odd vss 4f
* rx_front's own wiring, the summing node and the latches included, comes with its extraction.
.ends rx
