* Written by scripts/gen_rowdec.py; edit the script, not this file.
.subckt rowdec a0 a1 a2 a3 ce we mode clk rwle rwlh wwle rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwld gclk wclk rrwl vdd vss
* DELAYED CLOCK
* Timing lines and WWLD run four stages behind CLK, and the clock gates do not. So the precharge
* is off before a row rises, and the output latches close before it falls. The input latches
* close on CLK itself and reopen only after the delayed clock has fallen.
xmpcd1 clk_d1 clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmncd1 clk_d1 clk vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpcd2 clk_d2 clk_d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmncd2 clk_d2 clk_d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpcd3 clk_d3 clk_d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmncd3 clk_d3 clk_d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpcd4 clkd clk_d3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmncd4 clkd clk_d3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH ENABLE
* Open only while CLK, the delayed clock and RWLH are all low. The undelayed CLK closes the latches,
* which keeps the hold time short; the delayed clock keeps them shut until the row has fallen.
xmpen0 en_q clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; three in series: the opening edge has half a cycle
xmpen1 en_p clkd en_q vdd sg13_lv_pmos w=0.6u l=0.13u
xmpen2 en rwlh en_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnen0 en clk vss vss sg13_lv_nmos w=0.3u l=0.13u   ; the closing edge sets the hold time
xmnen1 en clkd vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnen2 en rwlh vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpenb enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u

* A0 LATCH
xmpa0i1 a0_pi a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpa0i2 a0_x enb a0_pi vdd sg13_lv_pmos w=0.3u l=0.13u
xmna0i2 a0_x en a0_ni vss sg13_lv_nmos w=0.15u l=0.13u
xmna0i1 a0_ni a0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa0f1 a0_pf a0_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmpa0f2 a0_x en a0_pf vdd sg13_lv_pmos w=0.15u l=0.13u
xmna0f2 a0_x enb a0_nf vss sg13_lv_nmos w=0.15u l=0.13u
xmna0f1 a0_nf a0_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa0t a0_t a0_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna0t a0_t a0_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa0c a0_c a0_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna0c a0_c a0_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* A1 LATCH
xmpa1i1 a1_pi a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpa1i2 a1_x enb a1_pi vdd sg13_lv_pmos w=0.3u l=0.13u
xmna1i2 a1_x en a1_ni vss sg13_lv_nmos w=0.15u l=0.13u
xmna1i1 a1_ni a1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa1f1 a1_pf a1_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmpa1f2 a1_x en a1_pf vdd sg13_lv_pmos w=0.15u l=0.13u
xmna1f2 a1_x enb a1_nf vss sg13_lv_nmos w=0.15u l=0.13u
xmna1f1 a1_nf a1_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa1t a1_t a1_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna1t a1_t a1_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa1c a1_c a1_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna1c a1_c a1_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* A2 LATCH
xmpa2i1 a2_pi a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpa2i2 a2_x enb a2_pi vdd sg13_lv_pmos w=0.3u l=0.13u
xmna2i2 a2_x en a2_ni vss sg13_lv_nmos w=0.15u l=0.13u
xmna2i1 a2_ni a2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa2f1 a2_pf a2_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmpa2f2 a2_x en a2_pf vdd sg13_lv_pmos w=0.15u l=0.13u
xmna2f2 a2_x enb a2_nf vss sg13_lv_nmos w=0.15u l=0.13u
xmna2f1 a2_nf a2_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa2t a2_t a2_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna2t a2_t a2_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa2c a2_c a2_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna2c a2_c a2_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* A3 LATCH
xmpa3i1 a3_pi a3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpa3i2 a3_x enb a3_pi vdd sg13_lv_pmos w=0.3u l=0.13u
xmna3i2 a3_x en a3_ni vss sg13_lv_nmos w=0.15u l=0.13u
xmna3i1 a3_ni a3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa3f1 a3_pf a3_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmpa3f2 a3_x en a3_pf vdd sg13_lv_pmos w=0.15u l=0.13u
xmna3f2 a3_x enb a3_nf vss sg13_lv_nmos w=0.15u l=0.13u
xmna3f1 a3_nf a3_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa3t a3_t a3_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna3t a3_t a3_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpa3c a3_c a3_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmna3c a3_c a3_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* CE LATCH
xmpcei1 ce_pi ce vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpcei2 ce_x enb ce_pi vdd sg13_lv_pmos w=0.3u l=0.13u
xmncei2 ce_x en ce_ni vss sg13_lv_nmos w=0.15u l=0.13u
xmncei1 ce_ni ce vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpcef1 ce_pf ce_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmpcef2 ce_x en ce_pf vdd sg13_lv_pmos w=0.15u l=0.13u
xmncef2 ce_x enb ce_nf vss sg13_lv_nmos w=0.15u l=0.13u
xmncef1 ce_nf ce_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpcet ce_t ce_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmncet ce_t ce_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpcec ce_c ce_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmncec ce_c ce_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* WE LATCH
xmpwei1 we_pi we vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwei2 we_x enb we_pi vdd sg13_lv_pmos w=0.3u l=0.13u
xmnwei2 we_x en we_ni vss sg13_lv_nmos w=0.15u l=0.13u
xmnwei1 we_ni we vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpwef1 we_pf we_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmpwef2 we_x en we_pf vdd sg13_lv_pmos w=0.15u l=0.13u
xmnwef2 we_x enb we_nf vss sg13_lv_nmos w=0.15u l=0.13u
xmnwef1 we_nf we_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpwet we_t we_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnwet we_t we_x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpwec we_c we_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnwec we_c we_t vss vss sg13_lv_nmos w=0.15u l=0.13u

* PREDECODE A1:A0
xmppa0a sela0_n a0_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppa0b sela0_n a1_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpa0a sela0_n a0_c pa0_s vss sg13_lv_nmos w=0.45u l=0.13u
xmnpa0b pa0_s a1_c vss vss sg13_lv_nmos w=0.45u l=0.13u
xmppa1a sela1_n a0_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppa1b sela1_n a1_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpa1a sela1_n a0_t pa1_s vss sg13_lv_nmos w=0.45u l=0.13u
xmnpa1b pa1_s a1_c vss vss sg13_lv_nmos w=0.45u l=0.13u
xmppa2a sela2_n a0_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppa2b sela2_n a1_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpa2a sela2_n a0_c pa2_s vss sg13_lv_nmos w=0.45u l=0.13u
xmnpa2b pa2_s a1_t vss vss sg13_lv_nmos w=0.45u l=0.13u
xmppa3a sela3_n a0_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppa3b sela3_n a1_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpa3a sela3_n a0_t pa3_s vss sg13_lv_nmos w=0.45u l=0.13u
xmnpa3b pa3_s a1_t vss vss sg13_lv_nmos w=0.45u l=0.13u

* PREDECODE A3:A2 WITH CE
xmppb00 selb0_n a2_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb01 selb0_n a3_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb02 selb0_n ce_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpb00 selb0_n a2_c pb0_s1 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb01 pb0_s1 a3_c pb0_s2 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb02 pb0_s2 ce_t vss vss sg13_lv_nmos w=0.45u l=0.13u
xmprs0a rs0_p selb0_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmprs0b rsel0 we_t rs0_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnrs0a rsel0 selb0_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnrs0b rsel0 we_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpws0a ws0_p selb0_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpws0b wsel0 we_c ws0_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnws0a wsel0 selb0_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnws0b wsel0 we_c vss vss sg13_lv_nmos w=0.15u l=0.13u
xmppb10 selb1_n a2_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb11 selb1_n a3_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb12 selb1_n ce_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpb10 selb1_n a2_t pb1_s1 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb11 pb1_s1 a3_c pb1_s2 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb12 pb1_s2 ce_t vss vss sg13_lv_nmos w=0.45u l=0.13u
xmprs1a rs1_p selb1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmprs1b rsel1 we_t rs1_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnrs1a rsel1 selb1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnrs1b rsel1 we_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpws1a ws1_p selb1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpws1b wsel1 we_c ws1_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnws1a wsel1 selb1_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnws1b wsel1 we_c vss vss sg13_lv_nmos w=0.15u l=0.13u
xmppb20 selb2_n a2_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb21 selb2_n a3_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb22 selb2_n ce_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpb20 selb2_n a2_c pb2_s1 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb21 pb2_s1 a3_t pb2_s2 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb22 pb2_s2 ce_t vss vss sg13_lv_nmos w=0.45u l=0.13u
xmprs2a rs2_p selb2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmprs2b rsel2 we_t rs2_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnrs2a rsel2 selb2_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnrs2b rsel2 we_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpws2a ws2_p selb2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpws2b wsel2 we_c ws2_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnws2a wsel2 selb2_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnws2b wsel2 we_c vss vss sg13_lv_nmos w=0.15u l=0.13u
xmppb30 selb3_n a2_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb31 selb3_n a3_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmppb32 selb3_n ce_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnpb30 selb3_n a2_t pb3_s1 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb31 pb3_s1 a3_t pb3_s2 vss sg13_lv_nmos w=0.45u l=0.13u
xmnpb32 pb3_s2 ce_t vss vss sg13_lv_nmos w=0.45u l=0.13u
xmprs3a rs3_p selb3_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmprs3b rsel3 we_t rs3_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnrs3a rsel3 selb3_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnrs3b rsel3 we_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpws3a ws3_p selb3_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpws3b wsel3 we_c ws3_p vdd sg13_lv_pmos w=0.6u l=0.13u
xmnws3a wsel3 selb3_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnws3b wsel3 we_c vss vss sg13_lv_nmos w=0.15u l=0.13u

* READ TIMING LINES
xmnrt0a rtime0_n clkd rt0_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt0b rt0_n1 rwle rt0_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt0c rtime0_n rwlh rt0_n2 vss sg13_lv_nmos w=0.4u l=0.13u
xmnrt0d rt0_n2 rsel0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmprt0a rt0_p1 clkd vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt0b rt0_p1 rwle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt0c rtime0_n rwlh rt0_p1 vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt0d rtime0_n rsel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmprd0 rtime0 rtime0_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; one selected row plus four driver sources
xmnrd0 rtime0 rtime0_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xmnrt1a rtime1_n clkd rt1_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt1b rt1_n1 rwle rt1_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt1c rtime1_n rwlh rt1_n2 vss sg13_lv_nmos w=0.4u l=0.13u
xmnrt1d rt1_n2 rsel1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmprt1a rt1_p1 clkd vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt1b rt1_p1 rwle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt1c rtime1_n rwlh rt1_p1 vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt1d rtime1_n rsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmprd1 rtime1 rtime1_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnrd1 rtime1 rtime1_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xmnrt2a rtime2_n clkd rt2_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt2b rt2_n1 rwle rt2_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt2c rtime2_n rwlh rt2_n2 vss sg13_lv_nmos w=0.4u l=0.13u
xmnrt2d rt2_n2 rsel2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmprt2a rt2_p1 clkd vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt2b rt2_p1 rwle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt2c rtime2_n rwlh rt2_p1 vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt2d rtime2_n rsel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmprd2 rtime2 rtime2_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnrd2 rtime2 rtime2_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xmnrt3a rtime3_n clkd rt3_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt3b rt3_n1 rwle rt3_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrt3c rtime3_n rwlh rt3_n2 vss sg13_lv_nmos w=0.4u l=0.13u
xmnrt3d rt3_n2 rsel3 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmprt3a rt3_p1 clkd vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt3b rt3_p1 rwle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt3c rtime3_n rwlh rt3_p1 vdd sg13_lv_pmos w=0.8u l=0.13u
xmprt3d rtime3_n rsel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmprd3 rtime3 rtime3_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnrd3 rtime3 rtime3_n vss vss sg13_lv_nmos w=0.4u l=0.13u

* WRITE TIMING LINES
xmnwt0a wtime0_n clkd wt0_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt0b wt0_n1 wwle wt0_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt0c wt0_n2 wsel0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmpwt0a wtime0_n clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpwt0b wtime0_n wwle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwt0c wtime0_n wsel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwd0 wtime0 wtime0_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnwd0 wtime0 wtime0_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xmnwt1a wtime1_n clkd wt1_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt1b wt1_n1 wwle wt1_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt1c wt1_n2 wsel1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmpwt1a wtime1_n clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpwt1b wtime1_n wwle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwt1c wtime1_n wsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwd1 wtime1 wtime1_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnwd1 wtime1 wtime1_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xmnwt2a wtime2_n clkd wt2_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt2b wt2_n1 wwle wt2_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt2c wt2_n2 wsel2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmpwt2a wtime2_n clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpwt2b wtime2_n wwle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwt2c wtime2_n wsel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwd2 wtime2 wtime2_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnwd2 wtime2 wtime2_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xmnwt3a wtime3_n clkd wt3_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt3b wt3_n1 wwle wt3_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnwt3c wt3_n2 wsel3 vss vss sg13_lv_nmos w=0.8u l=0.13u
xmpwt3a wtime3_n clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpwt3b wtime3_n wwle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwt3c wtime3_n wsel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwd3 wtime3 wtime3_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnwd3 wtime3 wtime3_n vss vss sg13_lv_nmos w=0.4u l=0.13u

* READ WORDLINES
* Each driver PMOS sources from its timing line, so it sees no drain bias in standby.
xmpr0 rwl0 sela0_n rtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr0a rwl0 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr0b rwl0 rtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr1 rwl1 sela1_n rtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr1a rwl1 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr1b rwl1 rtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr2 rwl2 sela2_n rtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr2a rwl2 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr2b rwl2 rtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr3 rwl3 sela3_n rtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr3a rwl3 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr3b rwl3 rtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr4 rwl4 sela0_n rtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr4a rwl4 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr4b rwl4 rtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr5 rwl5 sela1_n rtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr5a rwl5 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr5b rwl5 rtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr6 rwl6 sela2_n rtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr6a rwl6 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr6b rwl6 rtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr7 rwl7 sela3_n rtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr7a rwl7 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr7b rwl7 rtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr8 rwl8 sela0_n rtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr8a rwl8 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr8b rwl8 rtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr9 rwl9 sela1_n rtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr9a rwl9 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr9b rwl9 rtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr10 rwl10 sela2_n rtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr10a rwl10 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr10b rwl10 rtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr11 rwl11 sela3_n rtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr11a rwl11 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr11b rwl11 rtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr12 rwl12 sela0_n rtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr12a rwl12 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr12b rwl12 rtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr13 rwl13 sela1_n rtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr13a rwl13 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr13b rwl13 rtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr14 rwl14 sela2_n rtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr14a rwl14 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr14b rwl14 rtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpr15 rwl15 sela3_n rtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnr15a rwl15 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnr15b rwl15 rtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u

* WRITE WORDLINES
xmpw0 wwl0 sela0_n wtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw0a wwl0 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw0b wwl0 wtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw1 wwl1 sela1_n wtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw1a wwl1 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw1b wwl1 wtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw2 wwl2 sela2_n wtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw2a wwl2 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw2b wwl2 wtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw3 wwl3 sela3_n wtime0 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw3a wwl3 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw3b wwl3 wtime0_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw4 wwl4 sela0_n wtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw4a wwl4 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw4b wwl4 wtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw5 wwl5 sela1_n wtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw5a wwl5 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw5b wwl5 wtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw6 wwl6 sela2_n wtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw6a wwl6 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw6b wwl6 wtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw7 wwl7 sela3_n wtime1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw7a wwl7 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw7b wwl7 wtime1_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw8 wwl8 sela0_n wtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw8a wwl8 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw8b wwl8 wtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw9 wwl9 sela1_n wtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw9a wwl9 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw9b wwl9 wtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw10 wwl10 sela2_n wtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw10a wwl10 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw10b wwl10 wtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw11 wwl11 sela3_n wtime2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw11a wwl11 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw11b wwl11 wtime2_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw12 wwl12 sela0_n wtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw12a wwl12 sela0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw12b wwl12 wtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw13 wwl13 sela1_n wtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw13a wwl13 sela1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw13b wwl13 wtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw14 wwl14 sela2_n wtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw14a wwl14 sela2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw14b wwl14 wtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpw15 wwl15 sela3_n wtime3 vdd sg13_lv_pmos w=1.5u l=0.13u
xmnw15a wwl15 sela3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnw15b wwl15 wtime3_n vss vss sg13_lv_nmos w=1.0u l=0.13u

* REPLICA READ WORDLINE
* Rises with any read row in fast mode, through the stages and the load of a row, and starts the
* replica column that times the read-1 strobe.
xmprr1 rrsel ce_c rr_p1 vdd sg13_lv_pmos w=0.6u l=0.13u   ; any read in fast mode: not (ce_c or we_t or mode)
xmprr2 rr_p1 we_t rr_p2 vdd sg13_lv_pmos w=0.6u l=0.13u
xmprr3 rr_p2 mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnrr1 rrsel ce_c vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnrr2 rrsel we_t vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnrr3 rrsel mode vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnrxa rrtime_n clkd rrt_n1 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrxb rrt_n1 rwle rrt_n2 vss sg13_lv_nmos w=0.8u l=0.13u
xmnrxd rrt_n2 rrsel vss vss sg13_lv_nmos w=0.8u l=0.13u
xmprxa rrtime_n clkd vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprxb rrtime_n rwle vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmprxd rrtime_n rrsel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmprxo rrtime rrtime_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmnrxo rrtime rrtime_n vss vss sg13_lv_nmos w=0.4u l=0.13u
xmprxw rrwl vss rrtime vdd sg13_lv_pmos w=1.5u l=0.13u   ; always on, as a selected row's driver
xmnrxw rrwl rrtime_n vss vss sg13_lv_nmos w=1.0u l=0.13u

* WRITE ENABLE
xmpwe1 wen_n ce_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpwe2 wen_n we_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnwe1 wen_n ce_t we_s vss sg13_lv_nmos w=0.3u l=0.13u
xmnwe2 we_s we_t vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpwe3 wen wen_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnwe3 wen wen_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* DUMMY WRITE WORDLINE
* Four extra stages hold WWLD high until every WWL has fallen.
xmndw1 dw_n clkd dw_s1 vss sg13_lv_nmos w=0.6u l=0.13u
xmndw2 dw_s1 wwle dw_s2 vss sg13_lv_nmos w=0.6u l=0.13u
xmndw3 dw_s2 wen vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpdw1 dw_n clkd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpdw2 dw_n wwle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpdw3 dw_n wen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpdw4 dw_1 dw_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmndw4 dw_1 dw_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpdw5 dw_2 dw_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmndw5 dw_2 dw_1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpdw6 dw_3 dw_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmndw6 dw_3 dw_2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpdw7 dw_4 dw_3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmndw7 dw_4 dw_3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpdw8 wwld dw_4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xmndw8 wwld dw_4 vss vss sg13_lv_nmos w=0.6u l=0.13u

* READ CLOCK GATE
xmpgc1 gc_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpgc2 gc_n ce_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmngc1 gc_n clk gc_s vss sg13_lv_nmos w=1.0u l=0.13u
xmngc2 gc_s ce_t vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpgc3 gclk gc_n vdd vdd sg13_lv_pmos w=3.0u l=0.13u   ; 16 column loads and the spine wire
xmngc3 gclk gc_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* WRITE CLOCK GATE
xmpwc1 wc_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpwc2 wc_n wen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnwc1 wc_n clk wc_s vss sg13_lv_nmos w=1.0u l=0.13u
xmnwc2 wc_s wen vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpwc3 wclk wc_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmnwc3 wclk wc_n vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends
