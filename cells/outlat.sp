.subckt outlat so clk qle rwlh qlf q vdd vss
* LATCH CLOCK
xnlc1 qlf_n clk lc_n vss sg13_lv_nmos w=0.3u l=0.13u   ; small clock input, GCLK fans out to 32 gates
xnlc2 lc_n qle vss vss sg13_lv_nmos w=0.3u l=0.13u
xnlc3 qlf_n rwlh vss vss sg13_lv_nmos w=0.15u l=0.13u
xplc1 lc_p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xplc2 lc_p qle vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xplc3 qlf_n rwlh lc_p vdd sg13_lv_pmos w=0.6u l=0.13u
xpqlf qlf qlf_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xnqlf qlf qlf_n vss vss sg13_lv_nmos w=0.2u l=0.13u

* LATCH
xnpass so qlf mem vss sg13_lv_nmos w=0.3u l=0.13u
xppass so qlf_n mem vdd sg13_lv_pmos w=0.3u l=0.13u
xpfb1 fb_p q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpfb2 mem qlf fb_p vdd sg13_lv_pmos w=0.15u l=0.13u
xnfb2 mem qlf_n fb_n vss sg13_lv_nmos w=0.15u l=0.13u
xnfb1 fb_n q vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT DRIVER
xpq q mem vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnq q mem vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
