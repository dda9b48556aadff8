* Transmit side of the slice: serialiser, muxes, driver, replica and pad

.subckt tx word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 ck_word_in ck0_in ck1_in ck2_in ck3_in
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4
+ balance0 balance1 balance2 balance3 balance4 balance5 balance6 idle tap_sign
+ tx_phase0 tx_phase1 tx_phase2 tx_phase3 tx_phase4 tx_phase5
+ pad rep tap_data tap_data_b vdd vss

* CLOCKS AND SERIALISER
xclock ck0_in ck1_in ck2_in ck3_in ck_word_in tx_phase0 tx_phase1 tx_phase2 tx_phase3 tx_phase4 tx_phase5 ck0 ck1 ck2 ck3 ck_word vdd vss tx_clock
xserialiser word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 ck_word ck0 ck1 ck2 ck3 d0 d1 d2 d3 vdd vss tx_serialiser

* TAP SIGN
* The sign is applied to the serialiser's streams a UI ahead of the tap mux, so tap_data and
* tap_data_b reach the tap DAC already signed and its steering needs no decode.
xsign d0 d1 d2 d3 tap_sign signed0 signed1 signed2 signed3 vdd vss sign_gates

* DATA AND TAP MUXES
xmux d0 d1 d2 d3 ck0 ck1 ck2 ck3 data data_b vdd vss tx_mux4
xmux_tap signed3 signed0 signed1 signed2 ck0 ck1 ck2 ck3 tap_q tap_q_b vdd vss tx_mux4

* TAP PREDRIVE
* tap_data must switch with the pad, which lags the data mux by the driver's predrive.
xtap_predrive tap_q tap_q_b tap_data tap_data_b vdd vss tap_predrive

* DRIVER, REPLICA AND PAD
xdriver data pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 idle pad vdd vss tx_driver
xreplica data_b pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 balance0 balance1 balance2 balance3 balance4 balance5 balance6 idle rep vdd vss tx_replica
xesd pad vdd vss pad_esd

* ESTIMATED WIRE LOADS
* About 0.2 fF/um on a minimum-width Metal2/Metal3 run, lengths from the floorplan estimate.
cw_ck0 ck0 vss 8f
cw_ck1 ck1 vss 8f
cw_ck2 ck2 vss 8f
cw_ck3 ck3 vss 8f
cw_ck_word ck_word vss 6f
cw_data data vss 6f
cw_data_b data_b vss 6f
cw_d0 d0 vss 4f
cw_d1 d1 vss 4f
cw_d2 d2 vss 4f
cw_d3 d3 vss 4f
cw_signed0 signed0 vss 2f
cw_signed1 signed1 vss 2f
cw_signed2 signed2 vss 2f
cw_signed3 signed3 vss 2f
cw_sign tap_sign vss 4f
* The core nodes of both muxes, about 10 um each.
cw_mux_x xmux.x vss 2f
cw_mux_y xmux.y vss 2f
cw_tap_x xmux_tap.x vss 2f
cw_tap_y xmux_tap.y vss 2f
.ends tx
