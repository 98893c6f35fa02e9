Read-0 of one column with its limiter and accelerator against the same column bypassed
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp

* LOW-ENERGY READ AT 100 MHZ
.param th=5n tev={3*th} t0=2n tr=50p
.csparam tstart={t0}
.csparam tstop={t0+4*th}
.csparam vhalf={vdd_le/2}
.csparam tclose={t0+tev+0.1n}

* SUPPLIES
* Each column has a source of its own. Drivers, write bitlines and loads sit on vdd.
vdrv vdd 0 {vdd_le}
vcol col 0 {vdd_le}
vbyp byp 0 {vdd_le}

* CONTROLS
vpg pg_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd_le} {t0+tev+0.6n} {vdd_le} {t0+tev+0.6n+tr} 0)
vdal dal_in 0 pwl(0 0 {t0+0.3n} 0 {t0+0.3n+tr} {vdd_le} {t0+tev+0.1n} {vdd_le} {t0+tev+0.1n+tr} 0)
vrwl rwl_in 0 pwl(0 0 {t0+0.4n} 0 {t0+0.4n+tr} {vdd_le} {t0+tev+0.3n} {vdd_le} {t0+tev+0.3n+tr} 0)
xbpg pg pg_in vdd 0 sg13g2_buf_1
xbdal dal dal_in vdd 0 sg13g2_buf_1
xbrwl rwl rwl_in vdd 0 sg13g2_buf_4

* COLUMN WITH LIMITER
* Cell 3 holds 0 and is read. The others hold 1.
xcell0 vdd vdd rbl 0 0 vft col 0 bitcell
xcell1 vdd vdd rbl 0 0 vft col 0 bitcell
xcell2 vdd vdd rbl 0 0 vft col 0 bitcell
xcell3 vdd vdd rbl 0 rwl vft col 0 bitcell
xcell4 vdd vdd rbl 0 0 vft col 0 bitcell
xcell5 vdd vdd rbl 0 0 vft col 0 bitcell
xcell6 vdd vdd rbl 0 0 vft col 0 bitcell
xcell7 vdd vdd rbl 0 0 vft col 0 bitcell
xcell8 vdd vdd rbl 0 0 vft col 0 bitcell
xcell9 vdd vdd rbl 0 0 vft col 0 bitcell
xcell10 vdd vdd rbl 0 0 vft col 0 bitcell
xcell11 vdd vdd rbl 0 0 vft col 0 bitcell
xcell12 vdd vdd rbl 0 0 vft col 0 bitcell
xcell13 vdd vdd rbl 0 0 vft col 0 bitcell
xcell14 vdd vdd rbl 0 0 vft col 0 bitcell
xcell15 vdd vdd rbl 0 0 vft col 0 bitcell
xread rbl vft pg dal so col 0 rdpath
xcrbl rbl 0 cparasitic c=9.6f
xcvft vft 0 cparasitic c=9.6f
xlatch qb so vdd 0 sg13g2_inv_1

* SAME COLUMN BYPASSED
* VFT is tied to VSS and the accelerator enable held low, so RBL discharges through the read port alone.
xbyp0 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp1 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp2 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp3 vdd vdd rbl_b 0 rwl vft_b byp 0 bitcell
xbyp4 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp5 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp6 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp7 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp8 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp9 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp10 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp11 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp12 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp13 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp14 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xbyp15 vdd vdd rbl_b 0 0 vft_b byp 0 bitcell
xreadb rbl_b vft_b pg 0 so_b byp 0 rdpath
xcrblb rbl_b 0 cparasitic c=9.6f
xcvftb vft_b 0 cparasitic c=9.6f
vtie vft_b 0 0
xlatchb qb_b so_b vdd 0 sg13g2_inv_1

* STORED VALUES
.ic v(xcell0.q)={vdd_le*1} v(xcell0.qb)={vdd_le*0} v(xcell1.q)={vdd_le*1} v(xcell1.qb)={vdd_le*0} v(xcell2.q)={vdd_le*1} v(xcell2.qb)={vdd_le*0} v(xcell3.q)={vdd_le*0} v(xcell3.qb)={vdd_le*1}
.ic v(xcell4.q)={vdd_le*1} v(xcell4.qb)={vdd_le*0} v(xcell5.q)={vdd_le*1} v(xcell5.qb)={vdd_le*0} v(xcell6.q)={vdd_le*1} v(xcell6.qb)={vdd_le*0} v(xcell7.q)={vdd_le*1} v(xcell7.qb)={vdd_le*0}
.ic v(xcell8.q)={vdd_le*1} v(xcell8.qb)={vdd_le*0} v(xcell9.q)={vdd_le*1} v(xcell9.qb)={vdd_le*0} v(xcell10.q)={vdd_le*1} v(xcell10.qb)={vdd_le*0} v(xcell11.q)={vdd_le*1} v(xcell11.qb)={vdd_le*0}
.ic v(xcell12.q)={vdd_le*1} v(xcell12.qb)={vdd_le*0} v(xcell13.q)={vdd_le*1} v(xcell13.qb)={vdd_le*0} v(xcell14.q)={vdd_le*1} v(xcell14.qb)={vdd_le*0} v(xcell15.q)={vdd_le*1} v(xcell15.qb)={vdd_le*0}
.ic v(xbyp0.q)={vdd_le*1} v(xbyp0.qb)={vdd_le*0} v(xbyp1.q)={vdd_le*1} v(xbyp1.qb)={vdd_le*0} v(xbyp2.q)={vdd_le*1} v(xbyp2.qb)={vdd_le*0} v(xbyp3.q)={vdd_le*0} v(xbyp3.qb)={vdd_le*1}
.ic v(xbyp4.q)={vdd_le*1} v(xbyp4.qb)={vdd_le*0} v(xbyp5.q)={vdd_le*1} v(xbyp5.qb)={vdd_le*0} v(xbyp6.q)={vdd_le*1} v(xbyp6.qb)={vdd_le*0} v(xbyp7.q)={vdd_le*1} v(xbyp7.qb)={vdd_le*0}
.ic v(xbyp8.q)={vdd_le*1} v(xbyp8.qb)={vdd_le*0} v(xbyp9.q)={vdd_le*1} v(xbyp9.qb)={vdd_le*0} v(xbyp10.q)={vdd_le*1} v(xbyp10.qb)={vdd_le*0} v(xbyp11.q)={vdd_le*1} v(xbyp11.qb)={vdd_le*0}
.ic v(xbyp12.q)={vdd_le*1} v(xbyp12.qb)={vdd_le*0} v(xbyp13.q)={vdd_le*1} v(xbyp13.qb)={vdd_le*0} v(xbyp14.q)={vdd_le*1} v(xbyp14.qb)={vdd_le*0} v(xbyp15.q)={vdd_le*1} v(xbyp15.qb)={vdd_le*0}

* MEASURES
.control
save v(rbl) v(rbl_b) v(so) v(so_b) v(rwl) i(vcol) i(vbyp)
tran 10p $&tstop
meas tran charge_col integ i(vcol) from=$&tstart to=$&tstop >> details.log
meas tran charge_byp integ i(vbyp) from=$&tstart to=$&tstop >> details.log
meas tran delay_col trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
meas tran delay_byp trig v(rwl) val=$&vhalf rise=1 targ v(so_b) val=$&vhalf rise=1 >> details.log
meas tran clamp find v(rbl) at=$&tclose >> details.log
let e_col_fj = -charge_col*$&vhalf*2e15
let e_byp_fj = -charge_byp*$&vhalf*2e15
let saving_pct = 100*(e_byp_fj - e_col_fj)/e_byp_fj
let overhead_pct = 100*(delay_col - delay_byp)/delay_byp
let delay_col_ns = delay_col*1e9
let delay_byp_ns = delay_byp*1e9
print saving_pct overhead_pct e_col_fj e_byp_fj delay_col_ns delay_byp_ns
.endc
.end
