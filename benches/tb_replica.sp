Replica column and read-1 strobe: two read columns, row decoder, column timing and output latches
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp
.include ../cells/replica.sp
.include ../cells/coltime.sp
.include ../cells/rowdec.sp
.include ../cells/outlat.sp

* VDD STIMULUS
vsup_f vdd_f 0 {vdd}
va0_f a0_src_f 0 pwl(0 {vdd})
xbuf_a0_f a0_f a0_src_f vdd_f 0 sg13g2_buf_1
va1_f a1_src_f 0 pwl(0 0)
xbuf_a1_f a1_f a1_src_f vdd_f 0 sg13g2_buf_1
va2_f a2_src_f 0 pwl(0 {vdd})
xbuf_a2_f a2_f a2_src_f vdd_f 0 sg13g2_buf_1
va3_f a3_src_f 0 pwl(0 0)
xbuf_a3_f a3_f a3_src_f vdd_f 0 sg13g2_buf_1
vce_f ce_src_f 0 pwl(0 {vdd})
xbuf_ce_f ce_f ce_src_f vdd_f 0 sg13g2_buf_1
vwe_f we_src_f 0 pwl(0 0)
xbuf_we_f we_f we_src_f vdd_f 0 sg13g2_buf_1
vrwle_f rwle_src_f 0 pwl(0 {vdd})
xbuf_rwle_f rwle_f rwle_src_f vdd_f 0 sg13g2_buf_1
vwwle_f wwle_src_f 0 pwl(0 {vdd})
xbuf_wwle_f wwle_f wwle_src_f vdd_f 0 sg13g2_buf_1
vpche_f pche_src_f 0 pwl(0 {vdd})
xbuf_pche_f pche_f pche_src_f vdd_f 0 sg13g2_buf_1
vclk_f clk_src_f 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)
xbuf_clk_f clk_f clk_src_f vdd_f 0 sg13g2_buf_2
vqle_f qle_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 10.3n {vdd} 10.35n 0 15.3n 0 15.35n {vdd} 20.3n {vdd} 20.35n 0 25.3n 0 25.35n {vdd} 30.3n {vdd} 30.35n 0)
xbuf_qle_f qle_f qle_src_f vdd_f 0 sg13g2_buf_1
vrwlh_f rwlh_src_f 0 pwl(0 0)
xbuf_rwlh_f rwlh_f rwlh_src_f vdd_f 0 sg13g2_buf_1
vmode_f mode_src_f 0 pwl(0 0)
xbuf_mode_f mode_f mode_src_f vdd_f 0 sg13g2_buf_1
vdae_f dae_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 10.3n {vdd} 10.35n 0 15.3n 0 15.35n {vdd} 20.3n {vdd} 20.35n 0 25.3n 0 25.35n {vdd} 30.3n {vdd} 30.35n 0)
xbuf_dae_f dae_f dae_src_f vdd_f 0 sg13g2_buf_1

* VDD ROW DECODER, TIMING AND REPLICA
xrow_f a0_f a1_f a2_f a3_f ce_f we_f mode_f clk_f rwle_f rwlh_f wwle_f rwl0_f rwl1_f rwl2_f rwl3_f rwl4_f rwl5_f rwl6_f rwl7_f rwl8_f rwl9_f rwl10_f rwl11_f rwl12_f rwl13_f rwl14_f rwl15_f wwl0_f wwl1_f wwl2_f wwl3_f wwl4_f wwl5_f wwl6_f wwl7_f wwl8_f wwl9_f wwl10_f wwl11_f wwl12_f wwl13_f wwl14_f wwl15_f wwld_f gclk_f wclk_f rrwl_f vdd_f 0 rowdec
xtime_f gclk_f pche_f dae_f qle_f rwlh_f mode_f rso_f pg_f dal_f opn_n_f stb_f vdd_f 0 coltime
xrep_f rrwl_f pg_f dal_f rso_f vdd_f 0 replica

* VDD COLUMNS AND LATCHES
xcol0_f vdd_f vdd_f wwl0_f wwl1_f wwl2_f wwl3_f wwl4_f wwl5_f wwl6_f wwl7_f wwl8_f wwl9_f wwl10_f wwl11_f wwl12_f wwl13_f wwl14_f wwl15_f rwl0_f rwl1_f rwl2_f rwl3_f rwl4_f rwl5_f rwl6_f rwl7_f rwl8_f rwl9_f rwl10_f rwl11_f rwl12_f rwl13_f rwl14_f rwl15_f pg_f dal_f so0_f vdd_f 0 rdcol
xol0_f so0_f opn_n_f stb_f q0_f vdd_f 0 outlat
xql0_f ql0_f q0_f vdd_f 0 sg13g2_buf_1
xcq0_f q0_f 0 cparasitic c=10f
xcol1_f vdd_f vdd_f wwl0_f wwl1_f wwl2_f wwl3_f wwl4_f wwl5_f wwl6_f wwl7_f wwl8_f wwl9_f wwl10_f wwl11_f wwl12_f wwl13_f wwl14_f wwl15_f rwl0_f rwl1_f rwl2_f rwl3_f rwl4_f rwl5_f rwl6_f rwl7_f rwl8_f rwl9_f rwl10_f rwl11_f rwl12_f rwl13_f rwl14_f rwl15_f pg_f dal_f so1_f vdd_f 0 rdcol
xol1_f so1_f opn_n_f stb_f q1_f vdd_f 0 outlat
xql1_f ql1_f q1_f vdd_f 0 sg13g2_buf_1
xcq1_f q1_f 0 cparasitic c=10f

* VDD LOADS OF THE OTHER 14 COLUMNS AND THE WIRES
xgrow_f 0 rwl5_f 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgpg_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=11.2u l=0.13u
xgdal_f 0 dal_f 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgopn_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=14.0u l=0.13u
xgstb_f 0 stb_f 0 0 sg13_lv_nmos w=8.4u l=0.13u
xwrwl0_f rwl0_f 0 cparasitic c=12f
xwrwl1_f rwl1_f 0 cparasitic c=12f
xwrwl2_f rwl2_f 0 cparasitic c=12f
xwrwl3_f rwl3_f 0 cparasitic c=12f
xwrwl4_f rwl4_f 0 cparasitic c=12f
xwrwl5_f rwl5_f 0 cparasitic c=12f
xwrwl6_f rwl6_f 0 cparasitic c=12f
xwrwl7_f rwl7_f 0 cparasitic c=12f
xwrwl8_f rwl8_f 0 cparasitic c=12f
xwrwl9_f rwl9_f 0 cparasitic c=12f
xwrwl10_f rwl10_f 0 cparasitic c=12f
xwrwl11_f rwl11_f 0 cparasitic c=12f
xwrwl12_f rwl12_f 0 cparasitic c=12f
xwrwl13_f rwl13_f 0 cparasitic c=12f
xwrwl14_f rwl14_f 0 cparasitic c=12f
xwrwl15_f rwl15_f 0 cparasitic c=12f
xwrrwl_f rrwl_f 0 cparasitic c=12f
xwgclk_f gclk_f 0 cparasitic c=12f
xwpg_f pg_f 0 cparasitic c=12f
xwdal_f dal_f 0 cparasitic c=12f
xwopn_n_f opn_n_f 0 cparasitic c=12f
xwstb_f stb_f 0 cparasitic c=12f

* VDD_LE STIMULUS
vsup_le vdd_le 0 {vdd_le}
va0_le a0_src_le 0 pwl(0 {vdd_le})
xbuf_a0_le a0_le a0_src_le vdd_le 0 sg13g2_buf_1
va1_le a1_src_le 0 pwl(0 0)
xbuf_a1_le a1_le a1_src_le vdd_le 0 sg13g2_buf_1
va2_le a2_src_le 0 pwl(0 {vdd_le})
xbuf_a2_le a2_le a2_src_le vdd_le 0 sg13g2_buf_1
va3_le a3_src_le 0 pwl(0 0)
xbuf_a3_le a3_le a3_src_le vdd_le 0 sg13g2_buf_1
vce_le ce_src_le 0 pwl(0 {vdd_le})
xbuf_ce_le ce_le ce_src_le vdd_le 0 sg13g2_buf_1
vwe_le we_src_le 0 pwl(0 0)
xbuf_we_le we_le we_src_le vdd_le 0 sg13g2_buf_1
vrwle_le rwle_src_le 0 pwl(0 {vdd_le})
xbuf_rwle_le rwle_le rwle_src_le vdd_le 0 sg13g2_buf_1
vwwle_le wwle_src_le 0 pwl(0 {vdd_le})
xbuf_wwle_le wwle_le wwle_src_le vdd_le 0 sg13g2_buf_1
vpche_le pche_src_le 0 pwl(0 {vdd_le})
xbuf_pche_le pche_le pche_src_le vdd_le 0 sg13g2_buf_1
vclk_le clk_src_le 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0 35n 0 35.05n {vdd_le} 40n {vdd_le} 40.05n 0)
xbuf_clk_le clk_le clk_src_le vdd_le 0 sg13g2_buf_2
vqle_le qle_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_qle_le qle_le qle_src_le vdd_le 0 sg13g2_buf_1
vrwlh_le rwlh_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 15.3n {vdd_le} 15.35n 0 25.3n 0 25.35n {vdd_le} 35.3n {vdd_le} 35.35n 0)
xbuf_rwlh_le rwlh_le rwlh_src_le vdd_le 0 sg13g2_buf_1
vmode_le mode_src_le 0 pwl(0 {vdd_le})
xbuf_mode_le mode_le mode_src_le vdd_le 0 sg13g2_buf_1
vdae_le dae_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_dae_le dae_le dae_src_le vdd_le 0 sg13g2_buf_1

* VDD_LE ROW DECODER, TIMING AND REPLICA
xrow_le a0_le a1_le a2_le a3_le ce_le we_le mode_le clk_le rwle_le rwlh_le wwle_le rwl0_le rwl1_le rwl2_le rwl3_le rwl4_le rwl5_le rwl6_le rwl7_le rwl8_le rwl9_le rwl10_le rwl11_le rwl12_le rwl13_le rwl14_le rwl15_le wwl0_le wwl1_le wwl2_le wwl3_le wwl4_le wwl5_le wwl6_le wwl7_le wwl8_le wwl9_le wwl10_le wwl11_le wwl12_le wwl13_le wwl14_le wwl15_le wwld_le gclk_le wclk_le rrwl_le vdd_le 0 rowdec
xtime_le gclk_le pche_le dae_le qle_le rwlh_le mode_le rso_le pg_le dal_le opn_n_le stb_le vdd_le 0 coltime
xrep_le rrwl_le pg_le dal_le rso_le vdd_le 0 replica

* VDD_LE COLUMNS AND LATCHES
xcol0_le vdd_le vdd_le wwl0_le wwl1_le wwl2_le wwl3_le wwl4_le wwl5_le wwl6_le wwl7_le wwl8_le wwl9_le wwl10_le wwl11_le wwl12_le wwl13_le wwl14_le wwl15_le rwl0_le rwl1_le rwl2_le rwl3_le rwl4_le rwl5_le rwl6_le rwl7_le rwl8_le rwl9_le rwl10_le rwl11_le rwl12_le rwl13_le rwl14_le rwl15_le pg_le dal_le so0_le vdd_le 0 rdcol
xol0_le so0_le opn_n_le stb_le q0_le vdd_le 0 outlat
xql0_le ql0_le q0_le vdd_le 0 sg13g2_buf_1
xcq0_le q0_le 0 cparasitic c=10f
xcol1_le vdd_le vdd_le wwl0_le wwl1_le wwl2_le wwl3_le wwl4_le wwl5_le wwl6_le wwl7_le wwl8_le wwl9_le wwl10_le wwl11_le wwl12_le wwl13_le wwl14_le wwl15_le rwl0_le rwl1_le rwl2_le rwl3_le rwl4_le rwl5_le rwl6_le rwl7_le rwl8_le rwl9_le rwl10_le rwl11_le rwl12_le rwl13_le rwl14_le rwl15_le pg_le dal_le so1_le vdd_le 0 rdcol
xol1_le so1_le opn_n_le stb_le q1_le vdd_le 0 outlat
xql1_le ql1_le q1_le vdd_le 0 sg13g2_buf_1
xcq1_le q1_le 0 cparasitic c=10f

* VDD_LE LOADS OF THE OTHER 14 COLUMNS AND THE WIRES
xgrow_le 0 rwl5_le 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgpg_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=11.2u l=0.13u
xgdal_le 0 dal_le 0 0 sg13_lv_nmos w=4.2u l=0.13u
xgopn_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=14.0u l=0.13u
xgstb_le 0 stb_le 0 0 sg13_lv_nmos w=8.4u l=0.13u
xwrwl0_le rwl0_le 0 cparasitic c=12f
xwrwl1_le rwl1_le 0 cparasitic c=12f
xwrwl2_le rwl2_le 0 cparasitic c=12f
xwrwl3_le rwl3_le 0 cparasitic c=12f
xwrwl4_le rwl4_le 0 cparasitic c=12f
xwrwl5_le rwl5_le 0 cparasitic c=12f
xwrwl6_le rwl6_le 0 cparasitic c=12f
xwrwl7_le rwl7_le 0 cparasitic c=12f
xwrwl8_le rwl8_le 0 cparasitic c=12f
xwrwl9_le rwl9_le 0 cparasitic c=12f
xwrwl10_le rwl10_le 0 cparasitic c=12f
xwrwl11_le rwl11_le 0 cparasitic c=12f
xwrwl12_le rwl12_le 0 cparasitic c=12f
xwrwl13_le rwl13_le 0 cparasitic c=12f
xwrwl14_le rwl14_le 0 cparasitic c=12f
xwrwl15_le rwl15_le 0 cparasitic c=12f
xwrrwl_le rrwl_le 0 cparasitic c=12f
xwgclk_le gclk_le 0 cparasitic c=12f
xwpg_le pg_le 0 cparasitic c=12f
xwdal_le dal_le 0 cparasitic c=12f
xwopn_n_le opn_n_le 0 cparasitic c=12f
xwstb_le stb_le 0 cparasitic c=12f

* POWER-UP STATE
.ic v(xcol0_f.xcell0.q)={vdd} v(xcol0_f.xcell0.qb)=0 v(xcol0_f.xcell1.q)={vdd} v(xcol0_f.xcell1.qb)=0 v(xcol0_f.xcell2.q)={vdd} v(xcol0_f.xcell2.qb)=0
.ic v(xcol0_f.xcell3.q)={vdd} v(xcol0_f.xcell3.qb)=0 v(xcol0_f.xcell4.q)={vdd} v(xcol0_f.xcell4.qb)=0 v(xcol0_f.xcell5.q)=0 v(xcol0_f.xcell5.qb)={vdd}
.ic v(xcol0_f.xcell6.q)={vdd} v(xcol0_f.xcell6.qb)=0 v(xcol0_f.xcell7.q)={vdd} v(xcol0_f.xcell7.qb)=0 v(xcol0_f.xcell8.q)={vdd} v(xcol0_f.xcell8.qb)=0
.ic v(xcol0_f.xcell9.q)={vdd} v(xcol0_f.xcell9.qb)=0 v(xcol0_f.xcell10.q)={vdd} v(xcol0_f.xcell10.qb)=0 v(xcol0_f.xcell11.q)={vdd} v(xcol0_f.xcell11.qb)=0
.ic v(xcol0_f.xcell12.q)={vdd} v(xcol0_f.xcell12.qb)=0 v(xcol0_f.xcell13.q)={vdd} v(xcol0_f.xcell13.qb)=0 v(xcol0_f.xcell14.q)={vdd} v(xcol0_f.xcell14.qb)=0
.ic v(xcol0_f.xcell15.q)={vdd} v(xcol0_f.xcell15.qb)=0 v(xol0_f.mem)=0 v(xcol1_f.xcell0.q)={vdd} v(xcol1_f.xcell0.qb)=0 v(xcol1_f.xcell1.q)={vdd}
.ic v(xcol1_f.xcell1.qb)=0 v(xcol1_f.xcell2.q)={vdd} v(xcol1_f.xcell2.qb)=0 v(xcol1_f.xcell3.q)={vdd} v(xcol1_f.xcell3.qb)=0 v(xcol1_f.xcell4.q)={vdd}
.ic v(xcol1_f.xcell4.qb)=0 v(xcol1_f.xcell5.q)={vdd} v(xcol1_f.xcell5.qb)=0 v(xcol1_f.xcell6.q)={vdd} v(xcol1_f.xcell6.qb)=0 v(xcol1_f.xcell7.q)={vdd}
.ic v(xcol1_f.xcell7.qb)=0 v(xcol1_f.xcell8.q)={vdd} v(xcol1_f.xcell8.qb)=0 v(xcol1_f.xcell9.q)={vdd} v(xcol1_f.xcell9.qb)=0 v(xcol1_f.xcell10.q)={vdd}
.ic v(xcol1_f.xcell10.qb)=0 v(xcol1_f.xcell11.q)={vdd} v(xcol1_f.xcell11.qb)=0 v(xcol1_f.xcell12.q)={vdd} v(xcol1_f.xcell12.qb)=0 v(xcol1_f.xcell13.q)={vdd}
.ic v(xcol1_f.xcell13.qb)=0 v(xcol1_f.xcell14.q)={vdd} v(xcol1_f.xcell14.qb)=0 v(xcol1_f.xcell15.q)={vdd} v(xcol1_f.xcell15.qb)=0 v(xol1_f.mem)={vdd}
.ic v(xcol0_le.xcell0.q)={vdd_le} v(xcol0_le.xcell0.qb)=0 v(xcol0_le.xcell1.q)={vdd_le} v(xcol0_le.xcell1.qb)=0 v(xcol0_le.xcell2.q)={vdd_le} v(xcol0_le.xcell2.qb)=0
.ic v(xcol0_le.xcell3.q)={vdd_le} v(xcol0_le.xcell3.qb)=0 v(xcol0_le.xcell4.q)={vdd_le} v(xcol0_le.xcell4.qb)=0 v(xcol0_le.xcell5.q)=0 v(xcol0_le.xcell5.qb)={vdd_le}
.ic v(xcol0_le.xcell6.q)={vdd_le} v(xcol0_le.xcell6.qb)=0 v(xcol0_le.xcell7.q)={vdd_le} v(xcol0_le.xcell7.qb)=0 v(xcol0_le.xcell8.q)={vdd_le} v(xcol0_le.xcell8.qb)=0
.ic v(xcol0_le.xcell9.q)={vdd_le} v(xcol0_le.xcell9.qb)=0 v(xcol0_le.xcell10.q)={vdd_le} v(xcol0_le.xcell10.qb)=0 v(xcol0_le.xcell11.q)={vdd_le} v(xcol0_le.xcell11.qb)=0
.ic v(xcol0_le.xcell12.q)={vdd_le} v(xcol0_le.xcell12.qb)=0 v(xcol0_le.xcell13.q)={vdd_le} v(xcol0_le.xcell13.qb)=0 v(xcol0_le.xcell14.q)={vdd_le} v(xcol0_le.xcell14.qb)=0
.ic v(xcol0_le.xcell15.q)={vdd_le} v(xcol0_le.xcell15.qb)=0 v(xol0_le.mem)=0 v(xcol1_le.xcell0.q)={vdd_le} v(xcol1_le.xcell0.qb)=0 v(xcol1_le.xcell1.q)={vdd_le}
.ic v(xcol1_le.xcell1.qb)=0 v(xcol1_le.xcell2.q)={vdd_le} v(xcol1_le.xcell2.qb)=0 v(xcol1_le.xcell3.q)={vdd_le} v(xcol1_le.xcell3.qb)=0 v(xcol1_le.xcell4.q)={vdd_le}
.ic v(xcol1_le.xcell4.qb)=0 v(xcol1_le.xcell5.q)={vdd_le} v(xcol1_le.xcell5.qb)=0 v(xcol1_le.xcell6.q)={vdd_le} v(xcol1_le.xcell6.qb)=0 v(xcol1_le.xcell7.q)={vdd_le}
.ic v(xcol1_le.xcell7.qb)=0 v(xcol1_le.xcell8.q)={vdd_le} v(xcol1_le.xcell8.qb)=0 v(xcol1_le.xcell9.q)={vdd_le} v(xcol1_le.xcell9.qb)=0 v(xcol1_le.xcell10.q)={vdd_le}
.ic v(xcol1_le.xcell10.qb)=0 v(xcol1_le.xcell11.q)={vdd_le} v(xcol1_le.xcell11.qb)=0 v(xcol1_le.xcell12.q)={vdd_le} v(xcol1_le.xcell12.qb)=0 v(xcol1_le.xcell13.q)={vdd_le}
.ic v(xcol1_le.xcell13.qb)=0 v(xcol1_le.xcell14.q)={vdd_le} v(xcol1_le.xcell14.qb)=0 v(xcol1_le.xcell15.q)={vdd_le} v(xcol1_le.xcell15.qb)=0 v(xol1_le.mem)={vdd_le}

* MEASURES
* The default solver finds no operating point at ss, -40 C; KLU does.
.options klu
.tran 5p 50n
.save v(clk_f) v(rwl5_f) v(rrwl_f) v(rso_f) v(so0_f) v(stb_f) v(opn_n_f) v(q0_f) v(q1_f) v(clk_le) v(rwl5_le) v(rrwl_le) v(rso_le) v(so0_le) v(stb_le) v(opn_n_le) v(q0_le) v(q1_le)
* VDD
.meas tran rwl_so_f trig v(rwl5_f) val={vdd/2} rise=1 targ v(so0_f) val={vdd/2} rise=1
.meas tran clk_q0_f trig v(clk_f) val={vdd/2} rise=1 targ v(q0_f) val={vdd/2} fall=1
.meas tran clk_q1_f trig v(clk_f) val={vdd/2} rise=1 targ v(q1_f) val={vdd/2} rise=1
.meas tran rwl_so_vdd_ns param='rwl_so_f*1e9'
.meas tran clk_q0_vdd_ns param='clk_q0_f*1e9'
.meas tran clk_q1_vdd_ns param='clk_q1_f*1e9'
.meas tran q0_max_f max v(q0_f) from=12n to=50n
.meas tran q1_min_f min v(q1_f) from=12n to=50n
.meas tran rrwl_stb_f trig v(rrwl_f) val={vdd/2} rise=1 targ v(stb_f) val={vdd/2} rise=1
.meas tran rwl_stb_f trig v(rwl5_f) val={vdd/2} rise=1 targ v(stb_f) val={vdd/2} rise=1
.meas tran stb_q_f trig v(stb_f) val={vdd/2} rise=1 targ v(q1_f) val={vdd/2} rise=1
.meas tran rrwl_stb_vdd_ns param='rrwl_stb_f*1e9'
.meas tran rwl_stb_vdd_ns param='rwl_stb_f*1e9'
.meas tran stb_q_vdd_ns param='stb_q_f*1e9'
.meas tran strobe_over_read0 param='rwl_stb_f/rwl_so_f'
.meas tran strobe_errors_vdd param='(q0_max_f > 0.1*vdd) + (q1_min_f < 0.9*vdd) + (rwl_stb_f > 4e-9)'
* VDD_LE
.meas tran rwl_so_le trig v(rwl5_le) val={vdd_le/2} rise=1 targ v(so0_le) val={vdd_le/2} rise=1
.meas tran clk_q0_le trig v(clk_le) val={vdd_le/2} rise=1 targ v(q0_le) val={vdd_le/2} fall=1
.meas tran clk_q1_le trig v(clk_le) val={vdd_le/2} rise=1 targ v(q1_le) val={vdd_le/2} rise=1
.meas tran rwl_so_vdd_le_ns param='rwl_so_le*1e9'
.meas tran clk_q0_vdd_le_ns param='clk_q0_le*1e9'
.meas tran clk_q1_vdd_le_ns param='clk_q1_le*1e9'
.meas tran q0_max_le max v(q0_le) from=16n to=50n
.meas tran q1_min_le min v(q1_le) from=24n to=50n
.meas tran rso_max_le max v(rso_le) from=1n to=50n
.meas tran stb_early_le max v(stb_le) from=1n to=20n
.meas tran strobe_errors_vdd_le param='(q0_max_le > 0.1*vdd_le) + (q1_min_le < 0.9*vdd_le) + (rso_max_le > 0.1*vdd_le) + (stb_early_le > 0.1*vdd_le)'
.end
