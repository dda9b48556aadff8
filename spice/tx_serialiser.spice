.subckt tx_serialiser word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 ck_word ck0 ck1 ck2 ck3 d0 d1 d2 d3 vdd vss

* TIE-OFFS
* The flops run without reset. Each one is rewritten from ck_word within one word, so any start
* state is gone before the first word leaves.
xtie_word reset_word vdd vss sg13g2_tiehi
xtie_shift reset_shift vdd vss sg13g2_tiehi

* WORD REGISTER
* Captured on the falling edge of ck_word, half a word after the logic launched it, so setup and
* hold toward the logic are both about 4 ns.
xck_word_n ck_word_n ck_word vdd vss sg13g2_inv_4
xword0 w0 w0_n ck_word_n word0 reset_word vdd vss sg13g2_dfrbp_1
xword1 w1 w1_n ck_word_n word1 reset_word vdd vss sg13g2_dfrbp_1
xword2 w2 w2_n ck_word_n word2 reset_word vdd vss sg13g2_dfrbp_1
xword3 w3 w3_n ck_word_n word3 reset_word vdd vss sg13g2_dfrbp_1
xword4 w4 w4_n ck_word_n word4 reset_word vdd vss sg13g2_dfrbp_1
xword5 w5 w5_n ck_word_n word5 reset_word vdd vss sg13g2_dfrbp_1
xword6 w6 w6_n ck_word_n word6 reset_word vdd vss sg13g2_dfrbp_1
xword7 w7 w7_n ck_word_n word7 reset_word vdd vss sg13g2_dfrbp_1
xword8 w8 w8_n ck_word_n word8 reset_word vdd vss sg13g2_dfrbp_1
xword9 w9 w9_n ck_word_n word9 reset_word vdd vss sg13g2_dfrbp_1
xword10 w10 w10_n ck_word_n word10 reset_word vdd vss sg13g2_dfrbp_1
xword11 w11 w11_n ck_word_n word11 reset_word vdd vss sg13g2_dfrbp_1
xword12 w12 w12_n ck_word_n word12 reset_word vdd vss sg13g2_dfrbp_1
xword13 w13 w13_n ck_word_n word13 reset_word vdd vss sg13g2_dfrbp_1
xword14 w14 w14_n ck_word_n word14 reset_word vdd vss sg13g2_dfrbp_1
xword15 w15 w15_n ck_word_n word15 reset_word vdd vss sg13g2_dfrbp_1

* LOAD SELECT
* ck_word is sampled on ck1, 0.5 ns clear of both of its edges. load is high from 1.5 ns before to
* 0.5 ns after each rising edge of ck_word and serves the ck3, ck0 and ck1 edges that load d1, d2
* and d3. The ck2 edge that loads d0 comes only 0.5 ns after load rises, so d0 takes load_early,
* which is retimed on ck0 and rises 1 ns before that edge.
xphase_a phase_a phase_a_n ck1 ck_word reset_shift vdd vss sg13g2_dfrbp_1
xphase_b phase_b phase_b_n ck1 phase_a reset_shift vdd vss sg13g2_dfrbp_1
xload load phase_a phase_b vdd vss sg13g2_nor2_2
xload_next load_next phase_a phase_b vdd vss sg13g2_nor2b_1
xload_early load_early load_early_n ck0 load_next reset_shift vdd vss sg13g2_dfrbp_1

* SHIFT REGISTERS
* d_i is launched on ck_(i+2), the edge that ends the second window that reads it, so it has two UI
* to settle before the mux opens it again. The tap mux closes that window on the same edge and its
* data gate is off well inside the flop's clock-to-q.

* STREAM d0 ON CK2, BITS 0 4 8 12
xmux0_2 next0_2 w12 w8 load_early vdd vss sg13g2_mux2_1
xshift0_2 shift0_2 shift0_2_n ck2 next0_2 reset_shift vdd vss sg13g2_dfrbp_1
xmux0_1 next0_1 shift0_2 w4 load_early vdd vss sg13g2_mux2_1
xshift0_1 shift0_1 shift0_1_n ck2 next0_1 reset_shift vdd vss sg13g2_dfrbp_1
xmux0_0 next0_0 shift0_1 w0 load_early vdd vss sg13g2_mux2_1
xshift0_0 d0 shift0_0_n ck2 next0_0 reset_shift vdd vss sg13g2_dfrbp_2

* STREAM d1 ON CK3, BITS 1 5 9 13
xmux1_2 next1_2 w13 w9 load vdd vss sg13g2_mux2_1
xshift1_2 shift1_2 shift1_2_n ck3 next1_2 reset_shift vdd vss sg13g2_dfrbp_1
xmux1_1 next1_1 shift1_2 w5 load vdd vss sg13g2_mux2_1
xshift1_1 shift1_1 shift1_1_n ck3 next1_1 reset_shift vdd vss sg13g2_dfrbp_1
xmux1_0 next1_0 shift1_1 w1 load vdd vss sg13g2_mux2_1
xshift1_0 d1 shift1_0_n ck3 next1_0 reset_shift vdd vss sg13g2_dfrbp_2

* STREAM d2 ON CK0, BITS 2 6 10 14
xmux2_2 next2_2 w14 w10 load vdd vss sg13g2_mux2_1
xshift2_2 shift2_2 shift2_2_n ck0 next2_2 reset_shift vdd vss sg13g2_dfrbp_1
xmux2_1 next2_1 shift2_2 w6 load vdd vss sg13g2_mux2_1
xshift2_1 shift2_1 shift2_1_n ck0 next2_1 reset_shift vdd vss sg13g2_dfrbp_1
xmux2_0 next2_0 shift2_1 w2 load vdd vss sg13g2_mux2_1
xshift2_0 d2 shift2_0_n ck0 next2_0 reset_shift vdd vss sg13g2_dfrbp_2

* STREAM d3 ON CK1, BITS 3 7 11 15
xmux3_2 next3_2 w15 w11 load vdd vss sg13g2_mux2_1
xshift3_2 shift3_2 shift3_2_n ck1 next3_2 reset_shift vdd vss sg13g2_dfrbp_1
xmux3_1 next3_1 shift3_2 w7 load vdd vss sg13g2_mux2_1
xshift3_1 shift3_1 shift3_1_n ck1 next3_1 reset_shift vdd vss sg13g2_dfrbp_1
xmux3_0 next3_0 shift3_1 w3 load vdd vss sg13g2_mux2_1
xshift3_0 d3 shift3_0_n ck1 next3_0 reset_shift vdd vss sg13g2_dfrbp_2

.ends tx_serialiser
