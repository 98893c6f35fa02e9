Write driver with one column of cells at both supplies
* Written by scripts/gen_block_benches.py; edit the script, not this file.
.include ../cells/wrdrv.sp
.include ../cells/bitcell.sp

* VDD STIMULUS
vsup_f vdd_f 0 {vdd}
vclk_f clk_src_f 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0)
xbuf_clk_f clk_f clk_src_f vdd_f 0 sg13g2_buf_1
vwwld_f wwld_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 10.4n {vdd} 10.45n 0 15.3n 0 15.35n {vdd} 20.4n {vdd} 20.45n 0 25.3n 0 25.35n {vdd} 30.4n {vdd} 30.45n 0)
xbuf_wwld_f wwld_f wwld_src_f vdd_f 0 sg13g2_buf_1
vwde_f wde_src_f 0 pwl(0 0 5.3n 0 5.35n {vdd} 35.3n {vdd} 35.35n 0)
xbuf_wde_f wde_f wde_src_f vdd_f 0 sg13g2_buf_1
vd_f d_src_f 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0 26n 0 26.05n {vdd})
xbuf_d_f d_f d_src_f vdd_f 0 sg13g2_buf_1
vwwl_f wwl_src_f 0 pwl(0 0 5.1n 0 5.15n {vdd} 10.1n {vdd} 10.15n 0 15.1n 0 15.15n {vdd} 20.1n {vdd} 20.15n 0 25.1n 0 25.15n {vdd} 30.1n {vdd} 30.15n 0)
xbuf_wwl_f wwl_f wwl_src_f vdd_f 0 sg13g2_buf_2

* VDD DRIVER AND COLUMN
xdut_f d_f clk_f wde_f wwld_f wbl_f wblb_f vdd_f 0 wrdrv
xcell0_f wbl_f wblb_f vdd_f wwl_f 0 0 vdd_f 0 bitcell
xcell1_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell2_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell3_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell4_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell5_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell6_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell7_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell8_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell9_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell10_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell11_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell12_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell13_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell14_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xcell15_f wbl_f wblb_f vdd_f 0 0 0 vdd_f 0 bitcell
xwbl_f wbl_f 0 cparasitic c=10f
xwblb_f wblb_f 0 cparasitic c=10f
xwwl_f wwl_f 0 cparasitic c=20f

* VDD_LE STIMULUS
vsup_le vdd_le 0 {vdd_le}
vclk_le clk_src_le 0 pwl(0 0 5n 0 5.05n {vdd_le} 10n {vdd_le} 10.05n 0 15n 0 15.05n {vdd_le} 20n {vdd_le} 20.05n 0 25n 0 25.05n {vdd_le} 30n {vdd_le} 30.05n 0)
xbuf_clk_le clk_le clk_src_le vdd_le 0 sg13g2_buf_1
vwwld_le wwld_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 10.4n {vdd_le} 10.45n 0 15.3n 0 15.35n {vdd_le} 20.4n {vdd_le} 20.45n 0 25.3n 0 25.35n {vdd_le} 30.4n {vdd_le} 30.45n 0)
xbuf_wwld_le wwld_le wwld_src_le vdd_le 0 sg13g2_buf_1
vwde_le wde_src_le 0 pwl(0 0 5.3n 0 5.35n {vdd_le} 35.3n {vdd_le} 35.35n 0)
xbuf_wde_le wde_le wde_src_le vdd_le 0 sg13g2_buf_1
vd_le d_src_le 0 pwl(0 0 6n 0 6.05n {vdd_le} 16n {vdd_le} 16.05n 0 26n 0 26.05n {vdd_le})
xbuf_d_le d_le d_src_le vdd_le 0 sg13g2_buf_1
vwwl_le wwl_src_le 0 pwl(0 0 5.1n 0 5.15n {vdd_le} 10.1n {vdd_le} 10.15n 0 15.1n 0 15.15n {vdd_le} 20.1n {vdd_le} 20.15n 0 25.1n 0 25.15n {vdd_le} 30.1n {vdd_le} 30.15n 0)
xbuf_wwl_le wwl_le wwl_src_le vdd_le 0 sg13g2_buf_2

* VDD_LE DRIVER AND COLUMN
xdut_le d_le clk_le wde_le wwld_le wbl_le wblb_le vdd_le 0 wrdrv
xcell0_le wbl_le wblb_le vdd_le wwl_le 0 0 vdd_le 0 bitcell
xcell1_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell2_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell3_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell4_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell5_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell6_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell7_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell8_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell9_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell10_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell11_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell12_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell13_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell14_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xcell15_le wbl_le wblb_le vdd_le 0 0 0 vdd_le 0 bitcell
xwbl_le wbl_le 0 cparasitic c=10f
xwblb_le wblb_le 0 cparasitic c=10f
xwwl_le wwl_le 0 cparasitic c=20f

* MEASURES
.tran 5p 40n
.save v(clk_f) v(wwl_f) v(wwld_f) v(wbl_f) v(wblb_f) v(xcell0_f.q) v(clk_le) v(wwl_le) v(wwld_le) v(wbl_le) v(wblb_le) v(xcell0_le.q)
* VDD
.meas tran write1_f trig v(wwl_f) val={vdd/2} rise=2 targ v(xcell0_f.q) val={vdd/2} rise=1 td=14n
.meas tran write0_f trig v(wwl_f) val={vdd/2} rise=3 targ v(xcell0_f.q) val={vdd/2} fall=1 td=24n
.meas tran release_f trig v(wwld_f) val={vdd/2} fall=3 targ v(wbl_f) val={vdd/2} rise=1 td=29n
.meas tran wwl_release_f trig v(wwl_f) val={vdd/2} fall=3 targ v(wbl_f) val={vdd/2} rise=1 td=29n
.meas tran idle_wbl_f min v(wbl_f) from=32n to=40n
.meas tran idle_wblb_f min v(wblb_f) from=30.5n to=40n
.meas tran cell1_f find v(xcell0_f.q) at=24n
.meas tran cell0_f find v(xcell0_f.q) at=34n
.meas tran write1_vdd_ns param='write1_f*1e9'
.meas tran write0_vdd_ns param='write0_f*1e9'
.meas tran wwld_release_vdd_ns param='release_f*1e9'
.meas tran wwl_release_vdd_ns param='wwl_release_f*1e9'
.meas tran write_errors_vdd param='(cell1_f < 0.9*vdd) + (cell0_f > 0.1*vdd) + (idle_wbl_f < 0.9*vdd) + (idle_wblb_f < 0.9*vdd)'
* VDD_LE
.meas tran write1_le trig v(wwl_le) val={vdd_le/2} rise=2 targ v(xcell0_le.q) val={vdd_le/2} rise=1 td=14n
.meas tran write0_le trig v(wwl_le) val={vdd_le/2} rise=3 targ v(xcell0_le.q) val={vdd_le/2} fall=1 td=24n
.meas tran release_le trig v(wwld_le) val={vdd_le/2} fall=3 targ v(wbl_le) val={vdd_le/2} rise=1 td=29n
.meas tran wwl_release_le trig v(wwl_le) val={vdd_le/2} fall=3 targ v(wbl_le) val={vdd_le/2} rise=1 td=29n
.meas tran idle_wbl_le min v(wbl_le) from=32n to=40n
.meas tran idle_wblb_le min v(wblb_le) from=30.5n to=40n
.meas tran cell1_le find v(xcell0_le.q) at=24n
.meas tran cell0_le find v(xcell0_le.q) at=34n
.meas tran write1_vdd_le_ns param='write1_le*1e9'
.meas tran write0_vdd_le_ns param='write0_le*1e9'
.meas tran wwld_release_vdd_le_ns param='release_le*1e9'
.meas tran wwl_release_vdd_le_ns param='wwl_release_le*1e9'
.meas tran write_errors_vdd_le param='(cell1_le < 0.9*vdd_le) + (cell0_le > 0.1*vdd_le) + (idle_wbl_le < 0.9*vdd_le) + (idle_wblb_le < 0.9*vdd_le)'
.end
