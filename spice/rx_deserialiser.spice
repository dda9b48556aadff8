.subckt rx_deserialiser q_even q_odd ck ckb rx_word0 rx_word1 rx_word2 rx_word3 rx_word4 rx_word5 rx_word6 rx_word7 rx_word8 rx_word9 rx_word10 rx_word11 rx_word12 rx_word13 rx_word14 rx_word15 rx_word_clock vdd vss

xtie reset_b vdd vss sg13g2_tiehi

* EVEN SHIFT REGISTER, ON CKB
* q_even is decided on ck rising, so ckb rising sits mid-way through its valid window.
xeven0 even0 ckb q_even reset_b vdd vss sg13g2_dfrbpq_1
xeven1 even1 ckb even0 reset_b vdd vss sg13g2_dfrbpq_1
xeven2 even2 ckb even1 reset_b vdd vss sg13g2_dfrbpq_1
xeven3 even3 ckb even2 reset_b vdd vss sg13g2_dfrbpq_1
xeven4 even4 ckb even3 reset_b vdd vss sg13g2_dfrbpq_1
xeven5 even5 ckb even4 reset_b vdd vss sg13g2_dfrbpq_1
xeven6 even6 ckb even5 reset_b vdd vss sg13g2_dfrbpq_1
xeven7 even7 ckb even6 reset_b vdd vss sg13g2_dfrbpq_1

* ODD SHIFT REGISTER, ON CK
xodd0 odd0 ck q_odd reset_b vdd vss sg13g2_dfrbpq_1
xodd1 odd1 ck odd0 reset_b vdd vss sg13g2_dfrbpq_1
xodd2 odd2 ck odd1 reset_b vdd vss sg13g2_dfrbpq_1
xodd3 odd3 ck odd2 reset_b vdd vss sg13g2_dfrbpq_1
xodd4 odd4 ck odd3 reset_b vdd vss sg13g2_dfrbpq_1
xodd5 odd5 ck odd4 reset_b vdd vss sg13g2_dfrbpq_1
xodd6 odd6 ck odd5 reset_b vdd vss sg13g2_dfrbpq_1
xodd7 odd7 ck odd6 reset_b vdd vss sg13g2_dfrbpq_1

* DIVIDE BY 8
* A synchronous binary counter on ck rather than a ripple: its output moves one clock-to-Q after ck,
* like the odd register, and every one of its eight states lies on the count.
xcount0 count0 count0_b ck count0_b reset_b vdd vss sg13g2_dfrbp_1
xnext1 next1 count1 count0 vdd vss sg13g2_xor2_1
xcount1 count1 ck next1 reset_b vdd vss sg13g2_dfrbpq_1
xcarry carry count1 count0 vdd vss sg13g2_and2_1
xnext2 next2 count2 carry vdd vss sg13g2_xor2_1
xcount2 count2 ck next2 reset_b vdd vss sg13g2_dfrbpq_1

* WORD CLOCK
* The delay cell puts the capture edge after the odd register has shifted on ck and well before
* the even register shifts on ckb, the only half period in which both hold the same word.
xdelay word_clock_delayed count2 vdd vss sg13g2_dlygate4sd1_1
xdrive rx_word_clock word_clock_delayed vdd vss sg13g2_buf_8

* PARALLEL REGISTER
* rx_word(2i) is the i-th oldest even decision and rx_word(2i+1) the odd decision after it. The word
* changes one clock-to-Q after rx_word_clock rises, so it is read on the falling edge.
xword0 rx_word0 rx_word_clock even7 reset_b vdd vss sg13g2_dfrbpq_1
xword1 rx_word1 rx_word_clock odd7 reset_b vdd vss sg13g2_dfrbpq_1
xword2 rx_word2 rx_word_clock even6 reset_b vdd vss sg13g2_dfrbpq_1
xword3 rx_word3 rx_word_clock odd6 reset_b vdd vss sg13g2_dfrbpq_1
xword4 rx_word4 rx_word_clock even5 reset_b vdd vss sg13g2_dfrbpq_1
xword5 rx_word5 rx_word_clock odd5 reset_b vdd vss sg13g2_dfrbpq_1
xword6 rx_word6 rx_word_clock even4 reset_b vdd vss sg13g2_dfrbpq_1
xword7 rx_word7 rx_word_clock odd4 reset_b vdd vss sg13g2_dfrbpq_1
xword8 rx_word8 rx_word_clock even3 reset_b vdd vss sg13g2_dfrbpq_1
xword9 rx_word9 rx_word_clock odd3 reset_b vdd vss sg13g2_dfrbpq_1
xword10 rx_word10 rx_word_clock even2 reset_b vdd vss sg13g2_dfrbpq_1
xword11 rx_word11 rx_word_clock odd2 reset_b vdd vss sg13g2_dfrbpq_1
xword12 rx_word12 rx_word_clock even1 reset_b vdd vss sg13g2_dfrbpq_1
xword13 rx_word13 rx_word_clock odd1 reset_b vdd vss sg13g2_dfrbpq_1
xword14 rx_word14 rx_word_clock even0 reset_b vdd vss sg13g2_dfrbpq_1
xword15 rx_word15 rx_word_clock odd0 reset_b vdd vss sg13g2_dfrbpq_1
.ends
