* Wiring capacitors of a made-up core with known couplings
.subckt bf1 avdd avss p_top n_top p_cmp n_cmp
X0 o_a stk_o p_top avss sg13_lv_nmos w=4u l=1u
X1 o_a o_b cap_cmim w=25.8u l=25.8u
X2 e_b e_a cap_cmim w=25.8u l=25.8u
X3 avss avss cap_cmim w=25.8u l=25.8u
Cw0 o_a e_a 2.5f
Cw1 e_a o_a 0.5e-15
Cw2 e_b o_b 1.0f
Cw3 p_cmp n_top 2.2f
Cw4 n_cmp p_top 0.1f
Cw5 o_a o_b 17.0f
Cw6 e_b e_a 19.5f
Cw7 p_top avss 4.0f
Cw8 n_top avss 4.2f
Cw9 p_cmp avss 6.0f
Cw10 n_cmp avss 5.0f
Cw11 ga p_cmp 2.4f
Cw12 ga n_cmp 1.8f
Cw13 gb avss 3.0f
Cw14 o_a avss 1.0f
Cw15 e_b avss 1.0f
C16 o_b e_a 230a
Cw17 o_a ga 0.4f
.ends bf1
