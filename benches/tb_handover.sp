Low-energy hand-over from RWLH to the delayed clock at the second rising edge, RWLH early and late
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp
.include ../cells/replica.sp
.include ../cells/coltime.sp
.include ../cells/rowdec.sp
.include ../cells/outlat.sp
.include ../cells/linebuf.sp

* EARLY STIMULUS
vsup_e vdd_e 0 {vdd_le}
va0_e a0_src_e 0 pwl(0 {vdd_le} 23n {vdd_le} 23.05n 0)
xbuf_a0_e a0_e a0_src_e vdd_e 0 sg13g2_buf_1
va1_e a1_src_e 0 pwl(0 0 23n 0 23.05n {vdd_le})
xbuf_a1_e a1_e a1_src_e vdd_e 0 sg13g2_buf_1
va2_e a2_src_e 0 pwl(0 {vdd_le} 23n {vdd_le} 23.05n 0)
xbuf_a2_e a2_e a2_src_e vdd_e 0 sg13g2_buf_1
va3_e a3_src_e 0 pwl(0 0 23n 0 23.05n {vdd_le})
xbuf_a3_e a3_e a3_src_e vdd_e 0 sg13g2_buf_1
vce_e ce_src_e 0 pwl(0 {vdd_le})
xbuf_ce_e ce_e ce_src_e vdd_e 0 sg13g2_buf_1
vwe_e we_src_e 0 pwl(0 0)
xbuf_we_e we_e we_src_e vdd_e 0 sg13g2_buf_1
vrwle_e rwle_src_e 0 pwl(0 {vdd_le})
xbuf_rwle_e rwle_e rwle_src_e vdd_e 0 sg13g2_buf_1
vwwle_e wwle_src_e 0 pwl(0 {vdd_le})
xbuf_wwle_e wwle_e wwle_src_e vdd_e 0 sg13g2_buf_1
vpche_e pche_src_e 0 pwl(0 {vdd_le})
xbuf_pche_e pche_e pche_src_e vdd_e 0 sg13g2_buf_1
vmode_e mode_src_e 0 pwl(0 {vdd_le})
xbuf_mode_e mode_e mode_src_e vdd_e 0 sg13g2_buf_1
vclk_e clk_src_e 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0 35n 0 35.05n {vdd_le} 40n {vdd_le} 40.05n 0 45n 0 45.05n {vdd_le} 50n {vdd_le} 50.05n 0)
xbuf_clk_e clk_e clk_src_e vdd_e 0 sg13g2_buf_2
vdae_e dae_src_e 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_dae_e dae_e dae_src_e vdd_e 0 sg13g2_buf_1
vqle_e qle_src_e 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_qle_e qle_e qle_src_e vdd_e 0 sg13g2_buf_1
vd_e d_src_e 0 pwl(0 0 3n 0 3.05n {vdd_le} 13n {vdd_le} 13.05n 0 23n 0 23.05n {vdd_le} 33n {vdd_le} 33.05n 0)
xbuf_d_e d_e d_src_e vdd_e 0 sg13g2_buf_1
vreset_b_e reset_b_src_e 0 pwl(0 0 1n 0 1.05n {vdd_le})
xbuf_reset_b_e reset_b_e reset_b_src_e vdd_e 0 sg13g2_buf_1
* RWLH falls at the earliest time the controller allows. Synthesis maps every register of the
* controller to sg13g2_dfrbpq_1, the fastest of the kit's four flip-flops with reset at light
* load, and RWLH is one of them. Here it is clocked straight from CLK with no clock tree, its
* only load is the controller's output buffer, and D is set up 2 ns ahead, so its clock-to-Q is
* the kit's own at the corner. The line buffer inside the macro follows.
xff_e rwlh_q_e clk_e d_e reset_b_e vdd_e 0 sg13g2_dfrbpq_1
xcbrwlh_e rwlh_e rwlh_q_e vdd_e 0 sg13g2_buf_2

* EARLY MACRO
vmacro_e macro_e 0 {vdd_le}
xbclk_e clk_e clkl_e macro_e 0 linebuf
xbrwlh_e rwlh_e rwlhl_e macro_e 0 linebuf
xbdae_e dae_e dael_e macro_e 0 linebuf
xbqle_e qle_e qlel_e macro_e 0 linebuf
xbpche_e pche_e pchel_e macro_e 0 linebuf
xtime_e gclk_e pchel_e dael_e qlel_e rwlhl_e mode_e rso_e pg_e dal_e opn_n_e stb_e macro_e 0 coltime
xrep_e rrwl_e pg_e dal_e rso_e macro_e 0 replica
xrow_e a0_e a1_e a2_e a3_e ce_e we_e mode_e clkl_e rwle_e rwlhl_e wwle_e rwl0_e rwl1_e rwl2_e rwl3_e rwl4_e rwl5_e rwl6_e rwl7_e rwl8_e rwl9_e rwl10_e rwl11_e rwl12_e rwl13_e rwl14_e rwl15_e wwl0_e wwl1_e wwl2_e wwl3_e wwl4_e wwl5_e wwl6_e wwl7_e wwl8_e wwl9_e wwl10_e wwl11_e wwl12_e wwl13_e wwl14_e wwl15_e wwld_e gclk_e wclk_e rrwl_e macro_e 0 rowdec
xcol0_e macro_e macro_e wwl0_e wwl1_e wwl2_e wwl3_e wwl4_e wwl5_e wwl6_e wwl7_e wwl8_e wwl9_e wwl10_e wwl11_e wwl12_e wwl13_e wwl14_e wwl15_e rwl0_e rwl1_e rwl2_e rwl3_e rwl4_e rwl5_e rwl6_e rwl7_e rwl8_e rwl9_e rwl10_e rwl11_e rwl12_e rwl13_e rwl14_e rwl15_e pg_e dal_e so0_e macro_e 0 rdcol
xol0_e so0_e opn_n_e stb_e q0_e macro_e 0 outlat
xql0_e ql0_e q0_e vdd_e 0 sg13g2_buf_1
xcq0_e q0_e 0 cparasitic c=10f
xcol1_e macro_e macro_e wwl0_e wwl1_e wwl2_e wwl3_e wwl4_e wwl5_e wwl6_e wwl7_e wwl8_e wwl9_e wwl10_e wwl11_e wwl12_e wwl13_e wwl14_e wwl15_e rwl0_e rwl1_e rwl2_e rwl3_e rwl4_e rwl5_e rwl6_e rwl7_e rwl8_e rwl9_e rwl10_e rwl11_e rwl12_e rwl13_e rwl14_e rwl15_e pg_e dal_e so1_e macro_e 0 rdcol
xol1_e so1_e opn_n_e stb_e q1_e macro_e 0 outlat
xql1_e ql1_e q1_e vdd_e 0 sg13g2_buf_1
xcq1_e q1_e 0 cparasitic c=10f

* EARLY LOADS OF THE OTHER 14 COLUMNS AND THE WIRES
xgr0_e 0 rwl0_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr1_e 0 rwl1_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr2_e 0 rwl2_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr3_e 0 rwl3_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr4_e 0 rwl4_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr5_e 0 rwl5_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr6_e 0 rwl6_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr7_e 0 rwl7_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr8_e 0 rwl8_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr9_e 0 rwl9_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr10_e 0 rwl10_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr11_e 0 rwl11_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr12_e 0 rwl12_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr13_e 0 rwl13_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr14_e 0 rwl14_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr15_e 0 rwl15_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgpg_e macro_e pg_e macro_e macro_e sg13_lv_pmos w=11.2u l=0.13u
xgdal_e 0 dal_e 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgopn_e macro_e opn_n_e macro_e macro_e sg13_lv_pmos w=14.0u l=0.13u
xgstb_e 0 stb_e 0 0 sg13_lv_nmos w=8.4u l=0.13u
xwrwl0_e rwl0_e 0 cparasitic c=12f
xwrwl1_e rwl1_e 0 cparasitic c=12f
xwrwl2_e rwl2_e 0 cparasitic c=12f
xwrwl3_e rwl3_e 0 cparasitic c=12f
xwrwl4_e rwl4_e 0 cparasitic c=12f
xwrwl5_e rwl5_e 0 cparasitic c=12f
xwrwl6_e rwl6_e 0 cparasitic c=12f
xwrwl7_e rwl7_e 0 cparasitic c=12f
xwrwl8_e rwl8_e 0 cparasitic c=12f
xwrwl9_e rwl9_e 0 cparasitic c=12f
xwrwl10_e rwl10_e 0 cparasitic c=12f
xwrwl11_e rwl11_e 0 cparasitic c=12f
xwrwl12_e rwl12_e 0 cparasitic c=12f
xwrwl13_e rwl13_e 0 cparasitic c=12f
xwrwl14_e rwl14_e 0 cparasitic c=12f
xwrwl15_e rwl15_e 0 cparasitic c=12f
xwwwl0_e wwl0_e 0 cparasitic c=12f
xwwwl1_e wwl1_e 0 cparasitic c=12f
xwwwl2_e wwl2_e 0 cparasitic c=12f
xwwwl3_e wwl3_e 0 cparasitic c=12f
xwwwl4_e wwl4_e 0 cparasitic c=12f
xwwwl5_e wwl5_e 0 cparasitic c=12f
xwwwl6_e wwl6_e 0 cparasitic c=12f
xwwwl7_e wwl7_e 0 cparasitic c=12f
xwwwl8_e wwl8_e 0 cparasitic c=12f
xwwwl9_e wwl9_e 0 cparasitic c=12f
xwwwl10_e wwl10_e 0 cparasitic c=12f
xwwwl11_e wwl11_e 0 cparasitic c=12f
xwwwl12_e wwl12_e 0 cparasitic c=12f
xwwwl13_e wwl13_e 0 cparasitic c=12f
xwwwl14_e wwl14_e 0 cparasitic c=12f
xwwwl15_e wwl15_e 0 cparasitic c=12f
xwrrwl_e rrwl_e 0 cparasitic c=12f
xwgclk_e gclk_e 0 cparasitic c=12f
xwwclk_e wclk_e 0 cparasitic c=12f
xwrwlhl_e rwlhl_e 0 cparasitic c=12f
xwdael_e dael_e 0 cparasitic c=12f
xwqlel_e qlel_e 0 cparasitic c=12f
xwpchel_e pchel_e 0 cparasitic c=12f
xwpg_e pg_e 0 cparasitic c=12f
xwdal_e dal_e 0 cparasitic c=12f
xwopn_n_e opn_n_e 0 cparasitic c=12f
xwstb_e stb_e 0 cparasitic c=12f

* LATE STIMULUS
vsup_l vdd_l 0 {vdd_le}
va0_l a0_src_l 0 pwl(0 {vdd_le} 23n {vdd_le} 23.05n 0)
xbuf_a0_l a0_l a0_src_l vdd_l 0 sg13g2_buf_1
va1_l a1_src_l 0 pwl(0 0 23n 0 23.05n {vdd_le})
xbuf_a1_l a1_l a1_src_l vdd_l 0 sg13g2_buf_1
va2_l a2_src_l 0 pwl(0 {vdd_le} 23n {vdd_le} 23.05n 0)
xbuf_a2_l a2_l a2_src_l vdd_l 0 sg13g2_buf_1
va3_l a3_src_l 0 pwl(0 0 23n 0 23.05n {vdd_le})
xbuf_a3_l a3_l a3_src_l vdd_l 0 sg13g2_buf_1
vce_l ce_src_l 0 pwl(0 {vdd_le})
xbuf_ce_l ce_l ce_src_l vdd_l 0 sg13g2_buf_1
vwe_l we_src_l 0 pwl(0 0)
xbuf_we_l we_l we_src_l vdd_l 0 sg13g2_buf_1
vrwle_l rwle_src_l 0 pwl(0 {vdd_le})
xbuf_rwle_l rwle_l rwle_src_l vdd_l 0 sg13g2_buf_1
vwwle_l wwle_src_l 0 pwl(0 {vdd_le})
xbuf_wwle_l wwle_l wwle_src_l vdd_l 0 sg13g2_buf_1
vpche_l pche_src_l 0 pwl(0 {vdd_le})
xbuf_pche_l pche_l pche_src_l vdd_l 0 sg13g2_buf_1
vmode_l mode_src_l 0 pwl(0 {vdd_le})
xbuf_mode_l mode_l mode_src_l vdd_l 0 sg13g2_buf_1
vclk_l clk_src_l 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0 35n 0 35.05n {vdd_le} 40n {vdd_le} 40.05n 0 45n 0 45.05n {vdd_le} 50n {vdd_le} 50.05n 0)
xbuf_clk_l clk_l clk_src_l vdd_l 0 sg13g2_buf_2
vdae_l dae_src_l 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_dae_l dae_l dae_src_l vdd_l 0 sg13g2_buf_1
vqle_l qle_src_l 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_qle_l qle_l qle_src_l vdd_l 0 sg13g2_buf_1
vrwlh_l rwlh_src_l 0 pwl(0 0 7n 0 7.05n {vdd_le} 17n {vdd_le} 17.05n 0 27n 0 27.05n {vdd_le} 37n {vdd_le} 37.05n 0)
xbuf_rwlh_l rwlh_l rwlh_src_l vdd_l 0 sg13g2_buf_2
* A slow controller: RWLH through the same output buffer, 2 ns after each rise.

* LATE MACRO
vmacro_l macro_l 0 {vdd_le}
xbclk_l clk_l clkl_l macro_l 0 linebuf
xbrwlh_l rwlh_l rwlhl_l macro_l 0 linebuf
xbdae_l dae_l dael_l macro_l 0 linebuf
xbqle_l qle_l qlel_l macro_l 0 linebuf
xbpche_l pche_l pchel_l macro_l 0 linebuf
xtime_l gclk_l pchel_l dael_l qlel_l rwlhl_l mode_l rso_l pg_l dal_l opn_n_l stb_l macro_l 0 coltime
xrep_l rrwl_l pg_l dal_l rso_l macro_l 0 replica
xrow_l a0_l a1_l a2_l a3_l ce_l we_l mode_l clkl_l rwle_l rwlhl_l wwle_l rwl0_l rwl1_l rwl2_l rwl3_l rwl4_l rwl5_l rwl6_l rwl7_l rwl8_l rwl9_l rwl10_l rwl11_l rwl12_l rwl13_l rwl14_l rwl15_l wwl0_l wwl1_l wwl2_l wwl3_l wwl4_l wwl5_l wwl6_l wwl7_l wwl8_l wwl9_l wwl10_l wwl11_l wwl12_l wwl13_l wwl14_l wwl15_l wwld_l gclk_l wclk_l rrwl_l macro_l 0 rowdec
xcol0_l macro_l macro_l wwl0_l wwl1_l wwl2_l wwl3_l wwl4_l wwl5_l wwl6_l wwl7_l wwl8_l wwl9_l wwl10_l wwl11_l wwl12_l wwl13_l wwl14_l wwl15_l rwl0_l rwl1_l rwl2_l rwl3_l rwl4_l rwl5_l rwl6_l rwl7_l rwl8_l rwl9_l rwl10_l rwl11_l rwl12_l rwl13_l rwl14_l rwl15_l pg_l dal_l so0_l macro_l 0 rdcol
xol0_l so0_l opn_n_l stb_l q0_l macro_l 0 outlat
xql0_l ql0_l q0_l vdd_l 0 sg13g2_buf_1
xcq0_l q0_l 0 cparasitic c=10f
xcol1_l macro_l macro_l wwl0_l wwl1_l wwl2_l wwl3_l wwl4_l wwl5_l wwl6_l wwl7_l wwl8_l wwl9_l wwl10_l wwl11_l wwl12_l wwl13_l wwl14_l wwl15_l rwl0_l rwl1_l rwl2_l rwl3_l rwl4_l rwl5_l rwl6_l rwl7_l rwl8_l rwl9_l rwl10_l rwl11_l rwl12_l rwl13_l rwl14_l rwl15_l pg_l dal_l so1_l macro_l 0 rdcol
xol1_l so1_l opn_n_l stb_l q1_l macro_l 0 outlat
xql1_l ql1_l q1_l vdd_l 0 sg13g2_buf_1
xcq1_l q1_l 0 cparasitic c=10f

* LATE LOADS OF THE OTHER 14 COLUMNS AND THE WIRES
xgr0_l 0 rwl0_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr1_l 0 rwl1_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr2_l 0 rwl2_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr3_l 0 rwl3_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr4_l 0 rwl4_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr5_l 0 rwl5_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr6_l 0 rwl6_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr7_l 0 rwl7_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr8_l 0 rwl8_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr9_l 0 rwl9_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr10_l 0 rwl10_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr11_l 0 rwl11_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr12_l 0 rwl12_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr13_l 0 rwl13_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr14_l 0 rwl14_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgr15_l 0 rwl15_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgpg_l macro_l pg_l macro_l macro_l sg13_lv_pmos w=11.2u l=0.13u
xgdal_l 0 dal_l 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgopn_l macro_l opn_n_l macro_l macro_l sg13_lv_pmos w=14.0u l=0.13u
xgstb_l 0 stb_l 0 0 sg13_lv_nmos w=8.4u l=0.13u
xwrwl0_l rwl0_l 0 cparasitic c=12f
xwrwl1_l rwl1_l 0 cparasitic c=12f
xwrwl2_l rwl2_l 0 cparasitic c=12f
xwrwl3_l rwl3_l 0 cparasitic c=12f
xwrwl4_l rwl4_l 0 cparasitic c=12f
xwrwl5_l rwl5_l 0 cparasitic c=12f
xwrwl6_l rwl6_l 0 cparasitic c=12f
xwrwl7_l rwl7_l 0 cparasitic c=12f
xwrwl8_l rwl8_l 0 cparasitic c=12f
xwrwl9_l rwl9_l 0 cparasitic c=12f
xwrwl10_l rwl10_l 0 cparasitic c=12f
xwrwl11_l rwl11_l 0 cparasitic c=12f
xwrwl12_l rwl12_l 0 cparasitic c=12f
xwrwl13_l rwl13_l 0 cparasitic c=12f
xwrwl14_l rwl14_l 0 cparasitic c=12f
xwrwl15_l rwl15_l 0 cparasitic c=12f
xwwwl0_l wwl0_l 0 cparasitic c=12f
xwwwl1_l wwl1_l 0 cparasitic c=12f
xwwwl2_l wwl2_l 0 cparasitic c=12f
xwwwl3_l wwl3_l 0 cparasitic c=12f
xwwwl4_l wwl4_l 0 cparasitic c=12f
xwwwl5_l wwl5_l 0 cparasitic c=12f
xwwwl6_l wwl6_l 0 cparasitic c=12f
xwwwl7_l wwl7_l 0 cparasitic c=12f
xwwwl8_l wwl8_l 0 cparasitic c=12f
xwwwl9_l wwl9_l 0 cparasitic c=12f
xwwwl10_l wwl10_l 0 cparasitic c=12f
xwwwl11_l wwl11_l 0 cparasitic c=12f
xwwwl12_l wwl12_l 0 cparasitic c=12f
xwwwl13_l wwl13_l 0 cparasitic c=12f
xwwwl14_l wwl14_l 0 cparasitic c=12f
xwwwl15_l wwl15_l 0 cparasitic c=12f
xwrrwl_l rrwl_l 0 cparasitic c=12f
xwgclk_l gclk_l 0 cparasitic c=12f
xwwclk_l wclk_l 0 cparasitic c=12f
xwrwlhl_l rwlhl_l 0 cparasitic c=12f
xwdael_l dael_l 0 cparasitic c=12f
xwqlel_l qlel_l 0 cparasitic c=12f
xwpchel_l pchel_l 0 cparasitic c=12f
xwpg_l pg_l 0 cparasitic c=12f
xwdal_l dal_l 0 cparasitic c=12f
xwopn_n_l opn_n_l 0 cparasitic c=12f
xwstb_l stb_l 0 cparasitic c=12f

* POWER-UP STATE
.ic v(xcol0_e.xcell0.q)={vdd_le} v(xcol0_e.xcell0.qb)=0 v(xcol0_e.xcell1.q)={vdd_le} v(xcol0_e.xcell1.qb)=0 v(xcol0_e.xcell2.q)={vdd_le} v(xcol0_e.xcell2.qb)=0
.ic v(xcol0_e.xcell3.q)={vdd_le} v(xcol0_e.xcell3.qb)=0 v(xcol0_e.xcell4.q)={vdd_le} v(xcol0_e.xcell4.qb)=0 v(xcol0_e.xcell5.q)=0 v(xcol0_e.xcell5.qb)={vdd_le}
.ic v(xcol0_e.xcell6.q)={vdd_le} v(xcol0_e.xcell6.qb)=0 v(xcol0_e.xcell7.q)={vdd_le} v(xcol0_e.xcell7.qb)=0 v(xcol0_e.xcell8.q)={vdd_le} v(xcol0_e.xcell8.qb)=0
.ic v(xcol0_e.xcell9.q)={vdd_le} v(xcol0_e.xcell9.qb)=0 v(xcol0_e.xcell10.q)=0 v(xcol0_e.xcell10.qb)={vdd_le} v(xcol0_e.xcell11.q)={vdd_le} v(xcol0_e.xcell11.qb)=0
.ic v(xcol0_e.xcell12.q)={vdd_le} v(xcol0_e.xcell12.qb)=0 v(xcol0_e.xcell13.q)={vdd_le} v(xcol0_e.xcell13.qb)=0 v(xcol0_e.xcell14.q)={vdd_le} v(xcol0_e.xcell14.qb)=0
.ic v(xcol0_e.xcell15.q)={vdd_le} v(xcol0_e.xcell15.qb)=0 v(xol0_e.mem)=0 v(xcol1_e.xcell0.q)={vdd_le} v(xcol1_e.xcell0.qb)=0 v(xcol1_e.xcell1.q)={vdd_le}
.ic v(xcol1_e.xcell1.qb)=0 v(xcol1_e.xcell2.q)={vdd_le} v(xcol1_e.xcell2.qb)=0 v(xcol1_e.xcell3.q)={vdd_le} v(xcol1_e.xcell3.qb)=0 v(xcol1_e.xcell4.q)={vdd_le}
.ic v(xcol1_e.xcell4.qb)=0 v(xcol1_e.xcell5.q)={vdd_le} v(xcol1_e.xcell5.qb)=0 v(xcol1_e.xcell6.q)={vdd_le} v(xcol1_e.xcell6.qb)=0 v(xcol1_e.xcell7.q)={vdd_le}
.ic v(xcol1_e.xcell7.qb)=0 v(xcol1_e.xcell8.q)={vdd_le} v(xcol1_e.xcell8.qb)=0 v(xcol1_e.xcell9.q)={vdd_le} v(xcol1_e.xcell9.qb)=0 v(xcol1_e.xcell10.q)={vdd_le}
.ic v(xcol1_e.xcell10.qb)=0 v(xcol1_e.xcell11.q)={vdd_le} v(xcol1_e.xcell11.qb)=0 v(xcol1_e.xcell12.q)={vdd_le} v(xcol1_e.xcell12.qb)=0 v(xcol1_e.xcell13.q)={vdd_le}
.ic v(xcol1_e.xcell13.qb)=0 v(xcol1_e.xcell14.q)={vdd_le} v(xcol1_e.xcell14.qb)=0 v(xcol1_e.xcell15.q)={vdd_le} v(xcol1_e.xcell15.qb)=0 v(xol1_e.mem)={vdd_le}
.ic v(xcol0_l.xcell0.q)={vdd_le} v(xcol0_l.xcell0.qb)=0 v(xcol0_l.xcell1.q)={vdd_le} v(xcol0_l.xcell1.qb)=0 v(xcol0_l.xcell2.q)={vdd_le} v(xcol0_l.xcell2.qb)=0
.ic v(xcol0_l.xcell3.q)={vdd_le} v(xcol0_l.xcell3.qb)=0 v(xcol0_l.xcell4.q)={vdd_le} v(xcol0_l.xcell4.qb)=0 v(xcol0_l.xcell5.q)=0 v(xcol0_l.xcell5.qb)={vdd_le}
.ic v(xcol0_l.xcell6.q)={vdd_le} v(xcol0_l.xcell6.qb)=0 v(xcol0_l.xcell7.q)={vdd_le} v(xcol0_l.xcell7.qb)=0 v(xcol0_l.xcell8.q)={vdd_le} v(xcol0_l.xcell8.qb)=0
.ic v(xcol0_l.xcell9.q)={vdd_le} v(xcol0_l.xcell9.qb)=0 v(xcol0_l.xcell10.q)=0 v(xcol0_l.xcell10.qb)={vdd_le} v(xcol0_l.xcell11.q)={vdd_le} v(xcol0_l.xcell11.qb)=0
.ic v(xcol0_l.xcell12.q)={vdd_le} v(xcol0_l.xcell12.qb)=0 v(xcol0_l.xcell13.q)={vdd_le} v(xcol0_l.xcell13.qb)=0 v(xcol0_l.xcell14.q)={vdd_le} v(xcol0_l.xcell14.qb)=0
.ic v(xcol0_l.xcell15.q)={vdd_le} v(xcol0_l.xcell15.qb)=0 v(xol0_l.mem)=0 v(xcol1_l.xcell0.q)={vdd_le} v(xcol1_l.xcell0.qb)=0 v(xcol1_l.xcell1.q)={vdd_le}
.ic v(xcol1_l.xcell1.qb)=0 v(xcol1_l.xcell2.q)={vdd_le} v(xcol1_l.xcell2.qb)=0 v(xcol1_l.xcell3.q)={vdd_le} v(xcol1_l.xcell3.qb)=0 v(xcol1_l.xcell4.q)={vdd_le}
.ic v(xcol1_l.xcell4.qb)=0 v(xcol1_l.xcell5.q)={vdd_le} v(xcol1_l.xcell5.qb)=0 v(xcol1_l.xcell6.q)={vdd_le} v(xcol1_l.xcell6.qb)=0 v(xcol1_l.xcell7.q)={vdd_le}
.ic v(xcol1_l.xcell7.qb)=0 v(xcol1_l.xcell8.q)={vdd_le} v(xcol1_l.xcell8.qb)=0 v(xcol1_l.xcell9.q)={vdd_le} v(xcol1_l.xcell9.qb)=0 v(xcol1_l.xcell10.q)={vdd_le}
.ic v(xcol1_l.xcell10.qb)=0 v(xcol1_l.xcell11.q)={vdd_le} v(xcol1_l.xcell11.qb)=0 v(xcol1_l.xcell12.q)={vdd_le} v(xcol1_l.xcell12.qb)=0 v(xcol1_l.xcell13.q)={vdd_le}
.ic v(xcol1_l.xcell13.qb)=0 v(xcol1_l.xcell14.q)={vdd_le} v(xcol1_l.xcell14.qb)=0 v(xcol1_l.xcell15.q)={vdd_le} v(xcol1_l.xcell15.qb)=0 v(xol1_l.mem)={vdd_le}

* MEASURES
* The default solver finds no operating point at ss, -40 C; KLU does.
.options klu
.tran 5p 50n
.save v(clk_e) v(rwlh_e) v(rwlhl_e) v(rwl5_e) v(rwl10_e) v(pg_e) v(stb_e) v(opn_n_e) v(q0_e) v(q1_e) v(clk_l) v(rwlh_l) v(rwlhl_l) v(rwl5_l) v(rwl10_l) v(pg_l) v(stb_l) v(opn_n_l) v(q0_l) v(q1_l) v(xrow_e.clkd) v(xrow_l.clkd)
* EARLY
.meas tran rwl_min0_e min v(rwl5_e) from=15n to=20n
.meas tran pg_min0_e min v(pg_e) from=15n to=20n
.meas tran stb_max0_e max v(stb_e) from=15n to=20n
.meas tran clkd_rise0_e when v(xrow_e.clkd)={vdd_le/2} rise=2
.meas tran rwlh_fall0_e when v(rwlhl_e)={vdd_le/2} fall=1
.meas tran lead0_e param='clkd_rise0_e - rwlh_fall0_e'
.meas tran q0_0_e find v(q0_e) at=25n
.meas tran q1_0_e find v(q1_e) at=25n
.meas tran rwl_min1_e min v(rwl10_e) from=35n to=40n
.meas tran pg_min1_e min v(pg_e) from=35n to=40n
.meas tran stb_max1_e max v(stb_e) from=35n to=40n
.meas tran clkd_rise1_e when v(xrow_e.clkd)={vdd_le/2} rise=4
.meas tran rwlh_fall1_e when v(rwlhl_e)={vdd_le/2} fall=2
.meas tran lead1_e param='clkd_rise1_e - rwlh_fall1_e'
.meas tran q0_1_e find v(q0_e) at=45n
.meas tran q1_1_e find v(q1_e) at=45n
.meas tran rwl_min_early_pct param='100*min(rwl_min0_e, rwl_min1_e)/vdd_le'
.meas tran pg_min_early_pct param='100*min(pg_min0_e, pg_min1_e)/vdd_le'
.meas tran stb_max_early_pct param='100*max(stb_max0_e, stb_max1_e)/vdd_le'
.meas tran rwlh_lead_early_ns param='1e9*max(lead0_e, lead1_e)'
* LATE
.meas tran rwl_min0_l min v(rwl5_l) from=15n to=20n
.meas tran pg_min0_l min v(pg_l) from=15n to=20n
.meas tran stb_max0_l max v(stb_l) from=15n to=20n
.meas tran clkd_rise0_l when v(xrow_l.clkd)={vdd_le/2} rise=2
.meas tran rwlh_fall0_l when v(rwlhl_l)={vdd_le/2} fall=1
.meas tran lead0_l param='clkd_rise0_l - rwlh_fall0_l'
.meas tran q0_0_l find v(q0_l) at=25n
.meas tran q1_0_l find v(q1_l) at=25n
.meas tran rwl_min1_l min v(rwl10_l) from=35n to=40n
.meas tran pg_min1_l min v(pg_l) from=35n to=40n
.meas tran stb_max1_l max v(stb_l) from=35n to=40n
.meas tran clkd_rise1_l when v(xrow_l.clkd)={vdd_le/2} rise=4
.meas tran rwlh_fall1_l when v(rwlhl_l)={vdd_le/2} fall=2
.meas tran lead1_l param='clkd_rise1_l - rwlh_fall1_l'
.meas tran q0_1_l find v(q0_l) at=45n
.meas tran q1_1_l find v(q1_l) at=45n
.meas tran rwl_min_late_pct param='100*min(rwl_min0_l, rwl_min1_l)/vdd_le'
.meas tran pg_min_late_pct param='100*min(pg_min0_l, pg_min1_l)/vdd_le'
.meas tran stb_max_late_pct param='100*max(stb_max0_l, stb_max1_l)/vdd_le'
.meas tran rwlh_lead_late_ns param='1e9*max(lead0_l, lead1_l)'
.meas tran rwl_min_pct param='min(rwl_min_early_pct, rwl_min_late_pct)'
.meas tran pg_min_pct param='min(pg_min_early_pct, pg_min_late_pct)'
.meas tran handover_errors param='(q0_0_e > 0.1*vdd_le) + (q1_0_e < 0.9*vdd_le) + (q0_1_e > 0.1*vdd_le) + (q1_1_e < 0.9*vdd_le) + (q0_0_l > 0.1*vdd_le) + (q1_0_l < 0.9*vdd_le) + (q0_1_l > 0.1*vdd_le) + (q1_1_l < 0.9*vdd_le) + (rwlh_lead_late_ns >= 0)'
.end
