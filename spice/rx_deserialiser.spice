.subckt rx_deserialiser q_even q_odd ck ckb rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 rx_word_clock vdd vss

* EVEN SHIFT REGISTER, ON CK
* Each slicer output is taken on its own decision edge one period later, so the slicer has the whole
* period to decide and latch, and its next decision comes well after the flop's hold.
xeven0 q_even ck ckb even0 vdd vss tg_flop
xeven1 even0 ck ckb even1 vdd vss tg_flop
xeven2 even1 ck ckb even2 vdd vss tg_flop
xeven3 even2 ck ckb even3 vdd vss tg_flop
xeven4 even3 ck ckb even4 vdd vss tg_flop
xeven5 even4 ck ckb even5 vdd vss tg_flop
xeven6 even5 ck ckb even6 vdd vss tg_flop
xeven7 even6 ck ckb even7 vdd vss tg_flop

* ODD SHIFT REGISTER, ON CKB
xodd0 q_odd ckb ck odd0 vdd vss tg_flop
xodd1 odd0 ckb ck odd1 vdd vss tg_flop
xodd2 odd1 ckb ck odd2 vdd vss tg_flop
xodd3 odd2 ckb ck odd3 vdd vss tg_flop
xodd4 odd3 ckb ck odd4 vdd vss tg_flop
xodd5 odd4 ckb ck odd5 vdd vss tg_flop
xodd6 odd5 ckb ck odd6 vdd vss tg_flop
xodd7 odd6 ckb ck odd7 vdd vss tg_flop

* DIVIDE BY 8, ON CKB
* A synchronous binary count without reset, so every one of its eight states lies on the count.
xcount0 next0 ckb ck count0 vdd vss tg_flop
xnext0 next0 count0 vdd vss sg13g2_inv_1
xnext1 next1 count1 count0 vdd vss sg13g2_xor2_1
xcount1 next1 ckb ck count1 vdd vss tg_flop
xcarry carry count1 count0 vdd vss sg13g2_and2_1
xnext2 next2 count2 carry vdd vss sg13g2_xor2_1
xcount2 next2 ckb ck count2 vdd vss tg_flop

* WORD CLOCK
* Both registers hold one word from the odd shift (ckb plus clock-to-q) until the next even shift
* (ck plus clock-to-q). The delay cell puts the capture edge near the middle of that window, and the
* flops on both sides of it track it over corners.
xdelay delayed count2 vdd vss sg13g2_dlygate4sd1_1
xword_clock_b word_clock_b delayed vdd vss sg13g2_inv_2
xword_clock rx_word_clock word_clock_b vdd vss sg13g2_inv_4

* WORD REGISTER
* rx_word(2i) is the i-th oldest even decision and rx_word(2i+1) the odd decision after it. The word
* changes one clock-to-q after rx_word_clock rises, so it is read on the falling edge.
xword0 even7 rx_word_clock word_clock_b rx_word0 vdd vss tg_flop
xword1 odd7 rx_word_clock word_clock_b rx_word1 vdd vss tg_flop
xword2 even6 rx_word_clock word_clock_b rx_word2 vdd vss tg_flop
xword3 odd6 rx_word_clock word_clock_b rx_word3 vdd vss tg_flop
xword4 even5 rx_word_clock word_clock_b rx_word4 vdd vss tg_flop
xword5 odd5 rx_word_clock word_clock_b rx_word5 vdd vss tg_flop
xword6 even4 rx_word_clock word_clock_b rx_word6 vdd vss tg_flop
xword7 odd4 rx_word_clock word_clock_b rx_word7 vdd vss tg_flop
xword8 even3 rx_word_clock word_clock_b rx_word8 vdd vss tg_flop
xword9 odd3 rx_word_clock word_clock_b rx_word9 vdd vss tg_flop
xword10 even2 rx_word_clock word_clock_b rx_word10 vdd vss tg_flop
xword11 odd2 rx_word_clock word_clock_b rx_word11 vdd vss tg_flop
xword12 even1 rx_word_clock word_clock_b rx_word12 vdd vss tg_flop
xword13 odd1 rx_word_clock word_clock_b rx_word13 vdd vss tg_flop
xword14 even0 rx_word_clock word_clock_b rx_word14 vdd vss tg_flop
xword15 odd0 rx_word_clock word_clock_b rx_word15 vdd vss tg_flop
.ends rx_deserialiser
