Read-bitline swing of one column, low-energy read-0
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp

.param th=5n t0=2n tr=50p
.csparam tstart={t0}
.csparam tend={t0+3*th+0.1n}
.csparam tnext={t0+4*th}

* SUPPLY
vsup vdd 0 {vdd}

* CONTROLS
vpg pg_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+3*th+0.6n} {vdd} {t0+3*th+0.6n+tr} 0)
vdal dal_in 0 pwl(0 0 {t0+0.3n} 0 {t0+0.3n+tr} {vdd} {t0+3*th+0.1n} {vdd} {t0+3*th+0.1n+tr} 0)
vrwl rwl_in 0 pwl(0 0 {t0+0.4n} 0 {t0+0.4n+tr} {vdd} {t0+3*th+0.3n} {vdd} {t0+3*th+0.3n+tr} 0)
xbpg pg pg_in vdd 0 sg13g2_buf_1
xbdal dal dal_in vdd 0 sg13g2_buf_1
xbrwl rwl rwl_in vdd 0 sg13g2_buf_4

* COLUMN
xcol vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 pg dal so vdd 0 rdcol
xlatch qb so vdd 0 sg13g2_inv_1

* STORED VALUES
* Cell 3 holds 0 and is read. The others hold 1.
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0 v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

* MEASURES
.control
save v(xcol.rbl) v(vdd) v(so) v(rwl) v(pg)
tran 10p 25n
set filetype=ascii
write read0.raw v(xcol.rbl) v(so) v(rwl) v(pg)
meas tran rbl_min min v(xcol.rbl) from=$&tstart to=$&tend >> details.log
meas tran rbl_next find v(xcol.rbl) at=$&tnext >> details.log
meas tran supply find v(vdd) at=$&tstart >> details.log
let swing_pct = 100*(supply - rbl_min)/supply
print swing_pct
.endc
.end
