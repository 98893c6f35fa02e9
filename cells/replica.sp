.subckt replica rwl pg dal so vdd vss
* READ STACK
* Two read ports in series, each as a selected cell holding 0, so the replica bitline falls more slowly
* than the weakest real cell that the failure target allows.
xra1 rbl rwl rn1 vss sg13_lv_nmos w=0.30u l=0.13u
xrb1 rn1 vdd rm vss sg13_lv_nmos w=0.30u l=0.13u
xra2 rm rwl rn2 vss sg13_lv_nmos w=0.30u l=0.13u
xrb2 rn2 vdd vft vss sg13_lv_nmos w=0.30u l=0.13u

* LOADING PORTS
* Fifteen selected cells holding 1 give the bitline the drains of 16 read ports and the wordline the
* gates of a row.
xla0 rbl rwl ln0 vss sg13_lv_nmos w=0.30u l=0.13u
xlb0 ln0 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla1 rbl rwl ln1 vss sg13_lv_nmos w=0.30u l=0.13u
xlb1 ln1 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla2 rbl rwl ln2 vss sg13_lv_nmos w=0.30u l=0.13u
xlb2 ln2 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla3 rbl rwl ln3 vss sg13_lv_nmos w=0.30u l=0.13u
xlb3 ln3 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla4 rbl rwl ln4 vss sg13_lv_nmos w=0.30u l=0.13u
xlb4 ln4 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla5 rbl rwl ln5 vss sg13_lv_nmos w=0.30u l=0.13u
xlb5 ln5 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla6 rbl rwl ln6 vss sg13_lv_nmos w=0.30u l=0.13u
xlb6 ln6 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla7 rbl rwl ln7 vss sg13_lv_nmos w=0.30u l=0.13u
xlb7 ln7 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla8 rbl rwl ln8 vss sg13_lv_nmos w=0.30u l=0.13u
xlb8 ln8 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla9 rbl rwl ln9 vss sg13_lv_nmos w=0.30u l=0.13u
xlb9 ln9 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla10 rbl rwl ln10 vss sg13_lv_nmos w=0.30u l=0.13u
xlb10 ln10 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla11 rbl rwl ln11 vss sg13_lv_nmos w=0.30u l=0.13u
xlb11 ln11 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla12 rbl rwl ln12 vss sg13_lv_nmos w=0.30u l=0.13u
xlb12 ln12 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla13 rbl rwl ln13 vss sg13_lv_nmos w=0.30u l=0.13u
xlb13 ln13 vss vft vss sg13_lv_nmos w=0.30u l=0.13u
xla14 rbl rwl ln14 vss sg13_lv_nmos w=0.30u l=0.13u
xlb14 ln14 vss vft vss sg13_lv_nmos w=0.30u l=0.13u

* READ PATH
xread rbl vft pg dal so vdd vss rdpath

* WIRING
* Estimated from the drawn column's extracted bitlines.
xwrbl rbl vss cparasitic c=12f
xwvft vft vss cparasitic c=10f
.ends
