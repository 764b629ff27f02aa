* Logic interface buffers

.subckt ctrl_buffers t0 t1 t2 t3 t4 en phase ms0 ms1 ms2 n0 n1 n2 n3 hs1 hs2 ls1 ls2 sd dump
+ t0_b t1_b t2_b t3_b t4_b en_b phase_b ms0_b ms1_b ms2_b n0_b n1_b n2_b n3_b hs1_b hs2_b ls1_b ls2_b sd_b dump_b
+ vddl vss

* trim pins
Xt0 t0_b t0 vddl vss sg13g2_buf_1
Xt1 t1_b t1 vddl vss sg13g2_buf_1
Xt2 t2_b t2 vddl vss sg13g2_buf_1
Xt3 t3_b t3 vddl vss sg13g2_buf_1
Xt4 t4_b t4 vddl vss sg13g2_buf_1

* current path
Xen en_b en vddl vss sg13g2_buf_1
Xph phase_b phase vddl vss sg13g2_buf_1
Xm0 ms0_b ms0 vddl vss sg13g2_buf_1
Xm1 ms1_b ms1 vddl vss sg13g2_buf_1
Xm2 ms2_b ms2 vddl vss sg13g2_buf_1
Xn0 n0_b n0 vddl vss sg13g2_buf_1
Xn1 n1_b n1 vddl vss sg13g2_buf_1
Xn2 n2_b n2 vddl vss sg13g2_buf_1
Xn3 n3_b n3 vddl vss sg13g2_buf_1

* bridge
Xhs1 hs1_b hs1 vddl vss sg13g2_buf_1
Xhs2 hs2_b hs2 vddl vss sg13g2_buf_1
Xls1 ls1_b ls1 vddl vss sg13g2_buf_1
Xls2 ls2_b ls2 vddl vss sg13g2_buf_1
Xsd sd_b sd vddl vss sg13g2_buf_1
Xdump dump_b dump vddl vss sg13g2_buf_1

* wire estimates, logic to the analog blocks
Cw_phase phase_b vss 20f
Cw_ms0 ms0_b vss 20f
Cw_ms1 ms1_b vss 20f
Cw_ms2 ms2_b vss 20f
.ends ctrl_buffers

* Watchdog interface buffers

.subckt watchdog_buffers tick busy rst_n tick_b busy_b rst_n_b vddl vss
Xtick tick_b tick vddl vss sg13g2_buf_1
Xbusy busy_b busy vddl vss sg13g2_buf_1
Xrst rst_n_b rst_n vddl vss sg13g2_buf_1

* wire estimates, logic to the watchdog
Cw_tick tick_b vss 10f
Cw_busy busy_b vss 10f
Cw_rst rst_n_b vss 10f
.ends watchdog_buffers
