Sense margin and read-1 hold of one read column
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp

* CASE
* le selects low-energy mode, slow the 5 MHz clock and one the read-1 pattern.
.param le=0 slow=0 one=0 probe=0
.param vs={vdd*(1-le)+vdd_le*le}
.param th={5n+95n*slow} tev={th*(1+2*le)} t0=2n tr=50p
.csparam tend={t0+tev+2n}
.csparam vhalf={vs/2}
.csparam tclose={t0+tev+0.1n}

* SUPPLY
vsup vdd 0 {vs}

* CONTROLS
* pg turns the precharge off with CLK and back on after RWL falls; dal enables the accelerator.
vpg pg_in 0 pwl(0 0 {t0} 0 {t0+tr} {vs} {t0+tev+0.6n} {vs} {t0+tev+0.6n+tr} 0)
vdal dal_in 0 pwl(0 0 {t0+0.3n} 0 {t0+0.3n+tr} {vs} {t0+tev+0.1n} {vs} {t0+tev+0.1n+tr} 0)
vrwl rwl_in 0 pwl(0 0 {t0+0.4n} 0 {t0+0.4n+tr} {vs} {t0+tev+0.3n} {vs} {t0+tev+0.3n+tr} 0)
xbpg pg pg_in vdd 0 sg13g2_buf_1
xbdal dal dal_in vdd 0 sg13g2_buf_1
xbrwl rwl rwl_in vdd 0 sg13g2_buf_4

* COLUMN
* Cell 3 is read. The others hold the opposite value, which is the worst case for both reads.
xcell0 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell1 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell2 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell3 vdd vdd rbl 0 rwl vft vdd 0 bitcell
xcell4 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell5 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell6 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell7 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell8 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell9 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell10 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell11 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell12 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell13 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell14 vdd vdd rbl 0 0 vft vdd 0 bitcell
xcell15 vdd vdd rbl 0 0 vft vdd 0 bitcell
xread rbl vft pg dal so vdd 0 rdpath
* Wire loads as in rdcol, a 48 um column at 0.2 fF/um.
xcrbl rbl 0 cparasitic c=9.6f
xcvft vft 0 cparasitic c=9.6f
xlatch qb so vdd 0 sg13g2_inv_1

* STORED VALUES
.ic v(xcell0.q)={vs*(1-one)} v(xcell0.qb)={vs*one} v(xcell1.q)={vs*(1-one)} v(xcell1.qb)={vs*one} v(xcell2.q)={vs*(1-one)} v(xcell2.qb)={vs*one} v(xcell3.q)={vs*one} v(xcell3.qb)={vs*(1-one)}
.ic v(xcell4.q)={vs*(1-one)} v(xcell4.qb)={vs*one} v(xcell5.q)={vs*(1-one)} v(xcell5.qb)={vs*one} v(xcell6.q)={vs*(1-one)} v(xcell6.qb)={vs*one} v(xcell7.q)={vs*(1-one)} v(xcell7.qb)={vs*one}
.ic v(xcell8.q)={vs*(1-one)} v(xcell8.qb)={vs*one} v(xcell9.q)={vs*(1-one)} v(xcell9.qb)={vs*one} v(xcell10.q)={vs*(1-one)} v(xcell10.qb)={vs*one} v(xcell11.q)={vs*(1-one)} v(xcell11.qb)={vs*one}
.ic v(xcell12.q)={vs*(1-one)} v(xcell12.qb)={vs*one} v(xcell13.q)={vs*(1-one)} v(xcell13.qb)={vs*one} v(xcell14.q)={vs*(1-one)} v(xcell14.qb)={vs*one} v(xcell15.q)={vs*(1-one)} v(xcell15.qb)={vs*one}

* TRIP POINT PROBE
* The switch is open during the reads and closes only for the DC sweep of the sense stage.
.model probeswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vctl ctl 0 {probe}
vforce force 0 0
sprobe rbl force ctl 0 probeswitch

* MEASURES
.control
save v(rbl) v(so) v(xread.det) v(rwl)

* read-0, fast mode, 100 MHz
tran 10p $&tend
meas tran clamp_fast find v(rbl) at=$&tclose >> details.log
set clamp_fast = "$&clamp_fast"
meas tran delay_fast trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
set delay_fast = "$&delay_fast"

* read-0, low-energy mode, 100 MHz
alterparam le=1
reset
tran 10p $&tend
meas tran clamp_le find v(rbl) at=$&tclose >> details.log
set clamp_le = "$&clamp_le"
meas tran delay_le trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
set delay_le = "$&delay_le"

* read-1, fast mode, 5 MHz
alterparam le=0
alterparam slow=1
alterparam one=1
reset
tran 50p $&tend
meas tran low_fast min v(rbl) from=2n to=102n >> details.log
set low_fast = "$&low_fast"

* read-1, low-energy mode, 5 MHz
alterparam le=1
reset
tran 50p $&tend
meas tran low_le min v(rbl) from=2n to=302n >> details.log
set low_le = "$&low_le"

* trip points
alterparam probe=1
alterparam le=0
reset
dc vforce 0 1.4 0.5m
meas dc trip_fast find v(rbl) when v(so)=v(rbl) >> details.log
set trip_fast = "$&trip_fast"
meas dc early_fast find v(rbl) when v(xread.det)=v(rbl) >> details.log
set early_fast = "$&early_fast"
alterparam le=1
reset
dc vforce 0 1.4 0.5m
meas dc trip_le find v(rbl) when v(so)=v(rbl) >> details.log
set trip_le = "$&trip_le"
meas dc early_le find v(rbl) when v(xread.det)=v(rbl) >> details.log
set early_le = "$&early_le"

let m_fast = $trip_fast - $clamp_fast
let m_le = $trip_le - $clamp_le
let margin_mv = 1000*(m_fast lt m_le ? m_fast : m_le)
* A read-1 fails at the higher of the two trips, since the early detect alone turns the accelerator on.
let u_fast = $trip_fast gt $early_fast ? $trip_fast : $early_fast
let u_le = $trip_le gt $early_le ? $trip_le : $early_le
let h_fast = $low_fast - u_fast
let h_le = $low_le - u_le
let read1_margin_mv = 1000*(h_fast lt h_le ? h_fast : h_le)
print margin_mv read1_margin_mv
.endc
.end
