Output latch: read-0 through the window, read-1 at the strobe, at both supplies
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/outlat.sp

* FAST SUPPLY
vsup_f vdd_f 0 {vdd}
vopn_n_f opn_n_src_f 0 pwl(0 {vdd} 5.3n {vdd} 5.35n 0 10.3n 0 10.35n {vdd} 15.3n {vdd} 15.35n 0 20.3n 0 20.35n {vdd} 25.3n {vdd} 25.35n 0 30.3n 0 30.35n {vdd} 35.3n {vdd} 35.35n 0 40.3n 0 40.35n {vdd} 45.3n {vdd} 45.35n 0 50.3n 0 50.35n {vdd} 55.3n {vdd} 55.35n 0 57.5n 0 57.55n {vdd})
xbuf_opn_n_f opn_n_f opn_n_src_f vdd_f 0 sg13g2_buf_2
vstb_f stb_src_f 0 pwl(0 0 10.4n 0 10.45n {vdd} 11.0n {vdd} 11.05n 0 20.4n 0 20.45n {vdd} 21.0n {vdd} 21.05n 0 30.4n 0 30.45n {vdd} 31.0n {vdd} 31.05n 0 40.4n 0 40.45n {vdd} 41.0n {vdd} 41.05n 0 50.4n 0 50.45n {vdd} 51.0n {vdd} 51.05n 0 57.5n 0 57.55n {vdd} 61.0n {vdd} 61.05n 0)
xbuf_stb_f stb_f stb_src_f vdd_f 0 sg13g2_buf_2
vso_f so_src_f 0 pwl(0 0 16.5n 0 16.55n {vdd} 22n {vdd} 22.05n 0 26.5n 0 26.55n {vdd} 32n {vdd} 32.05n 0 50.7n 0 50.75n {vdd} 52n {vdd} 52.05n 0 56.5n 0 56.55n {vdd} 62n {vdd} 62.05n 0 66n 0 66.05n {vdd} 68n {vdd} 68.05n 0)
xbuf_so_f so_f so_src_f vdd_f 0 sg13g2_buf_1
vdut_f vdut_f 0 {vdd}
xdut_f so_f opn_n_f stb_f q_f vdut_f 0 outlat
xwopn_f opn_n_f 0 cparasitic c=35f   ; 16 latches and the line
xwstb_f stb_f 0 cparasitic c=25f
xnext_f q_next_f q_f vdd_f 0 sg13g2_buf_1
xwire_f q_f 0 cparasitic c=10f

* LOW-ENERGY SUPPLY
vsup_le vdd_le 0 {vdd_le}
vopn_n_le opn_n_src_le 0 pwl(0 {vdd_le} 5.3n {vdd_le} 5.35n 0 10.3n 0 10.35n {vdd_le} 15.3n {vdd_le} 15.35n 0 20.3n 0 20.35n {vdd_le} 25.3n {vdd_le} 25.35n 0 30.3n 0 30.35n {vdd_le} 35.3n {vdd_le} 35.35n 0 40.3n 0 40.35n {vdd_le} 45.3n {vdd_le} 45.35n 0 50.3n 0 50.35n {vdd_le} 55.3n {vdd_le} 55.35n 0 57.5n 0 57.55n {vdd_le})
xbuf_opn_n_le opn_n_le opn_n_src_le vdd_le 0 sg13g2_buf_2
vstb_le stb_src_le 0 pwl(0 0 10.4n 0 10.45n {vdd_le} 11.0n {vdd_le} 11.05n 0 20.4n 0 20.45n {vdd_le} 21.0n {vdd_le} 21.05n 0 30.4n 0 30.45n {vdd_le} 31.0n {vdd_le} 31.05n 0 40.4n 0 40.45n {vdd_le} 41.0n {vdd_le} 41.05n 0 50.4n 0 50.45n {vdd_le} 51.0n {vdd_le} 51.05n 0 57.5n 0 57.55n {vdd_le} 61.0n {vdd_le} 61.05n 0)
xbuf_stb_le stb_le stb_src_le vdd_le 0 sg13g2_buf_2
vso_le so_src_le 0 pwl(0 0 16.5n 0 16.55n {vdd_le} 22n {vdd_le} 22.05n 0 26.5n 0 26.55n {vdd_le} 32n {vdd_le} 32.05n 0 50.7n 0 50.75n {vdd_le} 52n {vdd_le} 52.05n 0 56.5n 0 56.55n {vdd_le} 62n {vdd_le} 62.05n 0 66n 0 66.05n {vdd_le} 68n {vdd_le} 68.05n 0)
xbuf_so_le so_le so_src_le vdd_le 0 sg13g2_buf_1
vdut_le vdut_le 0 {vdd_le}
xdut_le so_le opn_n_le stb_le q_le vdut_le 0 outlat
xwopn_le opn_n_le 0 cparasitic c=35f   ; 16 latches and the line
xwstb_le stb_le 0 cparasitic c=25f
xnext_le q_next_le q_le vdd_le 0 sg13g2_buf_1
xwire_le q_le 0 cparasitic c=10f

* MEASURES
.tran 5p 70n
.save i(vdut_f) i(vdut_le) v(so_f) v(q_f) v(opn_n_f) v(stb_f) v(so_le) v(q_le) v(opn_n_le) v(stb_le)
* VDD
.meas tran so_q_f trig v(so_f) val={vdd/2} rise=1 targ v(q_f) val={vdd/2} fall=1 td=15n
.meas tran stb_q_f trig v(stb_f) val={vdd/2} rise=4 targ v(q_f) val={vdd/2} rise=1 td=35n
.meas tran fast_so_q_f trig v(so_f) val={vdd/2} rise=4 targ v(q_f) val={vdd/2} fall=1 td=55n
.meas tran held0_f find v(q_f) at=14n
.meas tran held1_f find v(q_f) at=24n
.meas tran held2_f find v(q_f) at=34n
.meas tran held3_f find v(q_f) at=44n
.meas tran held4_f find v(q_f) at=54n
.meas tran held5_f find v(q_f) at=64n
.meas tran held6_f find v(q_f) at=67n
.meas tran held7_f find v(q_f) at=69n
.meas tran steady0_f max v(q_f) from=18.5n to=40n
.meas tran steady1_f min v(q_f) from=44n to=56n
.meas tran steady2_f max v(q_f) from=58n to=70n
.meas tran so_q_vdd_ns param='so_q_f*1e9'
.meas tran stb_q_vdd_ns param='stb_q_f*1e9'
.meas tran fast_so_q_vdd_ns param='fast_so_q_f*1e9'
.meas tran charge0_f integ i(vdut_f) from=25n to=35n
.meas tran e_read0_after0_vdd_fj param='-charge0_f*vdd*1e15'
.meas tran charge1_f integ i(vdut_f) from=35n to=45n
.meas tran e_read1_after0_vdd_fj param='-charge1_f*vdd*1e15'
.meas tran hold_errors_vdd param='(held0_f < vdd/2) + (held1_f > vdd/2) + (held2_f > vdd/2) + (held3_f < vdd/2) + (held4_f < vdd/2) + (held5_f > vdd/2) + (held6_f > vdd/2) + (held7_f > vdd/2) + (steady0_f > 0.1*vdd) + (steady1_f < 0.9*vdd) + (steady2_f > 0.1*vdd)'
* VDD_LE
.meas tran so_q_le trig v(so_le) val={vdd_le/2} rise=1 targ v(q_le) val={vdd_le/2} fall=1 td=15n
.meas tran stb_q_le trig v(stb_le) val={vdd_le/2} rise=4 targ v(q_le) val={vdd_le/2} rise=1 td=35n
.meas tran fast_so_q_le trig v(so_le) val={vdd_le/2} rise=4 targ v(q_le) val={vdd_le/2} fall=1 td=55n
.meas tran held0_le find v(q_le) at=14n
.meas tran held1_le find v(q_le) at=24n
.meas tran held2_le find v(q_le) at=34n
.meas tran held3_le find v(q_le) at=44n
.meas tran held4_le find v(q_le) at=54n
.meas tran held5_le find v(q_le) at=64n
.meas tran held6_le find v(q_le) at=67n
.meas tran held7_le find v(q_le) at=69n
.meas tran steady0_le max v(q_le) from=18.5n to=40n
.meas tran steady1_le min v(q_le) from=44n to=56n
.meas tran steady2_le max v(q_le) from=58n to=70n
.meas tran so_q_vdd_le_ns param='so_q_le*1e9'
.meas tran stb_q_vdd_le_ns param='stb_q_le*1e9'
.meas tran fast_so_q_vdd_le_ns param='fast_so_q_le*1e9'
.meas tran charge0_le integ i(vdut_le) from=25n to=35n
.meas tran e_read0_after0_vdd_le_fj param='-charge0_le*vdd_le*1e15'
.meas tran charge1_le integ i(vdut_le) from=35n to=45n
.meas tran e_read1_after0_vdd_le_fj param='-charge1_le*vdd_le*1e15'
.meas tran hold_errors_vdd_le param='(held0_le < vdd_le/2) + (held1_le > vdd_le/2) + (held2_le > vdd_le/2) + (held3_le < vdd_le/2) + (held4_le < vdd_le/2) + (held5_le > vdd_le/2) + (held6_le > vdd_le/2) + (held7_le > vdd_le/2) + (steady0_le > 0.1*vdd_le) + (steady1_le < 0.9*vdd_le) + (steady2_le > 0.1*vdd_le)'
.end
