Row decoder: reads, writes and clock gates at both supplies
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/rowdec.sp

* VDD STIMULUS
vsup_f vdd_f 0 {vdd}
va0_f a0_src_f 0 pwl(0 {vdd} 14n {vdd} 14.05n 0 24n 0 24.05n {vdd} 34n {vdd} 34.05n 0 54n 0 54.05n {vdd} 74n {vdd} 74.05n 0)
xbuf_a0_f a0_f a0_src_f vdd_f 0 sg13g2_buf_1
va1_f a1_src_f 0 pwl(0 0 14n 0 14.05n {vdd} 34n {vdd} 34.05n 0 54n 0 54.05n {vdd})
xbuf_a1_f a1_f a1_src_f vdd_f 0 sg13g2_buf_1
va2_f a2_src_f 0 pwl(0 {vdd} 14n {vdd} 14.05n 0 24n 0 24.05n {vdd} 34n {vdd} 34.05n 0 74n 0 74.05n {vdd})
xbuf_a2_f a2_f a2_src_f vdd_f 0 sg13g2_buf_1
va3_f a3_src_f 0 pwl(0 0 14n 0 14.05n {vdd} 34n {vdd} 34.05n 0)
xbuf_a3_f a3_f a3_src_f vdd_f 0 sg13g2_buf_1
vce_f ce_src_f 0 pwl(0 {vdd} 54n {vdd} 54.05n 0 64n 0 64.05n {vdd})
xbuf_ce_f ce_f ce_src_f vdd_f 0 sg13g2_buf_1
vwe_f we_src_f 0 pwl(0 0 14n 0 14.05n {vdd} 24n {vdd} 24.05n 0 34n 0 34.05n {vdd} 54n {vdd} 54.05n 0)
xbuf_we_f we_f we_src_f vdd_f 0 sg13g2_buf_1
vclk_f clk_src_f 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 75n 0 75.05n {vdd} 80n {vdd} 80.05n 0 85n 0 85.05n {vdd} 90n {vdd} 90.05n 0)
xbuf_clk_f clk_f clk_src_f vdd_f 0 sg13g2_buf_2
vrwlh_f rwlh_src_f 0 pwl(0 0 25.3n 0 25.35n {vdd} 35.3n {vdd} 35.35n 0 75.3n 0 75.35n {vdd} 85.3n {vdd} 85.35n 0)
xbuf_rwlh_f rwlh_f rwlh_src_f vdd_f 0 sg13g2_buf_1
vrwle_f rwle_src_f 0 pwl(0 {vdd})
xbuf_rwle_f rwle_f rwle_src_f vdd_f 0 sg13g2_buf_1
vwwle_f wwle_src_f 0 pwl(0 {vdd})
xbuf_wwle_f wwle_f wwle_src_f vdd_f 0 sg13g2_buf_1
vmode_f mode_src_f 0 pwl(0 0)
xbuf_mode_f mode_f mode_src_f vdd_f 0 sg13g2_buf_1

* VDD DECODER AND LOADS
vdut_f vdut_f 0 {vdd}
xdut_f a0_f a1_f a2_f a3_f ce_f we_f mode_f clk_f rwle_f rwlh_f wwle_f rwl0_f rwl1_f rwl2_f rwl3_f rwl4_f rwl5_f rwl6_f rwl7_f rwl8_f rwl9_f rwl10_f rwl11_f rwl12_f rwl13_f rwl14_f rwl15_f wwl0_f wwl1_f wwl2_f wwl3_f wwl4_f wwl5_f wwl6_f wwl7_f wwl8_f wwl9_f wwl10_f wwl11_f wwl12_f wwl13_f wwl14_f wwl15_f wwld_f gclk_f wclk_f rrwl_f vdut_f 0 rowdec
* Each line carries one gate as wide as its 16 read or 32 write access devices.
xgr0_f 0 rwl0_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr0_f rwl0_f 0 cparasitic c=12f
xgr1_f 0 rwl1_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr1_f rwl1_f 0 cparasitic c=12f
xgr2_f 0 rwl2_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr2_f rwl2_f 0 cparasitic c=12f
xgr3_f 0 rwl3_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr3_f rwl3_f 0 cparasitic c=12f
xgr4_f 0 rwl4_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr4_f rwl4_f 0 cparasitic c=12f
xgr5_f 0 rwl5_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr5_f rwl5_f 0 cparasitic c=12f
xgr6_f 0 rwl6_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr6_f rwl6_f 0 cparasitic c=12f
xgr7_f 0 rwl7_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr7_f rwl7_f 0 cparasitic c=12f
xgr8_f 0 rwl8_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr8_f rwl8_f 0 cparasitic c=12f
xgr9_f 0 rwl9_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr9_f rwl9_f 0 cparasitic c=12f
xgr10_f 0 rwl10_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr10_f rwl10_f 0 cparasitic c=12f
xgr11_f 0 rwl11_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr11_f rwl11_f 0 cparasitic c=12f
xgr12_f 0 rwl12_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr12_f rwl12_f 0 cparasitic c=12f
xgr13_f 0 rwl13_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr13_f rwl13_f 0 cparasitic c=12f
xgr14_f 0 rwl14_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr14_f rwl14_f 0 cparasitic c=12f
xgr15_f 0 rwl15_f 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr15_f rwl15_f 0 cparasitic c=12f
xgw0_f 0 wwl0_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw0_f wwl0_f 0 cparasitic c=12f
xgw1_f 0 wwl1_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw1_f wwl1_f 0 cparasitic c=12f
xgw2_f 0 wwl2_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw2_f wwl2_f 0 cparasitic c=12f
xgw3_f 0 wwl3_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw3_f wwl3_f 0 cparasitic c=12f
xgw4_f 0 wwl4_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw4_f wwl4_f 0 cparasitic c=12f
xgw5_f 0 wwl5_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw5_f wwl5_f 0 cparasitic c=12f
xgw6_f 0 wwl6_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw6_f wwl6_f 0 cparasitic c=12f
xgw7_f 0 wwl7_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw7_f wwl7_f 0 cparasitic c=12f
xgw8_f 0 wwl8_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw8_f wwl8_f 0 cparasitic c=12f
xgw9_f 0 wwl9_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw9_f wwl9_f 0 cparasitic c=12f
xgw10_f 0 wwl10_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw10_f wwl10_f 0 cparasitic c=12f
xgw11_f 0 wwl11_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw11_f wwl11_f 0 cparasitic c=12f
xgw12_f 0 wwl12_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw12_f wwl12_f 0 cparasitic c=12f
xgw13_f 0 wwl13_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw13_f wwl13_f 0 cparasitic c=12f
xgw14_f 0 wwl14_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw14_f wwl14_f 0 cparasitic c=12f
xgw15_f 0 wwl15_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw15_f wwl15_f 0 cparasitic c=12f
xgrr_f 0 rrwl_f 0 0 sg13_lv_nmos w=5.1u l=0.13u   ; the replica's 17 read ports
xcrr_f rrwl_f 0 cparasitic c=12f
xgwd_f 0 wwld_f 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcwd_f wwld_f 0 cparasitic c=12f
xcg_f gclk_f 0 cparasitic c=47f   ; 32 column clock inputs and wire
xcwc_f wclk_f 0 cparasitic c=63f   ; 16 write drivers at 3 fF and wire

* VDD_LE STIMULUS
vsup_le vdd_le 0 {vdd_le}
va0_le a0_src_le 0 pwl(0 {vdd_le} 14n {vdd_le} 14.05n 0 24n 0 24.05n {vdd_le} 34n {vdd_le} 34.05n 0 54n 0 54.05n {vdd_le} 74n {vdd_le} 74.05n 0)
xbuf_a0_le a0_le a0_src_le vdd_le 0 sg13g2_buf_1
va1_le a1_src_le 0 pwl(0 0 14n 0 14.05n {vdd_le} 34n {vdd_le} 34.05n 0 54n 0 54.05n {vdd_le})
xbuf_a1_le a1_le a1_src_le vdd_le 0 sg13g2_buf_1
va2_le a2_src_le 0 pwl(0 {vdd_le} 14n {vdd_le} 14.05n 0 24n 0 24.05n {vdd_le} 34n {vdd_le} 34.05n 0 74n 0 74.05n {vdd_le})
xbuf_a2_le a2_le a2_src_le vdd_le 0 sg13g2_buf_1
va3_le a3_src_le 0 pwl(0 0 14n 0 14.05n {vdd_le} 34n {vdd_le} 34.05n 0)
xbuf_a3_le a3_le a3_src_le vdd_le 0 sg13g2_buf_1
vce_le ce_src_le 0 pwl(0 {vdd_le} 54n {vdd_le} 54.05n 0 64n 0 64.05n {vdd_le})
xbuf_ce_le ce_le ce_src_le vdd_le 0 sg13g2_buf_1
vwe_le we_src_le 0 pwl(0 0 14n 0 14.05n {vdd_le} 24n {vdd_le} 24.05n 0 34n 0 34.05n {vdd_le} 54n {vdd_le} 54.05n 0)
xbuf_we_le we_le we_src_le vdd_le 0 sg13g2_buf_1
vclk_le clk_src_le 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0 35n 0 35.05n {vdd_le} 40n {vdd_le} 40.05n 0 45n 0 45.05n {vdd_le} 50n {vdd_le} 50.05n 0 55n 0 55.05n {vdd_le} 60n {vdd_le} 60.05n 0 65n 0 65.05n {vdd_le} 70n {vdd_le} 70.05n 0 75n 0 75.05n {vdd_le} 80n {vdd_le} 80.05n 0 85n 0 85.05n {vdd_le} 90n {vdd_le} 90.05n 0)
xbuf_clk_le clk_le clk_src_le vdd_le 0 sg13g2_buf_2
vrwlh_le rwlh_src_le 0 pwl(0 0 25.3n 0 25.35n {vdd_le} 35.3n {vdd_le} 35.35n 0 75.3n 0 75.35n {vdd_le} 85.3n {vdd_le} 85.35n 0)
xbuf_rwlh_le rwlh_le rwlh_src_le vdd_le 0 sg13g2_buf_1
vrwle_le rwle_src_le 0 pwl(0 {vdd_le})
xbuf_rwle_le rwle_le rwle_src_le vdd_le 0 sg13g2_buf_1
vwwle_le wwle_src_le 0 pwl(0 {vdd_le})
xbuf_wwle_le wwle_le wwle_src_le vdd_le 0 sg13g2_buf_1
vmode_le mode_src_le 0 pwl(0 {vdd_le})
xbuf_mode_le mode_le mode_src_le vdd_le 0 sg13g2_buf_1

* VDD_LE DECODER AND LOADS
vdut_le vdut_le 0 {vdd_le}
xdut_le a0_le a1_le a2_le a3_le ce_le we_le mode_le clk_le rwle_le rwlh_le wwle_le rwl0_le rwl1_le rwl2_le rwl3_le rwl4_le rwl5_le rwl6_le rwl7_le rwl8_le rwl9_le rwl10_le rwl11_le rwl12_le rwl13_le rwl14_le rwl15_le wwl0_le wwl1_le wwl2_le wwl3_le wwl4_le wwl5_le wwl6_le wwl7_le wwl8_le wwl9_le wwl10_le wwl11_le wwl12_le wwl13_le wwl14_le wwl15_le wwld_le gclk_le wclk_le rrwl_le vdut_le 0 rowdec
* Each line carries one gate as wide as its 16 read or 32 write access devices.
xgr0_le 0 rwl0_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr0_le rwl0_le 0 cparasitic c=12f
xgr1_le 0 rwl1_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr1_le rwl1_le 0 cparasitic c=12f
xgr2_le 0 rwl2_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr2_le rwl2_le 0 cparasitic c=12f
xgr3_le 0 rwl3_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr3_le rwl3_le 0 cparasitic c=12f
xgr4_le 0 rwl4_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr4_le rwl4_le 0 cparasitic c=12f
xgr5_le 0 rwl5_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr5_le rwl5_le 0 cparasitic c=12f
xgr6_le 0 rwl6_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr6_le rwl6_le 0 cparasitic c=12f
xgr7_le 0 rwl7_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr7_le rwl7_le 0 cparasitic c=12f
xgr8_le 0 rwl8_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr8_le rwl8_le 0 cparasitic c=12f
xgr9_le 0 rwl9_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr9_le rwl9_le 0 cparasitic c=12f
xgr10_le 0 rwl10_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr10_le rwl10_le 0 cparasitic c=12f
xgr11_le 0 rwl11_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr11_le rwl11_le 0 cparasitic c=12f
xgr12_le 0 rwl12_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr12_le rwl12_le 0 cparasitic c=12f
xgr13_le 0 rwl13_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr13_le rwl13_le 0 cparasitic c=12f
xgr14_le 0 rwl14_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr14_le rwl14_le 0 cparasitic c=12f
xgr15_le 0 rwl15_le 0 0 sg13_lv_nmos w=4.8u l=0.13u
xcr15_le rwl15_le 0 cparasitic c=12f
xgw0_le 0 wwl0_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw0_le wwl0_le 0 cparasitic c=12f
xgw1_le 0 wwl1_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw1_le wwl1_le 0 cparasitic c=12f
xgw2_le 0 wwl2_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw2_le wwl2_le 0 cparasitic c=12f
xgw3_le 0 wwl3_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw3_le wwl3_le 0 cparasitic c=12f
xgw4_le 0 wwl4_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw4_le wwl4_le 0 cparasitic c=12f
xgw5_le 0 wwl5_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw5_le wwl5_le 0 cparasitic c=12f
xgw6_le 0 wwl6_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw6_le wwl6_le 0 cparasitic c=12f
xgw7_le 0 wwl7_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw7_le wwl7_le 0 cparasitic c=12f
xgw8_le 0 wwl8_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw8_le wwl8_le 0 cparasitic c=12f
xgw9_le 0 wwl9_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw9_le wwl9_le 0 cparasitic c=12f
xgw10_le 0 wwl10_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw10_le wwl10_le 0 cparasitic c=12f
xgw11_le 0 wwl11_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw11_le wwl11_le 0 cparasitic c=12f
xgw12_le 0 wwl12_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw12_le wwl12_le 0 cparasitic c=12f
xgw13_le 0 wwl13_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw13_le wwl13_le 0 cparasitic c=12f
xgw14_le 0 wwl14_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw14_le wwl14_le 0 cparasitic c=12f
xgw15_le 0 wwl15_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcw15_le wwl15_le 0 cparasitic c=12f
xgrr_le 0 rrwl_le 0 0 sg13_lv_nmos w=5.1u l=0.13u   ; the replica's 17 read ports
xcrr_le rrwl_le 0 cparasitic c=12f
xgwd_le 0 wwld_le 0 0 sg13_lv_nmos w=6.4u l=0.13u
xcwd_le wwld_le 0 cparasitic c=12f
xcg_le gclk_le 0 cparasitic c=47f   ; 32 column clock inputs and wire
xcwc_le wclk_le 0 cparasitic c=63f   ; 16 write drivers at 3 fF and wire

* MEASURES
.tran 10p 95n
.save i(vdut_f) i(vdut_le) v(rwl0_f) v(rwl1_f) v(rwl2_f) v(rwl3_f) v(rwl4_f) v(rwl5_f) v(rwl6_f) v(rwl7_f) v(rwl8_f) v(rwl9_f) v(rwl10_f) v(rwl11_f) v(rwl12_f) v(rwl13_f) v(rwl14_f) v(rwl15_f) v(wwl0_f) v(wwl1_f) v(wwl2_f) v(wwl3_f) v(wwl4_f) v(wwl5_f) v(wwl6_f) v(wwl7_f) v(wwl8_f) v(wwl9_f) v(wwl10_f) v(wwl11_f) v(wwl12_f) v(wwl13_f) v(wwl14_f) v(wwl15_f) v(clk_f) v(wwld_f) v(gclk_f) v(wclk_f) v(rrwl_f) v(count_f) v(rwl0_le) v(rwl1_le) v(rwl2_le) v(rwl3_le) v(rwl4_le) v(rwl5_le) v(rwl6_le) v(rwl7_le) v(rwl8_le) v(rwl9_le) v(rwl10_le) v(rwl11_le) v(rwl12_le) v(rwl13_le) v(rwl14_le) v(rwl15_le) v(wwl0_le) v(wwl1_le) v(wwl2_le) v(wwl3_le) v(wwl4_le) v(wwl5_le) v(wwl6_le) v(wwl7_le) v(wwl8_le) v(wwl9_le) v(wwl10_le) v(wwl11_le) v(wwl12_le) v(wwl13_le) v(wwl14_le) v(wwl15_le) v(clk_le) v(wwld_le) v(gclk_le) v(wclk_le) v(rrwl_le) v(count_le)
* VDD
.meas tran clk_rwl_f trig v(clk_f) val={vdd/2} rise=1 targ v(rwl5_f) val={vdd/2} rise=1
.meas tran clk_rwl_lemode_f trig v(clk_f) val={vdd/2} rise=3 targ v(rwl15_f) val={vdd/2} rise=1
.meas tran clk_wwl_f trig v(clk_f) val={vdd/2} rise=2 targ v(wwl10_f) val={vdd/2} rise=1
.meas tran clk_gclk_f trig v(clk_f) val={vdd/2} rise=1 targ v(gclk_f) val={vdd/2} rise=1
.meas tran clk_wclk_f trig v(clk_f) val={vdd/2} rise=2 targ v(wclk_f) val={vdd/2} rise=1
.meas tran rwl_fall_f trig v(clk_f) val={vdd/2} fall=1 targ v(rwl5_f) val={vdd/2} fall=1
.meas tran wwl_wwld_f trig v(wwl10_f) val={vdd/2} fall=1 targ v(wwld_f) val={vdd/2} fall=1
.meas tran le_hold_f min v(rwl15_f) from=29n to=39.5n
.meas tran on0_f find v(rwl5_f) at=8n
.meas tran on1_f find v(wwl10_f) at=18n
.meas tran on2_f find v(rwl15_f) at=28n
.meas tran on3_f find v(rwl15_f) at=33n
.meas tran on4_f find v(rwl15_f) at=38n
.meas tran on6_f find v(wwl0_f) at=48n
.meas tran on8_f find v(rwl3_f) at=68n
.meas tran on9_f find v(rwl6_f) at=78n
.meas tran on10_f find v(rwl6_f) at=83n
.meas tran on11_f find v(rwl6_f) at=88n
.meas tran gclk_off_f max v(gclk_f) from=55n to=60n
.meas tran wclk_off_f max v(wclk_f) from=5n to=10n
.meas tran clk_rwl_vdd_ns param='clk_rwl_f*1e9'
.meas tran clk_rwl_lemode_vdd_ns param='clk_rwl_lemode_f*1e9'
.meas tran clk_wwl_vdd_ns param='clk_wwl_f*1e9'
.meas tran clk_gclk_vdd_ns param='clk_gclk_f*1e9'
.meas tran clk_wclk_vdd_ns param='clk_wclk_f*1e9'
.meas tran clkfall_rwl_vdd_ns param='rwl_fall_f*1e9'
.meas tran wwl_to_wwld_vdd_ns param='wwl_wwld_f*1e9'
.meas tran charge_f integ i(vdut_f) from=74n to=94n
.meas tran e_lemode_read_vdd_pj param='-charge_f*vdd*1e12'
.meas tran rwl_rrwl_f trig v(rwl5_f) val={vdd/2} rise=1 targ v(rrwl_f) val={vdd/2} rise=1
.meas tran rwl_to_rrwl_vdd_ns param='rwl_rrwl_f*1e9'
.meas tran rr0_f find v(rrwl_f) at=8n
.meas tran rr1_f find v(rrwl_f) at=18n
.meas tran rr2_f find v(rrwl_f) at=28n
.meas tran rr3_f find v(rrwl_f) at=58n
.meas tran rr4_f find v(rrwl_f) at=68n
.meas tran rr5_f find v(rrwl_f) at=78n
.meas tran decode_errors_vdd param='(on0_f < 0.9*vdd) + (on1_f < 0.9*vdd) + (on2_f < 0.9*vdd) + (on3_f < 0.9*vdd) + (on4_f < 0.9*vdd) + (on6_f < 0.9*vdd) + (on8_f < 0.9*vdd) + (on9_f < 0.9*vdd) + (on10_f < 0.9*vdd) + (on11_f < 0.9*vdd) + (rr0_f < 0.9*vdd) + (rr1_f > 0.1*vdd) + (rr2_f < 0.9*vdd) + (rr3_f > 0.1*vdd) + (rr4_f < 0.9*vdd) + (rr5_f < 0.9*vdd) + (le_hold_f < 0.9*vdd) + (gclk_off_f > 0.1*vdd) + (wclk_off_f > 0.1*vdd)'
* VDD_LE
.meas tran clk_rwl_le trig v(clk_le) val={vdd_le/2} rise=1 targ v(rwl5_le) val={vdd_le/2} rise=1
.meas tran clk_rwl_lemode_le trig v(clk_le) val={vdd_le/2} rise=3 targ v(rwl15_le) val={vdd_le/2} rise=1
.meas tran clk_wwl_le trig v(clk_le) val={vdd_le/2} rise=2 targ v(wwl10_le) val={vdd_le/2} rise=1
.meas tran clk_gclk_le trig v(clk_le) val={vdd_le/2} rise=1 targ v(gclk_le) val={vdd_le/2} rise=1
.meas tran clk_wclk_le trig v(clk_le) val={vdd_le/2} rise=2 targ v(wclk_le) val={vdd_le/2} rise=1
.meas tran rwl_fall_le trig v(clk_le) val={vdd_le/2} fall=1 targ v(rwl5_le) val={vdd_le/2} fall=1
.meas tran wwl_wwld_le trig v(wwl10_le) val={vdd_le/2} fall=1 targ v(wwld_le) val={vdd_le/2} fall=1
.meas tran le_hold_le min v(rwl15_le) from=29n to=39.5n
.meas tran on0_le find v(rwl5_le) at=8n
.meas tran on1_le find v(wwl10_le) at=18n
.meas tran on2_le find v(rwl15_le) at=28n
.meas tran on3_le find v(rwl15_le) at=33n
.meas tran on4_le find v(rwl15_le) at=38n
.meas tran on6_le find v(wwl0_le) at=48n
.meas tran on8_le find v(rwl3_le) at=68n
.meas tran on9_le find v(rwl6_le) at=78n
.meas tran on10_le find v(rwl6_le) at=83n
.meas tran on11_le find v(rwl6_le) at=88n
.meas tran gclk_off_le max v(gclk_le) from=55n to=60n
.meas tran wclk_off_le max v(wclk_le) from=5n to=10n
.meas tran clk_rwl_vdd_le_ns param='clk_rwl_le*1e9'
.meas tran clk_rwl_lemode_vdd_le_ns param='clk_rwl_lemode_le*1e9'
.meas tran clk_wwl_vdd_le_ns param='clk_wwl_le*1e9'
.meas tran clk_gclk_vdd_le_ns param='clk_gclk_le*1e9'
.meas tran clk_wclk_vdd_le_ns param='clk_wclk_le*1e9'
.meas tran clkfall_rwl_vdd_le_ns param='rwl_fall_le*1e9'
.meas tran wwl_to_wwld_vdd_le_ns param='wwl_wwld_le*1e9'
.meas tran charge_le integ i(vdut_le) from=74n to=94n
.meas tran e_lemode_read_vdd_le_pj param='-charge_le*vdd_le*1e12'
.meas tran rr_max_le max v(rrwl_le) from=1n to=95n
.meas tran decode_errors_vdd_le param='(on0_le < 0.9*vdd_le) + (on1_le < 0.9*vdd_le) + (on2_le < 0.9*vdd_le) + (on3_le < 0.9*vdd_le) + (on4_le < 0.9*vdd_le) + (on6_le < 0.9*vdd_le) + (on8_le < 0.9*vdd_le) + (on9_le < 0.9*vdd_le) + (on10_le < 0.9*vdd_le) + (on11_le < 0.9*vdd_le) + (rr_max_le > 0.1*vdd_le) + (le_hold_le < 0.9*vdd_le) + (gclk_off_le > 0.1*vdd_le) + (wclk_off_le > 0.1*vdd_le)'

* WORDLINE OVERLAP
* Counts lines above a tenth of the supply at every time point, so a glitch counts too.
bcount_f count_f 0 v=(v(rwl0_f) > vdd/10 ? 1 : 0) + (v(rwl1_f) > vdd/10 ? 1 : 0) + (v(rwl2_f) > vdd/10 ? 1 : 0) + (v(rwl3_f) > vdd/10 ? 1 : 0) + (v(rwl4_f) > vdd/10 ? 1 : 0) + (v(rwl5_f) > vdd/10 ? 1 : 0) + (v(rwl6_f) > vdd/10 ? 1 : 0) + (v(rwl7_f) > vdd/10 ? 1 : 0) + (v(rwl8_f) > vdd/10 ? 1 : 0) + (v(rwl9_f) > vdd/10 ? 1 : 0) + (v(rwl10_f) > vdd/10 ? 1 : 0) + (v(rwl11_f) > vdd/10 ? 1 : 0) + (v(rwl12_f) > vdd/10 ? 1 : 0) + (v(rwl13_f) > vdd/10 ? 1 : 0) + (v(rwl14_f) > vdd/10 ? 1 : 0) + (v(rwl15_f) > vdd/10 ? 1 : 0) + (v(wwl0_f) > vdd/10 ? 1 : 0) + (v(wwl1_f) > vdd/10 ? 1 : 0) + (v(wwl2_f) > vdd/10 ? 1 : 0) + (v(wwl3_f) > vdd/10 ? 1 : 0) + (v(wwl4_f) > vdd/10 ? 1 : 0) + (v(wwl5_f) > vdd/10 ? 1 : 0) + (v(wwl6_f) > vdd/10 ? 1 : 0) + (v(wwl7_f) > vdd/10 ? 1 : 0) + (v(wwl8_f) > vdd/10 ? 1 : 0) + (v(wwl9_f) > vdd/10 ? 1 : 0) + (v(wwl10_f) > vdd/10 ? 1 : 0) + (v(wwl11_f) > vdd/10 ? 1 : 0) + (v(wwl12_f) > vdd/10 ? 1 : 0) + (v(wwl13_f) > vdd/10 ? 1 : 0) + (v(wwl14_f) > vdd/10 ? 1 : 0) + (v(wwl15_f) > vdd/10 ? 1 : 0)
.meas tran lines_high_max_vdd max v(count_f) from=1n to=95n
bcount_le count_le 0 v=(v(rwl0_le) > vdd_le/10 ? 1 : 0) + (v(rwl1_le) > vdd_le/10 ? 1 : 0) + (v(rwl2_le) > vdd_le/10 ? 1 : 0) + (v(rwl3_le) > vdd_le/10 ? 1 : 0) + (v(rwl4_le) > vdd_le/10 ? 1 : 0) + (v(rwl5_le) > vdd_le/10 ? 1 : 0) + (v(rwl6_le) > vdd_le/10 ? 1 : 0) + (v(rwl7_le) > vdd_le/10 ? 1 : 0) + (v(rwl8_le) > vdd_le/10 ? 1 : 0) + (v(rwl9_le) > vdd_le/10 ? 1 : 0) + (v(rwl10_le) > vdd_le/10 ? 1 : 0) + (v(rwl11_le) > vdd_le/10 ? 1 : 0) + (v(rwl12_le) > vdd_le/10 ? 1 : 0) + (v(rwl13_le) > vdd_le/10 ? 1 : 0) + (v(rwl14_le) > vdd_le/10 ? 1 : 0) + (v(rwl15_le) > vdd_le/10 ? 1 : 0) + (v(wwl0_le) > vdd_le/10 ? 1 : 0) + (v(wwl1_le) > vdd_le/10 ? 1 : 0) + (v(wwl2_le) > vdd_le/10 ? 1 : 0) + (v(wwl3_le) > vdd_le/10 ? 1 : 0) + (v(wwl4_le) > vdd_le/10 ? 1 : 0) + (v(wwl5_le) > vdd_le/10 ? 1 : 0) + (v(wwl6_le) > vdd_le/10 ? 1 : 0) + (v(wwl7_le) > vdd_le/10 ? 1 : 0) + (v(wwl8_le) > vdd_le/10 ? 1 : 0) + (v(wwl9_le) > vdd_le/10 ? 1 : 0) + (v(wwl10_le) > vdd_le/10 ? 1 : 0) + (v(wwl11_le) > vdd_le/10 ? 1 : 0) + (v(wwl12_le) > vdd_le/10 ? 1 : 0) + (v(wwl13_le) > vdd_le/10 ? 1 : 0) + (v(wwl14_le) > vdd_le/10 ? 1 : 0) + (v(wwl15_le) > vdd_le/10 ? 1 : 0)
.meas tran lines_high_max_vdd_le max v(count_le) from=1n to=95n
.end
