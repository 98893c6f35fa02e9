.subckt rdpath rbl vft pg dal so vdd vss
* PRECHARGE
xpre rbl pg vdd vdd sg13_lv_pmos w=0.80u l=0.13u

* LIMITER
* Sized for the shortest RWL-to-SO delay at ss, -40 C, 0.855 V (the read-path sweep, then 2.40u to 3.00u
* on the extracted column, all within 0.7% of each other). 0.5u keeps the clamp under the trip point
* there. Its gate is about 12 fF of RBL, so the column draws more read-0 energy than a plain 8T column.
xrbal vft rbl vss vss sg13_lv_nmos w=2.70u l=0.50u

* EARLY DETECT
* A small copy of the sense stage gates the accelerator, so SO carries no accelerator gate.
* The long PMOS has the lower threshold, so det follows SO closely at 0.855 V, slow and cold. Half
* the earlier 0.30/1.00 um keeps its gate a small share of RBL.
xdp det rbl vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xdn det rbl vss vss sg13_lv_nmos w=0.15u l=0.13u

* ACCELERATOR
xda1 rbl det nda vss sg13_lv_nmos w=0.30u l=0.13u
xda2 nda dal vft vss sg13_lv_nmos w=0.30u l=0.13u

* SENSE
* 0.35u PMOS for a lower threshold, so SO still rises briskly at 0.855 V, slow and cold. Both devices
* are twice the width that the trip point needs: at 0.15u the NMOS's mismatch spread the trip point so
* far that the model's slowest read paths missed a 15 ns low-energy pulse at ss, -40 C.
xsp so rbl vdd vdd sg13_lv_pmos w=2.00u l=0.35u
xsn so rbl vss vss sg13_lv_nmos w=0.30u l=0.13u

* KEEPER
* The long series device, gated on all the time, sets the keeper current and keeps its gate load off so.
xkeep rbl so nk vdd sg13_lv_pmos w=0.15u l=0.13u
xkres nk vss vdd vdd sg13_lv_pmos w=0.15u l=2.00u
.ends
