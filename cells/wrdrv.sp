.subckt wrdrv d clk wde wwld wbl wblb vdd vss
* LATCH ENABLE
xpen1 en_p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpen2 en wwld en_p vdd sg13_lv_pmos w=0.3u l=0.13u
xnen1 en clk vss vss sg13_lv_nmos w=0.15u l=0.13u
xnen2 en wwld vss vss sg13_lv_nmos w=0.15u l=0.13u
xpenb enb en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* DATA LATCH
xpin1 in_p d vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpin2 data_n enb in_p vdd sg13_lv_pmos w=0.3u l=0.13u
xnin2 data_n en in_n vss sg13_lv_nmos w=0.15u l=0.13u
xnin1 in_n d vss vss sg13_lv_nmos w=0.15u l=0.13u
xpfb1 fb_p data vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpfb2 data_n en fb_p vdd sg13_lv_pmos w=0.15u l=0.13u
xnfb2 data_n enb fb_n vss sg13_lv_nmos w=0.15u l=0.13u
xnfb1 fb_n data vss vss sg13_lv_nmos w=0.15u l=0.13u
xpdat data data_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xndat data data_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* WBL DRIVER
* The clock and WWLD enter the driver directly, so it releases one stage after WWLD falls,
* before the reopened latch can pass new data.
xnbl1 wbl data_n bl_n1 vss sg13_lv_nmos w=0.8u l=0.13u   ; three in series against the cell pull-up and 14 fF
xnbl2 bl_n1 clk bl_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xnbl3 bl_n1 wwld bl_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xnbl4 bl_n2 wde vss vss sg13_lv_nmos w=0.8u l=0.13u
xpbl1 wbl data_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpbl2 wbl wde vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpbl3 wbl wwld bl_p vdd sg13_lv_pmos w=0.4u l=0.13u
xpbl4 bl_p clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u

* WBLB DRIVER
xnbb1 wblb data bb_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xnbb2 bb_n1 clk bb_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xnbb3 bb_n1 wwld bb_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xnbb4 bb_n2 wde vss vss sg13_lv_nmos w=0.8u l=0.13u
xpbb1 wblb data vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpbb2 wblb wde vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpbb3 wblb wwld bb_p vdd sg13_lv_pmos w=0.4u l=0.13u
xpbb4 bb_p clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
.ends
