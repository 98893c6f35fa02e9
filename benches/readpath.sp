Read-0 of one column with its limiter and accelerator against a plain column, both modes
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp
.include ../cells/plainpath.sp
.include ../cells/plaincol.sp

* CASE
* A read-0 of cell 3 with the other 15 cells at 1, whose read ports stay off: the worst case that data
* allow, since no other cell helps RBL down. le selects low-energy mode and slow the 5 MHz clock. Energy
* is the charge from a column's own supply over the read and its precharge, two periods from the launch
* in low-energy mode, times the supply.
.param le=1 slow=0
.param vs={vdd*(1-le)+vdd_le*le}
.param th={5n+95n*slow} tev={th*(1+2*le)} t0=2n tr=50p
.csparam tstart={t0}
.csparam tstop={t0+4*th}
.csparam vhalf={vs/2}
.csparam tclose={t0+tev+0.1n}

* SUPPLIES
* Each column has a source of its own. Drivers, write bitlines and loads sit on vdd.
vdrv vdd 0 {vs}
vcol col 0 {vs}
vpln pln 0 {vs}

* CONTROLS
vpg pg_in 0 pwl(0 0 {t0} 0 {t0+tr} {vs} {t0+tev+0.6n} {vs} {t0+tev+0.6n+tr} 0)
vdal dal_in 0 pwl(0 0 {t0+0.3n} 0 {t0+0.3n+tr} {vs} {t0+tev+0.1n} {vs} {t0+tev+0.1n+tr} 0)
vrwl rwl_in 0 pwl(0 0 {t0+0.4n} 0 {t0+0.4n+tr} {vs} {t0+tev+0.3n} {vs} {t0+tev+0.3n+tr} 0)
xbpg pg pg_in vdd 0 sg13g2_buf_1
xbdal dal dal_in vdd 0 sg13g2_buf_1
xbrwl rwl rwl_in vdd 0 sg13g2_buf_4

* COLUMN WITH LIMITER
xcol vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0
+ pg dal so col 0 rdcol
xlatch qb so vdd 0 sg13g2_inv_1

* PLAIN COLUMN
xpln vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0
+ pg 0 so_p pln 0 plaincol
xlatchp qb_p so_p vdd 0 sg13g2_inv_1

* STORED VALUES
.ic v(xcol.xcell0.q)={vs} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vs} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)={vs} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vs}
.ic v(xcol.xcell4.q)={vs} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vs} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)={vs} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vs} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vs} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vs} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)={vs} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vs} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vs} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vs} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)={vs} v(xcol.xcell14.qb)=0 v(xcol.xcell15.q)={vs} v(xcol.xcell15.qb)=0
.ic v(xpln.xcell0.q)={vs} v(xpln.xcell0.qb)=0 v(xpln.xcell1.q)={vs} v(xpln.xcell1.qb)=0 v(xpln.xcell2.q)={vs} v(xpln.xcell2.qb)=0 v(xpln.xcell3.q)=0 v(xpln.xcell3.qb)={vs}
.ic v(xpln.xcell4.q)={vs} v(xpln.xcell4.qb)=0 v(xpln.xcell5.q)={vs} v(xpln.xcell5.qb)=0 v(xpln.xcell6.q)={vs} v(xpln.xcell6.qb)=0 v(xpln.xcell7.q)={vs} v(xpln.xcell7.qb)=0
.ic v(xpln.xcell8.q)={vs} v(xpln.xcell8.qb)=0 v(xpln.xcell9.q)={vs} v(xpln.xcell9.qb)=0 v(xpln.xcell10.q)={vs} v(xpln.xcell10.qb)=0 v(xpln.xcell11.q)={vs} v(xpln.xcell11.qb)=0
.ic v(xpln.xcell12.q)={vs} v(xpln.xcell12.qb)=0 v(xpln.xcell13.q)={vs} v(xpln.xcell13.qb)=0 v(xpln.xcell14.q)={vs} v(xpln.xcell14.qb)=0 v(xpln.xcell15.q)={vs} v(xpln.xcell15.qb)=0

* MEASURES
* Each figure is printed on a line of its own, so a read that never ends voids its own figures only.
.control
save v(xcol.rbl) v(so) v(so_p) v(rwl) i(vcol) i(vpln)

* low-energy mode, 100 MHz
tran 10p $&tstop
meas tran charge_col integ i(vcol) from=$&tstart to=$&tstop >> details.log
meas tran charge_pln integ i(vpln) from=$&tstart to=$&tstop >> details.log
meas tran delay_col trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
meas tran delay_pln trig v(rwl) val=$&vhalf rise=1 targ v(so_p) val=$&vhalf rise=1 >> details.log
meas tran clamp find v(xcol.rbl) at=$&tclose >> details.log
let e_col_fj = -charge_col*$&vhalf*2e15
let e_plain_fj = -charge_pln*$&vhalf*2e15
let saving_pct = 100*(e_plain_fj - e_col_fj)/e_plain_fj
let delay_le_ns = delay_col*1e9
let delay_plain_le_ns = delay_pln*1e9
let overhead_le_pct = 100*(delay_col - delay_pln)/delay_pln
let clamp_le_mv = clamp*1e3
print e_col_fj
print e_plain_fj
print saving_pct
print delay_le_ns
print delay_plain_le_ns
print overhead_le_pct
print clamp_le_mv

* low-energy mode, 5 MHz
* A 50 ps print step, so that the 400 ns run is not held to 10 ps steps.
alterparam slow=1
reset
tran 50p $&tstop
meas tran charge_col_5 integ i(vcol) from=$&tstart to=$&tstop >> details.log
meas tran charge_pln_5 integ i(vpln) from=$&tstart to=$&tstop >> details.log
let e_col_5mhz_fj = -charge_col_5*$&vhalf*2e15
let e_plain_5mhz_fj = -charge_pln_5*$&vhalf*2e15
let saving_5mhz_pct = 100*(e_plain_5mhz_fj - e_col_5mhz_fj)/e_plain_5mhz_fj
print e_col_5mhz_fj
print e_plain_5mhz_fj
print saving_5mhz_pct

* fast mode, 100 MHz
alterparam slow=0
alterparam le=0
reset
tran 10p $&tstop
meas tran delay_col_f trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
meas tran delay_pln_f trig v(rwl) val=$&vhalf rise=1 targ v(so_p) val=$&vhalf rise=1 >> details.log
meas tran clamp_f find v(xcol.rbl) at=$&tclose >> details.log
let delay_fast_ns = delay_col_f*1e9
let delay_plain_fast_ns = delay_pln_f*1e9
let overhead_fast_pct = 100*(delay_col_f - delay_pln_f)/delay_pln_f
let clamp_fast_mv = clamp_f*1e3
print delay_fast_ns
print delay_plain_fast_ns
print overhead_fast_pct
print clamp_fast_mv
.endc
.end
