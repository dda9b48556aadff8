.subckt tx_serialiser word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15 ck_word ck0 ck1 ck2 ck3 d0 d1 d2 d3 vdd vss

* LOAD SELECT
* The word comes straight from the logic's output register and is stable from about 1 ns after a
* rising edge of ck_word to 1 ns after the next. ck_word is sampled on ck1, 0.5 ns clear of both of its
* edges, and load is high from 2.5 to 4.5 ns after ck_word rises, over the ck3, ck0 and ck1 edges that
* load d1, d2 and d3. The ck2 edge that loads d0 comes first, so d0 takes load_early, retimed on ck0.
* The flops run without reset, because each is rewritten within one word.
xphase_a ck_word ck1 ck3 phase_a vdd vss tg_flop
xphase_b phase_a ck1 ck3 phase_b vdd vss tg_flop
xload_b load_b phase_a phase_b vdd vss sg13g2_nand2_1
xload load load_b vdd vss sg13g2_inv_2
xload_next load_next phase_b phase_a vdd vss sg13g2_nor2b_1
xload_early load_next ck0 ck2 load_early vdd vss tg_flop
xload_early_b load_early_b load_early vdd vss sg13g2_inv_1

* SHIFT REGISTERS
* d_i carries bits i, i+4, i+8 and i+12 and is launched on ck_(i+2), the edge that ends the second
* window that reads it, so it has two UI to settle before tx_mux4 opens it again. Each mux is a pair
* of transmission gates into the next flop's input gate, 0.3 um NMOS and 0.6 um PMOS, since that gate is light.

* STREAM d0 ON CK2, BITS 0 4 8 12
xn_next0_2 next0_2 load_early word8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next0_2 next0_2 load_early_b word8 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next0_2_s next0_2 load_early_b word12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next0_2_s next0_2 load_early word12 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift0_2 next0_2 ck2 ck0 shift0_2 vdd vss tg_flop
xn_next0_1 next0_1 load_early word4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next0_1 next0_1 load_early_b word4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next0_1_s next0_1 load_early_b shift0_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next0_1_s next0_1 load_early shift0_2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift0_1 next0_1 ck2 ck0 shift0_1 vdd vss tg_flop
xn_next0_0 next0_0 load_early word0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next0_0 next0_0 load_early_b word0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next0_0_s next0_0 load_early_b shift0_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next0_0_s next0_0 load_early shift0_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xd0 next0_0 ck2 ck0 d0 vdd vss tg_flop

* STREAM d1 ON CK3, BITS 1 5 9 13
xn_next1_2 next1_2 load word9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next1_2 next1_2 load_b word9 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next1_2_s next1_2 load_b word13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next1_2_s next1_2 load word13 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift1_2 next1_2 ck3 ck1 shift1_2 vdd vss tg_flop
xn_next1_1 next1_1 load word5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next1_1 next1_1 load_b word5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next1_1_s next1_1 load_b shift1_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next1_1_s next1_1 load shift1_2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift1_1 next1_1 ck3 ck1 shift1_1 vdd vss tg_flop
xn_next1_0 next1_0 load word1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next1_0 next1_0 load_b word1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next1_0_s next1_0 load_b shift1_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next1_0_s next1_0 load shift1_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xd1 next1_0 ck3 ck1 d1 vdd vss tg_flop

* STREAM d2 ON CK0, BITS 2 6 10 14
xn_next2_2 next2_2 load word10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next2_2 next2_2 load_b word10 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next2_2_s next2_2 load_b word14 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next2_2_s next2_2 load word14 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift2_2 next2_2 ck0 ck2 shift2_2 vdd vss tg_flop
xn_next2_1 next2_1 load word6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next2_1 next2_1 load_b word6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next2_1_s next2_1 load_b shift2_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next2_1_s next2_1 load shift2_2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift2_1 next2_1 ck0 ck2 shift2_1 vdd vss tg_flop
xn_next2_0 next2_0 load word2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next2_0 next2_0 load_b word2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next2_0_s next2_0 load_b shift2_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next2_0_s next2_0 load shift2_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xd2 next2_0 ck0 ck2 d2 vdd vss tg_flop

* STREAM d3 ON CK1, BITS 3 7 11 15
xn_next3_2 next3_2 load word11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next3_2 next3_2 load_b word11 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next3_2_s next3_2 load_b word15 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next3_2_s next3_2 load word15 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift3_2 next3_2 ck1 ck3 shift3_2 vdd vss tg_flop
xn_next3_1 next3_1 load word7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next3_1 next3_1 load_b word7 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next3_1_s next3_1 load_b shift3_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next3_1_s next3_1 load shift3_2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xshift3_1 next3_1 ck1 ck3 shift3_1 vdd vss tg_flop
xn_next3_0 next3_0 load word3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next3_0 next3_0 load_b word3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn_next3_0_s next3_0 load_b shift3_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xp_next3_0_s next3_0 load shift3_1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xd3 next3_0 ck1 ck3 d3 vdd vss tg_flop

.ends tx_serialiser
