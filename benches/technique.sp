Read-0 of one column with its limiter and accelerator against the same column bypassed and a plain column
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp
.include ../cells/plainpath.sp
.include ../cells/plaincol.sp

* CASE
* A low-energy read-0 of cell 3 with the other 15 cells at 1, whose read ports stay off: the worst case
* that data allow, since no other cell helps RBL down. It is run at 100 MHz, the shortest evaluation, and
* at 5 MHz, where the clamp decays longest. Energy is the charge from a column's own supply over the read
* and its precharge, two periods from the launch, times the supply.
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
vpln pln 0 {vdd_le}

* CONTROLS
vpg pg_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd_le} {t0+tev+0.6n} {vdd_le} {t0+tev+0.6n+tr} 0)
vdal dal_in 0 pwl(0 0 {t0+0.3n} 0 {t0+0.3n+tr} {vdd_le} {t0+tev+0.1n} {vdd_le} {t0+tev+0.1n+tr} 0)
vrwl rwl_in 0 pwl(0 0 {t0+0.4n} 0 {t0+0.4n+tr} {vdd_le} {t0+tev+0.3n} {vdd_le} {t0+tev+0.3n+tr} 0)
xbpg pg pg_in vdd 0 sg13g2_buf_1
xbdal dal dal_in vdd 0 sg13g2_buf_1
xbrwl rwl rwl_in vdd 0 sg13g2_buf_4

* COLUMN WITH LIMITER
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

* PLAIN COLUMN
* The same cells, precharge, sense stage and keeper with the read ports on VSS, and the drawn column's
* bitline wiring.
xpln vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0
+ pg 0 so_p pln 0 plaincol
xlatchp qb_p so_p vdd 0 sg13g2_inv_1

* STORED VALUES
.ic v(xcol.xcell0.q)={vdd_le*1} v(xcol.xcell0.qb)={vdd_le*0} v(xcol.xcell1.q)={vdd_le*1} v(xcol.xcell1.qb)={vdd_le*0} v(xcol.xcell2.q)={vdd_le*1} v(xcol.xcell2.qb)={vdd_le*0} v(xcol.xcell3.q)={vdd_le*0} v(xcol.xcell3.qb)={vdd_le*1}
.ic v(xcol.xcell4.q)={vdd_le*1} v(xcol.xcell4.qb)={vdd_le*0} v(xcol.xcell5.q)={vdd_le*1} v(xcol.xcell5.qb)={vdd_le*0} v(xcol.xcell6.q)={vdd_le*1} v(xcol.xcell6.qb)={vdd_le*0} v(xcol.xcell7.q)={vdd_le*1} v(xcol.xcell7.qb)={vdd_le*0}
.ic v(xcol.xcell8.q)={vdd_le*1} v(xcol.xcell8.qb)={vdd_le*0} v(xcol.xcell9.q)={vdd_le*1} v(xcol.xcell9.qb)={vdd_le*0} v(xcol.xcell10.q)={vdd_le*1} v(xcol.xcell10.qb)={vdd_le*0} v(xcol.xcell11.q)={vdd_le*1} v(xcol.xcell11.qb)={vdd_le*0}
.ic v(xcol.xcell12.q)={vdd_le*1} v(xcol.xcell12.qb)={vdd_le*0} v(xcol.xcell13.q)={vdd_le*1} v(xcol.xcell13.qb)={vdd_le*0} v(xcol.xcell14.q)={vdd_le*1} v(xcol.xcell14.qb)={vdd_le*0} v(xcol.xcell15.q)={vdd_le*1} v(xcol.xcell15.qb)={vdd_le*0}
.ic v(xbyp.xcell0.q)={vdd_le*1} v(xbyp.xcell0.qb)={vdd_le*0} v(xbyp.xcell1.q)={vdd_le*1} v(xbyp.xcell1.qb)={vdd_le*0} v(xbyp.xcell2.q)={vdd_le*1} v(xbyp.xcell2.qb)={vdd_le*0} v(xbyp.xcell3.q)={vdd_le*0} v(xbyp.xcell3.qb)={vdd_le*1}
.ic v(xbyp.xcell4.q)={vdd_le*1} v(xbyp.xcell4.qb)={vdd_le*0} v(xbyp.xcell5.q)={vdd_le*1} v(xbyp.xcell5.qb)={vdd_le*0} v(xbyp.xcell6.q)={vdd_le*1} v(xbyp.xcell6.qb)={vdd_le*0} v(xbyp.xcell7.q)={vdd_le*1} v(xbyp.xcell7.qb)={vdd_le*0}
.ic v(xbyp.xcell8.q)={vdd_le*1} v(xbyp.xcell8.qb)={vdd_le*0} v(xbyp.xcell9.q)={vdd_le*1} v(xbyp.xcell9.qb)={vdd_le*0} v(xbyp.xcell10.q)={vdd_le*1} v(xbyp.xcell10.qb)={vdd_le*0} v(xbyp.xcell11.q)={vdd_le*1} v(xbyp.xcell11.qb)={vdd_le*0}
.ic v(xbyp.xcell12.q)={vdd_le*1} v(xbyp.xcell12.qb)={vdd_le*0} v(xbyp.xcell13.q)={vdd_le*1} v(xbyp.xcell13.qb)={vdd_le*0} v(xbyp.xcell14.q)={vdd_le*1} v(xbyp.xcell14.qb)={vdd_le*0} v(xbyp.xcell15.q)={vdd_le*1} v(xbyp.xcell15.qb)={vdd_le*0}

.ic v(xpln.xcell0.q)={vdd_le*1} v(xpln.xcell0.qb)={vdd_le*0} v(xpln.xcell1.q)={vdd_le*1} v(xpln.xcell1.qb)={vdd_le*0} v(xpln.xcell2.q)={vdd_le*1} v(xpln.xcell2.qb)={vdd_le*0} v(xpln.xcell3.q)={vdd_le*0} v(xpln.xcell3.qb)={vdd_le*1}
.ic v(xpln.xcell4.q)={vdd_le*1} v(xpln.xcell4.qb)={vdd_le*0} v(xpln.xcell5.q)={vdd_le*1} v(xpln.xcell5.qb)={vdd_le*0} v(xpln.xcell6.q)={vdd_le*1} v(xpln.xcell6.qb)={vdd_le*0} v(xpln.xcell7.q)={vdd_le*1} v(xpln.xcell7.qb)={vdd_le*0}
.ic v(xpln.xcell8.q)={vdd_le*1} v(xpln.xcell8.qb)={vdd_le*0} v(xpln.xcell9.q)={vdd_le*1} v(xpln.xcell9.qb)={vdd_le*0} v(xpln.xcell10.q)={vdd_le*1} v(xpln.xcell10.qb)={vdd_le*0} v(xpln.xcell11.q)={vdd_le*1} v(xpln.xcell11.qb)={vdd_le*0}
.ic v(xpln.xcell12.q)={vdd_le*1} v(xpln.xcell12.qb)={vdd_le*0} v(xpln.xcell13.q)={vdd_le*1} v(xpln.xcell13.qb)={vdd_le*0} v(xpln.xcell14.q)={vdd_le*1} v(xpln.xcell14.qb)={vdd_le*0} v(xpln.xcell15.q)={vdd_le*1} v(xpln.xcell15.qb)={vdd_le*0}

* MEASURES
.control
save v(xcol.rbl) v(xbyp.rbl) v(xpln.rbl) v(so) v(so_b) v(so_p) v(rwl) i(vcol) i(vbyp) i(vpln) i(vtie)

* 100 MHz
tran 10p $&tstop
meas tran charge_tie integ i(vtie) from=$&tstart to=$&tstop >> details.log
meas tran charge_col integ i(vcol) from=$&tstart to=$&tstop >> details.log
meas tran charge_byp integ i(vbyp) from=$&tstart to=$&tstop >> details.log
meas tran charge_pln integ i(vpln) from=$&tstart to=$&tstop >> details.log
meas tran delay_col trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
meas tran delay_byp trig v(rwl) val=$&vhalf rise=1 targ v(so_b) val=$&vhalf rise=1 >> details.log
meas tran delay_pln trig v(rwl) val=$&vhalf rise=1 targ v(so_p) val=$&vhalf rise=1 >> details.log
meas tran clamp find v(xcol.rbl) at=$&tclose >> details.log
let e_col_fj = -charge_col*$&vhalf*2e15
let e_byp_fj = -charge_byp*$&vhalf*2e15
let e_plain_fj = -charge_pln*$&vhalf*2e15
let saving_pct = 100*(e_byp_fj - e_col_fj)/e_byp_fj
let overhead_pct = 100*(delay_col - delay_byp)/delay_byp
let saving_plain_pct = 100*(e_plain_fj - e_col_fj)/e_plain_fj
let overhead_plain_pct = 100*(delay_col - delay_pln)/delay_pln
let delay_col_ns = delay_col*1e9
let delay_byp_ns = delay_byp*1e9
let delay_plain_ns = delay_pln*1e9
let tie_fc = charge_tie*1e15
print saving_pct overhead_pct saving_plain_pct overhead_plain_pct e_col_fj e_byp_fj e_plain_fj
print delay_col_ns delay_byp_ns delay_plain_ns tie_fc

* 5 MHz
* A 50 ps print step, so that the 400 ns run is not held to 10 ps steps.
alterparam th=100n
reset
tran 50p $&tstop
meas tran charge_col_5 integ i(vcol) from=$&tstart to=$&tstop >> details.log
meas tran charge_byp_5 integ i(vbyp) from=$&tstart to=$&tstop >> details.log
meas tran charge_pln_5 integ i(vpln) from=$&tstart to=$&tstop >> details.log
meas tran delay_col_5 trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
meas tran delay_byp_5 trig v(rwl) val=$&vhalf rise=1 targ v(so_b) val=$&vhalf rise=1 >> details.log
meas tran delay_pln_5 trig v(rwl) val=$&vhalf rise=1 targ v(so_p) val=$&vhalf rise=1 >> details.log
meas tran clamp_5 find v(xcol.rbl) at=$&tclose >> details.log
let e_col_5mhz_fj = -charge_col_5*$&vhalf*2e15
let e_byp_5mhz_fj = -charge_byp_5*$&vhalf*2e15
let e_plain_5mhz_fj = -charge_pln_5*$&vhalf*2e15
let saving_5mhz_pct = 100*(e_byp_5mhz_fj - e_col_5mhz_fj)/e_byp_5mhz_fj
let overhead_5mhz_pct = 100*(delay_col_5 - delay_byp_5)/delay_byp_5
let saving_plain_5mhz_pct = 100*(e_plain_5mhz_fj - e_col_5mhz_fj)/e_plain_5mhz_fj
let overhead_plain_5mhz_pct = 100*(delay_col_5 - delay_pln_5)/delay_pln_5
print saving_5mhz_pct overhead_5mhz_pct saving_plain_5mhz_pct overhead_plain_5mhz_pct
print e_col_5mhz_fj e_byp_5mhz_fj e_plain_5mhz_fj
.endc
.end
