.subckt rdpath rbl vft pg dal so vdd vss
* PRECHARGE
xpre rbl pg vdd vdd sg13_lv_pmos w=0.80u l=0.13u

* LIMITER
xrbal vft rbl vss vss sg13_lv_nmos w=0.30u l=0.50u

* EARLY DETECT
* A copy of the sense stage with a higher trip point turns the accelerator on before SO moves.
xdp det rbl vdd vdd sg13_lv_pmos w=0.50u l=0.13u
xdn det rbl vss vss sg13_lv_nmos w=0.15u l=0.13u

* ACCELERATOR
xda1 rbl det nda vss sg13_lv_nmos w=0.30u l=0.13u
xda2 nda dal vft vss sg13_lv_nmos w=0.30u l=0.13u

* SENSE
xsp so rbl vdd vdd sg13_lv_pmos w=1.00u l=0.20u
xsn so rbl vss vss sg13_lv_nmos w=0.15u l=0.13u

* KEEPER
* The long series device, gated on all the time, sets the keeper current and keeps its gate load off so.
xkeep rbl so nk vdd sg13_lv_pmos w=0.15u l=0.13u
xkres nk vss vdd vdd sg13_lv_pmos w=0.15u l=2.00u
.ends
