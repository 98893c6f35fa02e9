Read-0 of one column with its limiter and accelerator against the same column bypassed
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp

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
xcol vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0
+ pg dal so col 0 rdcol
xlatch qb so vdd 0 sg13g2_inv_1

* SAME COLUMN BYPASSED
* VFT is not a port of rdcol, so it is tied to VSS by its flattened name. With the accelerator
* enable held low, RBL discharges through the read port alone.
xbyp vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0
+ pg 0 so_b byp 0 rdcol
vtie xbyp.vft 0 0
xlatchb qb_b so_b vdd 0 sg13g2_inv_1

* STORED VALUES
.ic v(xcol.xcell0.q)={vdd_le*1} v(xcol.xcell0.qb)={vdd_le*0} v(xcol.xcell1.q)={vdd_le*1} v(xcol.xcell1.qb)={vdd_le*0} v(xcol.xcell2.q)={vdd_le*1} v(xcol.xcell2.qb)={vdd_le*0} v(xcol.xcell3.q)={vdd_le*0} v(xcol.xcell3.qb)={vdd_le*1}
.ic v(xcol.xcell4.q)={vdd_le*1} v(xcol.xcell4.qb)={vdd_le*0} v(xcol.xcell5.q)={vdd_le*1} v(xcol.xcell5.qb)={vdd_le*0} v(xcol.xcell6.q)={vdd_le*1} v(xcol.xcell6.qb)={vdd_le*0} v(xcol.xcell7.q)={vdd_le*1} v(xcol.xcell7.qb)={vdd_le*0}
.ic v(xcol.xcell8.q)={vdd_le*1} v(xcol.xcell8.qb)={vdd_le*0} v(xcol.xcell9.q)={vdd_le*1} v(xcol.xcell9.qb)={vdd_le*0} v(xcol.xcell10.q)={vdd_le*1} v(xcol.xcell10.qb)={vdd_le*0} v(xcol.xcell11.q)={vdd_le*1} v(xcol.xcell11.qb)={vdd_le*0}
.ic v(xcol.xcell12.q)={vdd_le*1} v(xcol.xcell12.qb)={vdd_le*0} v(xcol.xcell13.q)={vdd_le*1} v(xcol.xcell13.qb)={vdd_le*0} v(xcol.xcell14.q)={vdd_le*1} v(xcol.xcell14.qb)={vdd_le*0} v(xcol.xcell15.q)={vdd_le*1} v(xcol.xcell15.qb)={vdd_le*0}
.ic v(xbyp.xcell0.q)={vdd_le*1} v(xbyp.xcell0.qb)={vdd_le*0} v(xbyp.xcell1.q)={vdd_le*1} v(xbyp.xcell1.qb)={vdd_le*0} v(xbyp.xcell2.q)={vdd_le*1} v(xbyp.xcell2.qb)={vdd_le*0} v(xbyp.xcell3.q)={vdd_le*0} v(xbyp.xcell3.qb)={vdd_le*1}
.ic v(xbyp.xcell4.q)={vdd_le*1} v(xbyp.xcell4.qb)={vdd_le*0} v(xbyp.xcell5.q)={vdd_le*1} v(xbyp.xcell5.qb)={vdd_le*0} v(xbyp.xcell6.q)={vdd_le*1} v(xbyp.xcell6.qb)={vdd_le*0} v(xbyp.xcell7.q)={vdd_le*1} v(xbyp.xcell7.qb)={vdd_le*0}
.ic v(xbyp.xcell8.q)={vdd_le*1} v(xbyp.xcell8.qb)={vdd_le*0} v(xbyp.xcell9.q)={vdd_le*1} v(xbyp.xcell9.qb)={vdd_le*0} v(xbyp.xcell10.q)={vdd_le*1} v(xbyp.xcell10.qb)={vdd_le*0} v(xbyp.xcell11.q)={vdd_le*1} v(xbyp.xcell11.qb)={vdd_le*0}
.ic v(xbyp.xcell12.q)={vdd_le*1} v(xbyp.xcell12.qb)={vdd_le*0} v(xbyp.xcell13.q)={vdd_le*1} v(xbyp.xcell13.qb)={vdd_le*0} v(xbyp.xcell14.q)={vdd_le*1} v(xbyp.xcell14.qb)={vdd_le*0} v(xbyp.xcell15.q)={vdd_le*1} v(xbyp.xcell15.qb)={vdd_le*0}

* MEASURES
.control
save v(xcol.rbl) v(xbyp.rbl) v(so) v(so_b) v(rwl) i(vcol) i(vbyp) i(vtie)
tran 10p $&tstop
meas tran charge_tie integ i(vtie) from=$&tstart to=$&tstop >> details.log
meas tran charge_col integ i(vcol) from=$&tstart to=$&tstop >> details.log
meas tran charge_byp integ i(vbyp) from=$&tstart to=$&tstop >> details.log
meas tran delay_col trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
meas tran delay_byp trig v(rwl) val=$&vhalf rise=1 targ v(so_b) val=$&vhalf rise=1 >> details.log
meas tran clamp find v(xcol.rbl) at=$&tclose >> details.log
let e_col_fj = -charge_col*$&vhalf*2e15
let e_byp_fj = -charge_byp*$&vhalf*2e15
let saving_pct = 100*(e_byp_fj - e_col_fj)/e_byp_fj
let overhead_pct = 100*(delay_col - delay_byp)/delay_byp
let delay_col_ns = delay_col*1e9
let delay_byp_ns = delay_byp*1e9
let tie_fc = charge_tie*1e15
print saving_pct overhead_pct e_col_fj e_byp_fj delay_col_ns delay_byp_ns tie_fc
.endc
.end
