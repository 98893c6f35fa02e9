.subckt linebuf a y vdd vss
* INPUT STAGE
* Kept small so the controller's kit buffer sees only a gate load.
xmp1 n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn1 n a vss vss sg13_lv_nmos w=0.3u l=0.13u

* LINE DRIVER
* Sized for a line across 16 columns, about 30 fF with its gates.
xmp2 y n vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xmn2 y n vss vss sg13_lv_nmos w=0.9u l=0.13u
.ends
