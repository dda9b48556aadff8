* One end of the lane: transmit and receive sides on one pad

.subckt slice word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 ck_word_in ck0_in ck1_in ck2_in ck3_in
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4 balance5 balance6 idle
+ tap_sign tap0 tap1 tap2 tap3 tap4
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ rx_phase0 rx_phase1 rx_phase2 rx_phase3 rx_phase4 rx_phase5 tx_phase0 tx_phase1 tx_phase2 tx_phase3 tx_phase4 tx_phase5
+ iref ck_pad pad
+ rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 rx_word_clock vdd vss

xtx word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 ck_word_in ck0_in ck1_in ck2_in ck3_in
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4 balance5 balance6 idle tap_sign
+ tx_phase0 tx_phase1 tx_phase2 tx_phase3 tx_phase4 tx_phase5
+ pad_tx rep_tx tap_data tap_data_b vdd vss tx
xrx pad_rx rep_rx iref ck_pad tap_data_rx tap_data_b_rx tap0 tap1 tap2 tap3 tap4 idle
+ trim_even0 trim_even1 trim_even2 trim_even3 trim_even4 trim_even5
+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 trim_odd4 trim_odd5
+ rx_phase0 rx_phase1 rx_phase2 rx_phase3 rx_phase4 rx_phase5
+ rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 rx_word_clock vdd vss rx

* PAD, REPLICA AND TAP WIRES
* The pad ring to the summing node and the replica run are the long wires of the slice. Each is
* a Metal5 run of about 80 um, about 10 ohm and 12 fF, split as a pi.
rw_pad pad pad_rx 10
cw_pad_a pad vss 6f
cw_pad_b pad_rx vss 6f
rw_pad_tx pad_tx pad 2
rw_rep rep_tx rep_rx 10
cw_rep_a rep_tx vss 6f
cw_rep_b rep_rx vss 6f
rw_tap tap_data tap_data_rx 20
cw_tap_a tap_data vss 4f
cw_tap_b tap_data_rx vss 4f
rw_tap_b tap_data_b tap_data_b_rx 20
cw_tap_b_a tap_data_b vss 4f
cw_tap_b_b tap_data_b_rx vss 4f
.ends slice
