.subckt bitcell_half bl wl in out vdd vss
* INVERTER
xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.40u   ; long and narrow so the access wins a write and leakage stays low
xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u

* WRITE ACCESS
xwa bl wl out vss sg13_lv_nmos w=0.40u l=0.13u    ; write margin at sf, -40 C
.ends

.subckt bitcell wbl wblb rbl wwl rwl vft vdd vss
* STORAGE
xtrue wbl wwl qb q vdd vss bitcell_half
xcomp wblb wwl q qb vdd vss bitcell_half

* READ PORT
* The buffer sits on qb, so a stored 0 discharges RBL. Minimum length leaks
* least in this kit, and 0.3u carries about 30 uA at ss, -40 C, 1.08 V.
xra rbl rwl rn vss sg13_lv_nmos w=0.30u l=0.13u
xrb rn qb vft vss sg13_lv_nmos w=0.30u l=0.13u
.ends
