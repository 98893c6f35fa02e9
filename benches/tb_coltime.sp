Column timing driver: precharge gate and accelerator enable at both supplies
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/coltime.sp

* VDD STIMULUS
vsup_f vdd_f 0 {vdd}
vclk_f clk_src_f 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0)
xbuf_clk_f clk_f clk_src_f vdd_f 0 sg13g2_buf_2
vpche_f pche_src_f 0 pwl(0 0 1n 0 1.05n {vdd})
xbuf_pche_f pche_f pche_src_f vdd_f 0 sg13g2_buf_1
vdae_f dae_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 10.3n {vdd} 10.35n 0 15.3n 0 15.35n {vdd} 30.3n {vdd} 30.35n 0 45.3n 0 45.35n {vdd} 50.3n {vdd} 50.35n 0)
xbuf_dae_f dae_f dae_src_f vdd_f 0 sg13g2_buf_1
vqlf_f qlf_src_f 0 pwl(0 0 5.5n 0 5.55n {vdd} 10.2n {vdd} 10.25n 0 15.5n 0 15.55n {vdd} 30.2n {vdd} 30.25n 0 55.5n 0 55.55n {vdd} 60.2n {vdd} 60.25n 0)
xbuf_qlf_f qlf_f qlf_src_f vdd_f 0 sg13g2_buf_1

* VDD DRIVER AND LOADS
xdut_f clk_f pche_f dae_f qlf_f pg_f dal_f vdd_f 0 coltime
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
xwpg_f pg_f 0 cparasitic c=12f
xwdal_f dal_f 0 cparasitic c=12f

* VDD_LE STIMULUS
vsup_le vdd_le 0 {vdd_le}
vclk_le clk_src_le 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0 35n 0 35.05n {vdd_le} 40n {vdd_le} 40.05n 0 45n 0 45.05n {vdd_le} 50n {vdd_le} 50.05n 0 55n 0 55.05n {vdd_le} 60n {vdd_le} 60.05n 0)
xbuf_clk_le clk_le clk_src_le vdd_le 0 sg13g2_buf_2
vpche_le pche_src_le 0 pwl(0 0 1n 0 1.05n {vdd_le})
xbuf_pche_le pche_le pche_src_le vdd_le 0 sg13g2_buf_1
vdae_le dae_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 10.3n {vdd_le} 10.35n 0 15.3n 0 15.35n {vdd_le} 30.3n {vdd_le} 30.35n 0 45.3n 0 45.35n {vdd_le} 50.3n {vdd_le} 50.35n 0)
xbuf_dae_le dae_le dae_src_le vdd_le 0 sg13g2_buf_1
vqlf_le qlf_src_le 0 pwl(0 0 5.5n 0 5.55n {vdd_le} 10.2n {vdd_le} 10.25n 0 15.5n 0 15.55n {vdd_le} 30.2n {vdd_le} 30.25n 0 55.5n 0 55.55n {vdd_le} 60.2n {vdd_le} 60.25n 0)
xbuf_qlf_le qlf_le qlf_src_le vdd_le 0 sg13g2_buf_1

* VDD_LE DRIVER AND LOADS
xdut_le clk_le pche_le dae_le qlf_le pg_le dal_le vdd_le 0 coltime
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
xwpg_le pg_le 0 cparasitic c=12f
xwdal_le dal_le 0 cparasitic c=12f

* MEASURES
.tran 5p 65n
.save v(clk_f) v(qlf_f) v(pg_f) v(dal_f) v(clk_le) v(qlf_le) v(pg_le) v(dal_le)
* VDD
.meas tran pg_rise1_f trig v(clk_f) val={vdd/2} rise=1 targ v(pg_f) val={vdd/2} rise=1
.meas tran pg_rise2_f trig v(clk_f) val={vdd/2} rise=2 targ v(pg_f) val={vdd/2} rise=2
.meas tran pg_rise3_f trig v(clk_f) val={vdd/2} rise=4 targ v(pg_f) val={vdd/2} rise=3
.meas tran pg_rise4_f trig v(clk_f) val={vdd/2} rise=5 targ v(pg_f) val={vdd/2} rise=4
.meas tran pg_rise5_f trig v(clk_f) val={vdd/2} rise=6 targ v(pg_f) val={vdd/2} rise=5
.meas tran pg_gap1_f trig v(qlf_f) val={vdd/2} fall=1 targ v(pg_f) val={vdd/2} fall=1
.meas tran pg_gap2_f trig v(qlf_f) val={vdd/2} fall=2 targ v(pg_f) val={vdd/2} fall=2
.meas tran pg_gap3_f trig v(qlf_f) val={vdd/2} fall=3 targ v(pg_f) val={vdd/2} fall=5
.meas tran pgh0_f find v(pg_f) at=8n
.meas tran pgh1_f find v(pg_f) at=18n
.meas tran pgh2_f find v(pg_f) at=22.5n
.meas tran pgh3_f find v(pg_f) at=28n
.meas tran pgh4_f find v(pg_f) at=38n
.meas tran pgh5_f find v(pg_f) at=48n
.meas tran pgh6_f find v(pg_f) at=58n
.meas tran pgl7_f find v(pg_f) at=12.5n
.meas tran pgl8_f find v(pg_f) at=33n
.meas tran pgl9_f find v(pg_f) at=42.5n
.meas tran pgl10_f find v(pg_f) at=52.5n
.meas tran pgl11_f find v(pg_f) at=63n
.meas tran dalh12_f find v(dal_f) at=8n
.meas tran dalh13_f find v(dal_f) at=18n
.meas tran dalh14_f find v(dal_f) at=22.5n
.meas tran dalh15_f find v(dal_f) at=28n
.meas tran dall16_f find v(dal_f) at=12.5n
.meas tran dall17_f find v(dal_f) at=33n
.meas tran dall18_f find v(dal_f) at=38n
.meas tran dall19_f find v(dal_f) at=48n
.meas tran dall20_f find v(dal_f) at=58n
.meas tran dall21_f find v(dal_f) at=63n
.meas tran clk_pg_vdd_ns param='1e9*max(pg_rise1_f, max(pg_rise2_f, max(pg_rise3_f, max(pg_rise4_f, pg_rise5_f))))'
.meas tran qlf_pg_gap_vdd_ns param='1e9*min(pg_gap1_f, min(pg_gap2_f, pg_gap3_f))'
.meas tran pg_errors_vdd param='(pg_rise1_f > 0.7e-9) + (pg_rise2_f > 0.7e-9) + (pg_rise3_f > 0.7e-9) + (pg_rise4_f > 0.7e-9) + (pg_rise5_f > 0.7e-9) + (pg_gap1_f <= 0) + (pg_gap2_f <= 0) + (pg_gap3_f <= 0) + (pgh0_f < 0.9*vdd) + (pgh1_f < 0.9*vdd) + (pgh2_f < 0.9*vdd) + (pgh3_f < 0.9*vdd) + (pgh4_f < 0.9*vdd) + (pgh5_f < 0.9*vdd) + (pgh6_f < 0.9*vdd) + (pgl7_f > 0.1*vdd) + (pgl8_f > 0.1*vdd) + (pgl9_f > 0.1*vdd) + (pgl10_f > 0.1*vdd) + (pgl11_f > 0.1*vdd)'
.meas tran dal_errors_vdd param='(dalh12_f < 0.9*vdd) + (dalh13_f < 0.9*vdd) + (dalh14_f < 0.9*vdd) + (dalh15_f < 0.9*vdd) + (dall16_f > 0.1*vdd) + (dall17_f > 0.1*vdd) + (dall18_f > 0.1*vdd) + (dall19_f > 0.1*vdd) + (dall20_f > 0.1*vdd) + (dall21_f > 0.1*vdd)'
* VDD_LE
.meas tran pg_rise1_le trig v(clk_le) val={vdd_le/2} rise=1 targ v(pg_le) val={vdd_le/2} rise=1
.meas tran pg_rise2_le trig v(clk_le) val={vdd_le/2} rise=2 targ v(pg_le) val={vdd_le/2} rise=2
.meas tran pg_rise3_le trig v(clk_le) val={vdd_le/2} rise=4 targ v(pg_le) val={vdd_le/2} rise=3
.meas tran pg_rise4_le trig v(clk_le) val={vdd_le/2} rise=5 targ v(pg_le) val={vdd_le/2} rise=4
.meas tran pg_rise5_le trig v(clk_le) val={vdd_le/2} rise=6 targ v(pg_le) val={vdd_le/2} rise=5
.meas tran pg_gap1_le trig v(qlf_le) val={vdd_le/2} fall=1 targ v(pg_le) val={vdd_le/2} fall=1
.meas tran pg_gap2_le trig v(qlf_le) val={vdd_le/2} fall=2 targ v(pg_le) val={vdd_le/2} fall=2
.meas tran pg_gap3_le trig v(qlf_le) val={vdd_le/2} fall=3 targ v(pg_le) val={vdd_le/2} fall=5
.meas tran pgh0_le find v(pg_le) at=8n
.meas tran pgh1_le find v(pg_le) at=18n
.meas tran pgh2_le find v(pg_le) at=22.5n
.meas tran pgh3_le find v(pg_le) at=28n
.meas tran pgh4_le find v(pg_le) at=38n
.meas tran pgh5_le find v(pg_le) at=48n
.meas tran pgh6_le find v(pg_le) at=58n
.meas tran pgl7_le find v(pg_le) at=12.5n
.meas tran pgl8_le find v(pg_le) at=33n
.meas tran pgl9_le find v(pg_le) at=42.5n
.meas tran pgl10_le find v(pg_le) at=52.5n
.meas tran pgl11_le find v(pg_le) at=63n
.meas tran dalh12_le find v(dal_le) at=8n
.meas tran dalh13_le find v(dal_le) at=18n
.meas tran dalh14_le find v(dal_le) at=22.5n
.meas tran dalh15_le find v(dal_le) at=28n
.meas tran dall16_le find v(dal_le) at=12.5n
.meas tran dall17_le find v(dal_le) at=33n
.meas tran dall18_le find v(dal_le) at=38n
.meas tran dall19_le find v(dal_le) at=48n
.meas tran dall20_le find v(dal_le) at=58n
.meas tran dall21_le find v(dal_le) at=63n
.meas tran clk_pg_vdd_le_ns param='1e9*max(pg_rise1_le, max(pg_rise2_le, max(pg_rise3_le, max(pg_rise4_le, pg_rise5_le))))'
.meas tran qlf_pg_gap_vdd_le_ns param='1e9*min(pg_gap1_le, min(pg_gap2_le, pg_gap3_le))'
.meas tran pg_errors_vdd_le param='(pg_rise1_le > 2.0e-9) + (pg_rise2_le > 2.0e-9) + (pg_rise3_le > 2.0e-9) + (pg_rise4_le > 2.0e-9) + (pg_rise5_le > 2.0e-9) + (pg_gap1_le <= 0) + (pg_gap2_le <= 0) + (pg_gap3_le <= 0) + (pgh0_le < 0.9*vdd_le) + (pgh1_le < 0.9*vdd_le) + (pgh2_le < 0.9*vdd_le) + (pgh3_le < 0.9*vdd_le) + (pgh4_le < 0.9*vdd_le) + (pgh5_le < 0.9*vdd_le) + (pgh6_le < 0.9*vdd_le) + (pgl7_le > 0.1*vdd_le) + (pgl8_le > 0.1*vdd_le) + (pgl9_le > 0.1*vdd_le) + (pgl10_le > 0.1*vdd_le) + (pgl11_le > 0.1*vdd_le)'
.meas tran dal_errors_vdd_le param='(dalh12_le < 0.9*vdd_le) + (dalh13_le < 0.9*vdd_le) + (dalh14_le < 0.9*vdd_le) + (dalh15_le < 0.9*vdd_le) + (dall16_le > 0.1*vdd_le) + (dall17_le > 0.1*vdd_le) + (dall18_le > 0.1*vdd_le) + (dall19_le > 0.1*vdd_le) + (dall20_le > 0.1*vdd_le) + (dall21_le > 0.1*vdd_le)'
.end
