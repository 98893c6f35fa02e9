Sense margin and read-1 hold of the read column
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp

* CASE
* le selects low-energy mode, slow the 5 MHz clock and one the read-1 pattern. dc sets the
* levels of the trip-point sweep, which holds cell 3 written to 0 and the row on.
.param le=0 slow=0 one=0 dc=0
.param vs={vdd*(1-le)+vdd_le*le}
.param th={5n+95n*slow} tev={th*(1+2*le)} t0=2n tr=50p
.csparam tend={t0+tev+2n}
.csparam vhalf={vs/2}
.csparam tclose={t0+tev+0.1n}
.csparam tfall={t0+tev}
.csparam vguard={vs/(2*(t0+tev+1n))}

* SUPPLIES
* The precharge-gate driver has a supply of its own, which the trip-point sweep moves.
vsup vdd 0 {vs}
vpgs pgs 0 {vs}

* CONTROLS
* pg turns the precharge off with CLK and back on after RWL falls; dal enables the accelerator.
vpg pg_in 0 pwl(0 {vs*dc} {t0} {vs*dc} {t0+tr} {vs} {t0+tev+0.6n} {vs} {t0+tev+0.6n+tr} {vs*dc})
vdal dal_in 0 pwl(0 0 {t0+0.3n} 0 {t0+0.3n+tr} {vs*(1-dc)} {t0+tev+0.1n} {vs*(1-dc)} {t0+tev+0.1n+tr} 0)
vrwl rwl_in 0 pwl(0 {vs*dc} {t0+0.4n} {vs*dc} {t0+0.4n+tr} {vs} {t0+tev+0.3n} {vs} {t0+tev+0.3n+tr} {vs*dc})
vwwl wwl_in 0 {vs*dc}
vwbl wbl_in 0 {vs*(1-dc)}
xbpg pg pg_in pgs 0 sg13g2_buf_1
xbdal dal dal_in vdd 0 sg13g2_buf_1
xbrwl rwl rwl_in vdd 0 sg13g2_buf_4
xbwwl wwl wwl_in vdd 0 sg13g2_buf_1
xbwbl wbl wbl_in vdd 0 sg13g2_buf_1
xbwblb wblb vdd vdd 0 sg13g2_buf_1

* COLUMN
* Cell 3 is read. The others hold the opposite value, which is the worst case for both reads.
xcol wbl wblb 0 0 0 wwl 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0
+ pg dal so vdd 0 rdcol
xlatch qb so vdd 0 sg13g2_inv_1

* STORED VALUES
.ic v(xcol.xcell0.q)={vs*(1-one)} v(xcol.xcell0.qb)={vs*one} v(xcol.xcell1.q)={vs*(1-one)} v(xcol.xcell1.qb)={vs*one} v(xcol.xcell2.q)={vs*(1-one)} v(xcol.xcell2.qb)={vs*one} v(xcol.xcell3.q)={vs*one} v(xcol.xcell3.qb)={vs*(1-one)}
.ic v(xcol.xcell4.q)={vs*(1-one)} v(xcol.xcell4.qb)={vs*one} v(xcol.xcell5.q)={vs*(1-one)} v(xcol.xcell5.qb)={vs*one} v(xcol.xcell6.q)={vs*(1-one)} v(xcol.xcell6.qb)={vs*one} v(xcol.xcell7.q)={vs*(1-one)} v(xcol.xcell7.qb)={vs*one}
.ic v(xcol.xcell8.q)={vs*(1-one)} v(xcol.xcell8.qb)={vs*one} v(xcol.xcell9.q)={vs*(1-one)} v(xcol.xcell9.qb)={vs*one} v(xcol.xcell10.q)={vs*(1-one)} v(xcol.xcell10.qb)={vs*one} v(xcol.xcell11.q)={vs*(1-one)} v(xcol.xcell11.qb)={vs*one}
.ic v(xcol.xcell12.q)={vs*(1-one)} v(xcol.xcell12.qb)={vs*one} v(xcol.xcell13.q)={vs*(1-one)} v(xcol.xcell13.qb)={vs*one} v(xcol.xcell14.q)={vs*(1-one)} v(xcol.xcell14.qb)={vs*one} v(xcol.xcell15.q)={vs*(1-one)} v(xcol.xcell15.qb)={vs*one}

* MEASURES
.control
save v(xcol.rbl) v(so) v(xcol.xread.det) v(rwl)

* read-0, fast mode, 100 MHz
tran 10p $&tend
meas tran clamp_fast find v(xcol.rbl) at=$&tclose >> details.log
set clamp_fast = "$&clamp_fast"
meas tran delay_fast trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
* The evaluation ends at the clock edge that closes the output latch, so SO must be up by then. SO is
* measured through a guard ramp that crosses half the supply 1 ns after that edge, so a read whose SO
* never rises prints a slack of -1 ns instead of voiding the run.
let so_guard = v(so) + (time*$&vguard - v(so))*(time*$&vguard gt v(so))
meas tran so_fast when so_guard=$&vhalf rise=1 >> details.log
let slack_fast = $&tfall - so_fast
set slack_fast = "$&slack_fast"

* read-0, low-energy mode, 100 MHz
alterparam le=1
reset
tran 10p $&tend
meas tran clamp_le find v(xcol.rbl) at=$&tclose >> details.log
set clamp_le = "$&clamp_le"
meas tran delay_le trig v(rwl) val=$&vhalf rise=1 targ v(so) val=$&vhalf rise=1 >> details.log
let so_guard = v(so) + (time*$&vguard - v(so))*(time*$&vguard gt v(so))
meas tran so_le when so_guard=$&vhalf rise=1 >> details.log
let slack_le = $&tfall - so_le
set slack_le = "$&slack_le"

* read-1, fast mode, 5 MHz
alterparam le=0
alterparam slow=1
alterparam one=1
reset
tran 50p $&tend
meas tran low_fast min v(xcol.rbl) from=2n to=102n >> details.log
set low_fast = "$&low_fast"

* read-1, low-energy mode, 5 MHz
alterparam le=1
reset
tran 50p $&tend
meas tran low_le min v(xcol.rbl) from=2n to=302n >> details.log
set low_le = "$&low_le"

* trip points
* The precharge driver's supply is swept with its input high, so the precharge PMOS and the
* read port set RBL at every level, and the sense stage's DC curve is read where SO = RBL.
alterparam slow=0
alterparam one=0
alterparam dc=1
alterparam le=0
reset
dc vpgs 0 1.4 0.5m
meas dc trip_fast find v(xcol.rbl) when v(so)=v(xcol.rbl) >> details.log
set trip_fast = "$&trip_fast"
meas dc early_fast find v(xcol.rbl) when v(xcol.xread.det)=v(xcol.rbl) >> details.log
set early_fast = "$&early_fast"
alterparam le=1
reset
dc vpgs 0 1.4 0.5m
meas dc trip_le find v(xcol.rbl) when v(so)=v(xcol.rbl) >> details.log
set trip_le = "$&trip_le"
meas dc early_le find v(xcol.rbl) when v(xcol.xread.det)=v(xcol.rbl) >> details.log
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
let slack_ns = 1e9*($slack_fast lt $slack_le ? $slack_fast : $slack_le)
print margin_mv read1_margin_mv slack_ns
.endc
.end
