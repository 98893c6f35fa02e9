.subckt plainpath rbl pg so vdd vss
* PRECHARGE
xpre rbl pg vdd vdd sg13_lv_pmos w=0.80u l=0.13u

* SENSE
* The same stage as rdpath's, so the plain column differs only by the technique.
xsp so rbl vdd vdd sg13_lv_pmos w=2.00u l=0.35u
xsn so rbl vss vss sg13_lv_nmos w=0.30u l=0.13u

* KEEPER
xkeep rbl so nk vdd sg13_lv_pmos w=0.15u l=0.13u
xkres nk vss vdd vdd sg13_lv_pmos w=0.15u l=2.00u
.ends
