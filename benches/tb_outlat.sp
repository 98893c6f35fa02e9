Output latch capture and hold at both supplies
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/outlat.sp

* FAST SUPPLY
vsup_f vdd_f 0 {vdd}
vclk_f clk_src_f 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0)
xbuf_clk_f clk_f clk_src_f vdd_f 0 sg13g2_buf_1
vqle_f qle_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 10.3n {vdd} 10.35n 0 15.3n 0 15.35n {vdd} 20.3n {vdd} 20.35n 0 25.3n 0 25.35n {vdd} 40.3n {vdd} 40.35n 0)
xbuf_qle_f qle_f qle_src_f vdd_f 0 sg13g2_buf_1
vrwlh_f rwlh_src_f 0 pwl(0 0 25.3n 0 25.35n {vdd} 35.3n {vdd} 35.35n 0)
xbuf_rwlh_f rwlh_f rwlh_src_f vdd_f 0 sg13g2_buf_1
vso_f so_src_f 0 pwl(0 0 6.5n 0 6.55n {vdd} 11n {vdd} 11.05n 0 22n 0 22.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0)
xbuf_so_f so_f so_src_f vdd_f 0 sg13g2_buf_1
vdut_f vdut_f 0 {vdd}
xdut_f so_f clk_f qle_f rwlh_f qlf_f q_f vdut_f 0 outlat
xcol_f qlf_f 0 cparasitic c=5f   ; rdpath gates and column wire
xnext_f q_next_f q_f vdd_f 0 sg13g2_buf_1
xwire_f q_f 0 cparasitic c=10f

* LOW-ENERGY SUPPLY
vsup_le vdd_le 0 {vdd_le}
vclk_le clk_src_le 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0 35n 0 35.05n {vdd_le} 40n {vdd_le} 40.05n 0 45n 0 45.05n {vdd_le} 50n {vdd_le} 50.05n 0)
xbuf_clk_le clk_le clk_src_le vdd_le 0 sg13g2_buf_1
vqle_le qle_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 10.3n {vdd_le} 10.35n 0 15.3n 0 15.35n {vdd_le} 20.3n {vdd_le} 20.35n 0 25.3n 0 25.35n {vdd_le} 40.3n {vdd_le} 40.35n 0)
xbuf_qle_le qle_le qle_src_le vdd_le 0 sg13g2_buf_1
vrwlh_le rwlh_src_le 0 pwl(0 0 25.3n 0 25.35n {vdd_le} 35.3n {vdd_le} 35.35n 0)
xbuf_rwlh_le rwlh_le rwlh_src_le vdd_le 0 sg13g2_buf_1
vso_le so_src_le 0 pwl(0 0 6.5n 0 6.55n {vdd_le} 11n {vdd_le} 11.05n 0 22n 0 22.05n {vdd_le} 23n {vdd_le} 23.05n 0 32n 0 32.05n {vdd_le} 41n {vdd_le} 41.05n 0)
xbuf_so_le so_le so_src_le vdd_le 0 sg13g2_buf_1
vdut_le vdut_le 0 {vdd_le}
xdut_le so_le clk_le qle_le rwlh_le qlf_le q_le vdut_le 0 outlat
xcol_le qlf_le 0 cparasitic c=5f   ; rdpath gates and column wire
xnext_le q_next_le q_le vdd_le 0 sg13g2_buf_1
xwire_le q_le 0 cparasitic c=10f

* MEASURES
.tran 5p 45n
.save i(vdut_f) i(vdut_le) v(so_f) v(q_f) v(clk_f) v(qlf_f) v(so_le) v(q_le) v(clk_le) v(qlf_le)
* VDD
.meas tran so_q_f trig v(so_f) val={vdd/2} rise=1 targ v(q_f) val={vdd/2} fall=1
.meas tran so_q_lemode_f trig v(so_f) val={vdd/2} rise=3 targ v(q_f) val={vdd/2} fall=2
.meas tran gclk_qlf_f trig v(clk_f) val={vdd/2} fall=1 targ v(qlf_f) val={vdd/2} fall=1
.meas tran held0_f find v(q_f) at=12n
.meas tran held1_f find v(q_f) at=23n
.meas tran held0_lemode_f find v(q_f) at=43n
.meas tran so_q_vdd_ns param='so_q_f*1e9'
.meas tran so_q_lemode_vdd_ns param='so_q_lemode_f*1e9'
.meas tran gclk_qlf_vdd_ns param='gclk_qlf_f*1e9'
.meas tran charge_f integ i(vdut_f) from=24n to=44n
.meas tran e_lemode_read_q_fall_vdd_fj param='-charge_f*vdd*1e15'
.meas tran charge1_f integ i(vdut_f) from=14n to=24n
.meas tran e_read_q_rise_vdd_fj param='-charge1_f*vdd*1e15'
.meas tran hold_errors_vdd param='(held0_f > vdd/2) + (held1_f < vdd/2) + (held0_lemode_f > vdd/2)'
* VDD_LE
.meas tran so_q_le trig v(so_le) val={vdd_le/2} rise=1 targ v(q_le) val={vdd_le/2} fall=1
.meas tran so_q_lemode_le trig v(so_le) val={vdd_le/2} rise=3 targ v(q_le) val={vdd_le/2} fall=2
.meas tran gclk_qlf_le trig v(clk_le) val={vdd_le/2} fall=1 targ v(qlf_le) val={vdd_le/2} fall=1
.meas tran held0_le find v(q_le) at=12n
.meas tran held1_le find v(q_le) at=23n
.meas tran held0_lemode_le find v(q_le) at=43n
.meas tran so_q_vdd_le_ns param='so_q_le*1e9'
.meas tran so_q_lemode_vdd_le_ns param='so_q_lemode_le*1e9'
.meas tran gclk_qlf_vdd_le_ns param='gclk_qlf_le*1e9'
.meas tran charge_le integ i(vdut_le) from=24n to=44n
.meas tran e_lemode_read_q_fall_vdd_le_fj param='-charge_le*vdd_le*1e15'
.meas tran charge1_le integ i(vdut_le) from=14n to=24n
.meas tran e_read_q_rise_vdd_le_fj param='-charge1_le*vdd_le*1e15'
.meas tran hold_errors_vdd_le param='(held0_le > vdd_le/2) + (held1_le < vdd_le/2) + (held0_lemode_le > vdd_le/2)'
.end
