Column timing driver: precharge gate, accelerator enable, open and strobe lines at both supplies
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/coltime.sp

* VDD STIMULUS
vsup_f vdd_f 0 {vdd}
vclk_f clk_src_f 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0)
xbuf_clk_f clk_f clk_src_f vdd_f 0 sg13g2_buf_2
vpche_f pche_src_f 0 pwl(0 0 1n 0 1.05n {vdd})
xbuf_pche_f pche_f pche_src_f vdd_f 0 sg13g2_buf_1
vmode_f mode_src_f 0 pwl(0 0)
xbuf_mode_f mode_f mode_src_f vdd_f 0 sg13g2_buf_1
vdae_f dae_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 10.3n {vdd} 10.35n 0 25.3n 0 25.35n {vdd} 30.3n {vdd} 30.35n 0 35.3n 0 35.35n {vdd} 40.3n {vdd} 40.35n 0 45.3n 0 45.35n {vdd} 50.3n {vdd} 50.35n 0)
xbuf_dae_f dae_f dae_src_f vdd_f 0 sg13g2_buf_1
vqle_f qle_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 10.3n {vdd} 10.35n 0 25.3n 0 25.35n {vdd} 30.3n {vdd} 30.35n 0 35.3n 0 35.35n {vdd} 39.8n {vdd} 39.85n 0)
xbuf_qle_f qle_f qle_src_f vdd_f 0 sg13g2_buf_1
vrwlh_f rwlh_src_f 0 pwl(0 0)
xbuf_rwlh_f rwlh_f rwlh_src_f vdd_f 0 sg13g2_buf_1
vrso_f rso_src_f 0 pwl(0 0 7n 0 7.05n {vdd} 12n {vdd} 12.05n 0)
xbuf_rso_f rso_f rso_src_f vdd_f 0 sg13g2_buf_1

* VDD DRIVER AND LOADS
xdut_f clk_f pche_f dae_f qle_f rwlh_f mode_f rso_f pg_f dal_f opn_n_f stb_f vdd_f 0 coltime
xgp0_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd0_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp1_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd1_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp2_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd2_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp3_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd3_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp4_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd4_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp5_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd5_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp6_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd6_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp7_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd7_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp8_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd8_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp9_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd9_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp10_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd10_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp11_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd11_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp12_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd12_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp13_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd13_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp14_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd14_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp15_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd15_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp16_f vdd_f pg_f vdd_f vdd_f sg13_lv_pmos w=0.8u l=0.13u
xgd16_f 0 dal_f 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgo0_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs0_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo1_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs1_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo2_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs2_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo3_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs3_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo4_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs4_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo5_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs5_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo6_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs6_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo7_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs7_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo8_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs8_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo9_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs9_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo10_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs10_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo11_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs11_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo12_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs12_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo13_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs13_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo14_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs14_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo15_f vdd_f opn_n_f vdd_f vdd_f sg13_lv_pmos w=1.0u l=0.13u
xgs15_f 0 stb_f 0 0 sg13_lv_nmos w=0.6u l=0.13u
xwpg_f pg_f 0 cparasitic c=12f
xwdal_f dal_f 0 cparasitic c=12f
xwopn_n_f opn_n_f 0 cparasitic c=12f
xwstb_f stb_f 0 cparasitic c=12f

* VDD_LE STIMULUS
vsup_le vdd_le 0 {vdd_le}
vclk_le clk_src_le 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0 35n 0 35.05n {vdd_le} 40n {vdd_le} 40.05n 0 45n 0 45.05n {vdd_le} 50n {vdd_le} 50.05n 0 55n 0 55.05n {vdd_le} 60n {vdd_le} 60.05n 0)
xbuf_clk_le clk_le clk_src_le vdd_le 0 sg13g2_buf_2
vpche_le pche_src_le 0 pwl(0 0 1n 0 1.05n {vdd_le})
xbuf_pche_le pche_le pche_src_le vdd_le 0 sg13g2_buf_1
vmode_le mode_src_le 0 pwl(0 {vdd_le})
xbuf_mode_le mode_le mode_src_le vdd_le 0 sg13g2_buf_1
vdae_le dae_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_dae_le dae_le dae_src_le vdd_le 0 sg13g2_buf_1
vqle_le qle_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_qle_le qle_le qle_src_le vdd_le 0 sg13g2_buf_1
vrwlh_le rwlh_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 15.3n {vdd_le} 15.35n 0 25.3n 0 25.35n {vdd_le} 34.8n {vdd_le} 34.85n 0)
xbuf_rwlh_le rwlh_le rwlh_src_le vdd_le 0 sg13g2_buf_1
vrso_le rso_src_le 0 pwl(0 0 8n 0 8.05n {vdd_le} 23n {vdd_le} 23.05n 0)
xbuf_rso_le rso_le rso_src_le vdd_le 0 sg13g2_buf_1

* VDD_LE DRIVER AND LOADS
xdut_le clk_le pche_le dae_le qle_le rwlh_le mode_le rso_le pg_le dal_le opn_n_le stb_le vdd_le 0 coltime
xgp0_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd0_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp1_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd1_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp2_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd2_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp3_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd3_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp4_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd4_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp5_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd5_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp6_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd6_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp7_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd7_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp8_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd8_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp9_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd9_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp10_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd10_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp11_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd11_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp12_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd12_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp13_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd13_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp14_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd14_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp15_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd15_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgp16_le vdd_le pg_le vdd_le vdd_le sg13_lv_pmos w=0.8u l=0.13u
xgd16_le 0 dal_le 0 0 sg13_lv_nmos w=0.3u l=0.13u
xgo0_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs0_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo1_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs1_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo2_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs2_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo3_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs3_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo4_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs4_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo5_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs5_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo6_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs6_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo7_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs7_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo8_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs8_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo9_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs9_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo10_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs10_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo11_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs11_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo12_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs12_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo13_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs13_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo14_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs14_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xgo15_le vdd_le opn_n_le vdd_le vdd_le sg13_lv_pmos w=1.0u l=0.13u
xgs15_le 0 stb_le 0 0 sg13_lv_nmos w=0.6u l=0.13u
xwpg_le pg_le 0 cparasitic c=12f
xwdal_le dal_le 0 cparasitic c=12f
xwopn_n_le opn_n_le 0 cparasitic c=12f
xwstb_le stb_le 0 cparasitic c=12f

* MEASURES
.tran 5p 65n
.save v(clk_f) v(qle_f) v(rwlh_f) v(rso_f) v(pg_f) v(dal_f) v(opn_n_f) v(stb_f) v(clk_le) v(qle_le) v(rwlh_le) v(rso_le) v(pg_le) v(dal_le) v(opn_n_le) v(stb_le)
* VDD
.meas tran pg_rise1_f trig v(clk_f) val={vdd/2} rise=1 targ v(pg_f) val={vdd/2} rise=1
.meas tran pg_rise2_f trig v(clk_f) val={vdd/2} rise=2 targ v(pg_f) val={vdd/2} rise=2
.meas tran pg_rise3_f trig v(clk_f) val={vdd/2} rise=3 targ v(pg_f) val={vdd/2} rise=3
.meas tran pg_rise4_f trig v(clk_f) val={vdd/2} rise=4 targ v(pg_f) val={vdd/2} rise=4
.meas tran pg_rise5_f trig v(clk_f) val={vdd/2} rise=5 targ v(pg_f) val={vdd/2} rise=5
.meas tran pg_rise6_f trig v(clk_f) val={vdd/2} rise=6 targ v(pg_f) val={vdd/2} rise=6
.meas tran stb_off1_f when v(stb_f)={vdd/2} fall=1 td=6n
.meas tran opn_off1_f when v(opn_n_f)={vdd/2} rise=1 td=6n
.meas tran pg_off1_f when v(pg_f)={vdd/2} fall=1 td=6n
.meas tran stb_off2_f when v(stb_f)={vdd/2} fall=1 td=26n
.meas tran opn_off2_f when v(opn_n_f)={vdd/2} rise=1 td=26n
.meas tran pg_off2_f when v(pg_f)={vdd/2} fall=1 td=26n
.meas tran stb_on2_f when v(stb_f)={vdd/2} rise=1 td=26n
.meas tran clk_stb2_f trig v(clk_f) val={vdd/2} fall=1 td=29n targ v(stb_f) val={vdd/2} rise=1 td=26n
.meas tran stb_width2_f param='stb_off2_f - stb_on2_f'
.meas tran stb_off3_f when v(stb_f)={vdd/2} fall=1 td=36n
.meas tran opn_off3_f when v(opn_n_f)={vdd/2} rise=1 td=36n
.meas tran pg_off3_f when v(pg_f)={vdd/2} fall=1 td=36n
.meas tran stb_on3_f when v(stb_f)={vdd/2} rise=1 td=36n
.meas tran clk_stb3_f trig v(clk_f) val={vdd/2} fall=1 td=39n targ v(stb_f) val={vdd/2} rise=1 td=36n
.meas tran stb_width3_f param='stb_off3_f - stb_on3_f'
.meas tran rso_stb_f trig v(rso_f) val={vdd/2} rise=1 targ v(stb_f) val={vdd/2} rise=1
.meas tran rso_stb_vdd_ns param='rso_stb_f*1e9'
.meas tran opn_n0_f find v(opn_n_f) at=6.5n
.meas tran opn_n1_f find v(opn_n_f) at=8.5n
.meas tran stb2_f find v(stb_f) at=8.5n
.meas tran pg3_f find v(pg_f) at=8.5n
.meas tran dal4_f find v(dal_f) at=8.5n
.meas tran stb5_f find v(stb_f) at=13n
.meas tran pg6_f find v(pg_f) at=13n
.meas tran dal7_f find v(dal_f) at=13n
.meas tran opn_n8_f find v(opn_n_f) at=13n
.meas tran stb9_f find v(stb_f) at=18n
.meas tran opn_n10_f find v(opn_n_f) at=18n
.meas tran pg11_f find v(pg_f) at=18n
.meas tran dal12_f find v(dal_f) at=18n
.meas tran pg13_f find v(pg_f) at=23n
.meas tran opn_n14_f find v(opn_n_f) at=28n
.meas tran stb15_f find v(stb_f) at=28n
.meas tran pg16_f find v(pg_f) at=28n
.meas tran stb17_f find v(stb_f) at=33n
.meas tran pg18_f find v(pg_f) at=33n
.meas tran opn_n19_f find v(opn_n_f) at=33n
.meas tran dal20_f find v(dal_f) at=48n
.meas tran opn_n21_f find v(opn_n_f) at=48n
.meas tran stb22_f find v(stb_f) at=48n
.meas tran pg23_f find v(pg_f) at=53n
.meas tran clk_pg_vdd_ns param='1e9*max(pg_rise1_f, max(pg_rise2_f, max(pg_rise3_f, max(pg_rise4_f, max(pg_rise5_f, pg_rise6_f)))))'
.meas tran clkfall_stb_vdd_ns param='1e9*max(clk_stb2_f, clk_stb3_f)'
.meas tran stb_width_vdd_ns param='1e9*min(stb_width2_f, stb_width3_f)'
.meas tran stb_pg_gap_vdd_ns param='1e9*min((pg_off1_f - stb_off1_f), min((pg_off2_f - stb_off2_f), min((pg_off3_f - stb_off3_f), min((pg_off1_f - opn_off1_f), min((pg_off2_f - opn_off2_f), (pg_off3_f - opn_off3_f))))))'
.meas tran timing_errors_vdd param='(pg_rise1_f > 0.7e-9) + (pg_rise2_f > 0.7e-9) + (pg_rise3_f > 0.7e-9) + (pg_rise4_f > 0.7e-9) + (pg_rise5_f > 0.7e-9) + (pg_rise6_f > 0.7e-9) + ((pg_off1_f - stb_off1_f) <= 0) + ((pg_off2_f - stb_off2_f) <= 0) + ((pg_off3_f - stb_off3_f) <= 0) + ((pg_off1_f - opn_off1_f) <= 0) + ((pg_off2_f - opn_off2_f) <= 0) + ((pg_off3_f - opn_off3_f) <= 0) + (opn_n0_f > 0.1*vdd) + (opn_n1_f < 0.9*vdd) + (stb2_f < 0.9*vdd) + (pg3_f < 0.9*vdd) + (dal4_f < 0.9*vdd) + (stb5_f > 0.1*vdd) + (pg6_f > 0.1*vdd) + (dal7_f > 0.1*vdd) + (opn_n8_f < 0.9*vdd) + (stb9_f > 0.1*vdd) + (opn_n10_f < 0.9*vdd) + (pg11_f < 0.9*vdd) + (dal12_f > 0.1*vdd) + (pg13_f > 0.1*vdd) + (opn_n14_f > 0.1*vdd) + (stb15_f > 0.1*vdd) + (pg16_f < 0.9*vdd) + (stb17_f > 0.1*vdd) + (pg18_f > 0.1*vdd) + (opn_n19_f < 0.9*vdd) + (dal20_f > 0.1*vdd) + (opn_n21_f < 0.9*vdd) + (stb22_f > 0.1*vdd) + (pg23_f > 0.1*vdd)'
* VDD_LE
.meas tran pg_rise1_le trig v(clk_le) val={vdd_le/2} rise=1 targ v(pg_le) val={vdd_le/2} rise=1
.meas tran pg_rise2_le trig v(clk_le) val={vdd_le/2} rise=3 targ v(pg_le) val={vdd_le/2} rise=2
.meas tran pg_rise3_le trig v(clk_le) val={vdd_le/2} rise=5 targ v(pg_le) val={vdd_le/2} rise=3
.meas tran stb_off1_le when v(stb_le)={vdd_le/2} fall=1 td=16n
.meas tran opn_off1_le when v(opn_n_le)={vdd_le/2} rise=1 td=16n
.meas tran pg_off1_le when v(pg_le)={vdd_le/2} fall=1 td=16n
.meas tran stb_on1_le when v(stb_le)={vdd_le/2} rise=1 td=16n
.meas tran clk_stb1_le trig v(clk_le) val={vdd_le/2} fall=1 td=19n targ v(stb_le) val={vdd_le/2} rise=1 td=16n
.meas tran stb_width1_le param='stb_off1_le - stb_on1_le'
.meas tran stb_off2_le when v(stb_le)={vdd_le/2} fall=1 td=36n
.meas tran opn_off2_le when v(opn_n_le)={vdd_le/2} rise=1 td=36n
.meas tran pg_off2_le when v(pg_le)={vdd_le/2} fall=1 td=36n
.meas tran stb_on2_le when v(stb_le)={vdd_le/2} rise=1 td=36n
.meas tran clk_stb2_le trig v(clk_le) val={vdd_le/2} fall=1 td=39n targ v(stb_le) val={vdd_le/2} rise=1 td=36n
.meas tran stb_width2_le param='stb_off2_le - stb_on2_le'
.meas tran stb_race_le max v(stb_le) from=33n to=40n
.meas tran stb0_le find v(stb_le) at=9n
.meas tran opn_n1_le find v(opn_n_le) at=9n
.meas tran pg2_le find v(pg_le) at=12.5n
.meas tran opn_n3_le find v(opn_n_le) at=12.5n
.meas tran stb4_le find v(stb_le) at=12.5n
.meas tran stb5_le find v(stb_le) at=18n
.meas tran opn_n6_le find v(opn_n_le) at=18n
.meas tran pg7_le find v(pg_le) at=23.5n
.meas tran stb8_le find v(stb_le) at=23.5n
.meas tran opn_n9_le find v(opn_n_le) at=23.5n
.meas tran pg10_le find v(pg_le) at=32.5n
.meas tran opn_n11_le find v(opn_n_le) at=38n
.meas tran pg12_le find v(pg_le) at=43.5n
.meas tran stb13_le find v(stb_le) at=43.5n
.meas tran pg14_le find v(pg_le) at=48n
.meas tran stb15_le find v(stb_le) at=48n
.meas tran opn_n16_le find v(opn_n_le) at=48n
.meas tran pg17_le find v(pg_le) at=53n
.meas tran clk_pg_vdd_le_ns param='1e9*max(pg_rise1_le, max(pg_rise2_le, pg_rise3_le))'
.meas tran clkfall_stb_vdd_le_ns param='1e9*max(clk_stb1_le, clk_stb2_le)'
.meas tran stb_width_vdd_le_ns param='1e9*min(stb_width1_le, stb_width2_le)'
.meas tran stb_pg_gap_vdd_le_ns param='1e9*min((pg_off1_le - stb_off1_le), min((pg_off2_le - stb_off2_le), min((pg_off1_le - opn_off1_le), (pg_off2_le - opn_off2_le))))'
.meas tran timing_errors_vdd_le param='(pg_rise1_le > 2.0e-9) + (pg_rise2_le > 2.0e-9) + (pg_rise3_le > 2.0e-9) + ((pg_off1_le - stb_off1_le) <= 0) + ((pg_off2_le - stb_off2_le) <= 0) + ((pg_off1_le - opn_off1_le) <= 0) + ((pg_off2_le - opn_off2_le) <= 0) + (stb0_le > 0.1*vdd_le) + (opn_n1_le > 0.1*vdd_le) + (pg2_le < 0.9*vdd_le) + (opn_n3_le > 0.1*vdd_le) + (stb4_le > 0.1*vdd_le) + (stb5_le > 0.1*vdd_le) + (opn_n6_le > 0.1*vdd_le) + (pg7_le > 0.1*vdd_le) + (stb8_le > 0.1*vdd_le) + (opn_n9_le < 0.9*vdd_le) + (pg10_le < 0.9*vdd_le) + (opn_n11_le > 0.1*vdd_le) + (pg12_le > 0.1*vdd_le) + (stb13_le > 0.1*vdd_le) + (pg14_le < 0.9*vdd_le) + (stb15_le > 0.1*vdd_le) + (opn_n16_le < 0.9*vdd_le) + (pg17_le > 0.1*vdd_le) + (stb_race_le > 0.1*vdd_le)'
.end
