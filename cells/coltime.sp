.subckt coltime clk pche dae qlf pg dal vdd vss
* PRECHARGE RELEASE DELAY
* The precharge waits six stages after the far column's latch enable falls, so the read wordline is down first.
xpq1 qlf1 qlf vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq1 qlf1 qlf vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq2 qlf2 qlf1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq2 qlf2 qlf1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq3 qlf3 qlf2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq3 qlf3 qlf2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq4 qlf4 qlf3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq4 qlf4 qlf3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq5 qlf5 qlf4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq5 qlf5 qlf4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq6 qlfd qlf5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnq6 qlfd qlf5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* PRECHARGE GATE
* pchb = not((clk and pche) or qlfd)
xpg1 pu1 clk vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xpg2 pu1 pche vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xpg3 pchb qlfd pu1 vdd sg13_lv_pmos w=1.20u l=0.13u
xng1 pchb clk pd1 vss sg13_lv_nmos w=0.80u l=0.13u
xng2 pd1 pche vss vss sg13_lv_nmos w=0.80u l=0.13u
xng3 pchb qlfd vss vss sg13_lv_nmos w=0.30u l=0.13u

* PRECHARGE LINE DRIVER
* 16 precharge gates and the line, about 30 fF. The rise turns the precharge off ahead of RWL.
xpg4 pg pchb vdd vdd sg13_lv_pmos w=3.00u l=0.13u
xng4 pg pchb vss vss sg13_lv_nmos w=1.00u l=0.13u

* ACCELERATOR ENABLE
* Gated with qlf as well as dae, so the accelerators are off before the precharge turns on.
xpd1 dab dae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpd2 dab qlf vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnd1 dab dae nd1 vss sg13_lv_nmos w=0.40u l=0.13u
xnd2 nd1 qlf vss vss sg13_lv_nmos w=0.40u l=0.13u
xpd3 dal dab vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xnd3 dal dab vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends
