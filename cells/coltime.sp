.subckt coltime gclk pche dae qle rwlh mode rso pg dal opn_n stb vdd vss
* READ WINDOW
* win = (gclk and qle) or rwlh, open for the whole evaluation
xpw1 pw gclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpw2 pw qle vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpw3 win_n rwlh pw vdd sg13_lv_pmos w=0.6u l=0.13u
xnw1 win_n gclk nw vss sg13_lv_nmos w=0.4u l=0.13u
xnw2 nw qle vss vss sg13_lv_nmos w=0.4u l=0.13u
xnw3 win_n rwlh vss vss sg13_lv_nmos w=0.2u l=0.13u
xpwin win win_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnwin win win_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* CLOCK FALL
* fall is high for three long stages after GCLK falls, long enough for the strobe to set every latch.
* A fall of RWLH ahead of GCLK's rise at a low-energy read's second edge finds GCLK long low, so it
* starts no strobe.
xpf1 gd1 gclk vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xnf1 gd1 gclk vss vss sg13_lv_nmos w=0.15u l=0.30u
xpf2 gd2 gd1 vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xnf2 gd2 gd1 vss vss sg13_lv_nmos w=0.15u l=0.30u
xpf3 gd3_n gd2 vdd vdd sg13_lv_pmos w=0.15u l=0.30u
xnf3 gd3_n gd2 vss vss sg13_lv_nmos w=0.15u l=0.30u
xpf4 pf gclk vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpf5 fall gd3_n pf vdd sg13_lv_pmos w=1.0u l=0.13u
xnf4 fall gclk vss vss sg13_lv_nmos w=0.15u l=0.13u
xnf5 fall gd3_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* EVALUATION END
* armed is high with RWLH low until three long stages after the window closes, so it still holds when
* QLE falls a little ahead of GCLK. The strobe holds itself once it is up.
xpa1 wd1 win vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xna1 wd1 win vss vss sg13_lv_nmos w=0.15u l=0.50u
xpa2 wd2 wd1 vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xna2 wd2 wd1 vss vss sg13_lv_nmos w=0.15u l=0.50u
xpa3 wd3_n wd2 vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xna3 wd3_n wd2 vss vss sg13_lv_nmos w=0.15u l=0.50u
xpa4 pn rwlh vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpa5 armed wd3_n pn vdd sg13_lv_pmos w=0.6u l=0.13u
xna4 armed rwlh vss vss sg13_lv_nmos w=0.15u l=0.13u
xna5 armed wd3_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* REPLICA STROBE
xpfast fast mode vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnfast fast mode vss vss sg13_lv_nmos w=0.15u l=0.13u

* STROBE
* stb = (rso and win and fast) or (fall and (armed or stb))
xpst1 ps rso vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpst2 ps win vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpst3 ps fast vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpst4 stb_n fall ps vdd sg13_lv_pmos w=0.8u l=0.13u
xpst5 pa armed ps vdd sg13_lv_pmos w=0.8u l=0.13u
xpst6 stb_n stb pa vdd sg13_lv_pmos w=0.8u l=0.13u
xnst1 stb_n rso ns1 vss sg13_lv_nmos w=0.8u l=0.13u
xnst2 ns1 win ns2 vss sg13_lv_nmos w=0.8u l=0.13u
xnst3 ns2 fast vss vss sg13_lv_nmos w=0.8u l=0.13u
xnst4 stb_n fall ns3 vss sg13_lv_nmos w=1.2u l=0.13u
xnst5 ns3 armed vss vss sg13_lv_nmos w=1.2u l=0.13u
xnst6 ns3 stb vss vss sg13_lv_nmos w=1.2u l=0.13u
* 16 pull-down enables and the line, about 25 fF
xpstb stb stb_n vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xnstb stb stb_n vss vss sg13_lv_nmos w=1.8u l=0.13u

* OPEN
* OPN closes once the strobe line is up, or at the window's end.
xpop1 po win_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpop2 open stb po vdd sg13_lv_pmos w=0.6u l=0.13u
xnop1 open win_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xnop2 open stb vss vss sg13_lv_nmos w=0.15u l=0.13u
* 16 pull-up enables and the line, about 35 fF
xpopn opn_n open vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xnopn opn_n open vss vss sg13_lv_nmos w=1.2u l=0.13u

* PRECHARGE RELEASE DELAY
* The precharge waits six stages after the window closes, so the read wordline is down first.
xpq1 win1 win vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq1 win1 win vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq2 win2 win1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq2 win2 win1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq3 win3 win2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq3 win3 win2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq4 win4 win3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq4 win4 win3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq5 win5 win4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnq5 win5 win4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpq6 wind win5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnq6 wind win5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* FALL COPY
* Two small stages keep the precharge gate's load off fall, whose pulse is short at ss, -40 C, 0.855 V.
xpfd1 fallb fall vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnfd1 fallb fall vss vss sg13_lv_nmos w=0.15u l=0.13u
xpfd2 falld fallb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnfd2 falld fallb vss vss sg13_lv_nmos w=0.15u l=0.13u

* PRECHARGE GATE
* pchb = not((gclk and pche) or wind or falld or stb): the strobe line must be down before the precharge
* turns on. fall holds it too, because a window that closes ahead of GCLK's fall releases wind before
* the end-of-evaluation strobe has risen (tb_coltime, QLE 0.2 ns early, at ff corners). The line's PMOS
* sits next to pchb and its NMOS is wide, so pchb stays low until the line is nearly down; a 0.30 um
* NMOS let the stack win with the line near 0.9 V at ff, -40 C, 1.32 V, and a low-trip inverter pair in
* its place left a low-energy read at ss, -40 C, 0.855 V too little precharge before the next launch.
xpc1 pu1 gclk vdd vdd sg13_lv_pmos w=2.00u l=0.13u
xpc2 pu1 pche vdd vdd sg13_lv_pmos w=2.00u l=0.13u
xpc3 pu2 wind pu1 vdd sg13_lv_pmos w=2.00u l=0.13u
xpc6 pu3 falld pu2 vdd sg13_lv_pmos w=2.00u l=0.13u
xpc4 pchb stb pu3 vdd sg13_lv_pmos w=2.00u l=0.13u
xnc1 pchb gclk pd1 vss sg13_lv_nmos w=0.80u l=0.13u
xnc2 pd1 pche vss vss sg13_lv_nmos w=0.80u l=0.13u
xnc3 pchb wind vss vss sg13_lv_nmos w=0.30u l=0.13u
xnc4 pchb stb vss vss sg13_lv_nmos w=1.00u l=0.13u   ; holds pchb against the stack
xnc6 pchb falld vss vss sg13_lv_nmos w=0.30u l=0.13u

* PRECHARGE LINE DRIVER
* 17 precharge gates and the line, about 30 fF. The rise turns the precharge off ahead of RWL.
xpc5 pg pchb vdd vdd sg13_lv_pmos w=3.00u l=0.13u
xnc5 pg pchb vss vss sg13_lv_nmos w=1.60u l=0.13u

* ACCELERATOR ENABLE
* Gated with the window as well as dae, so the accelerators are off before the precharge turns on.
xpd1 dab dae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpd2 dab win vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnd1 dab dae nd1 vss sg13_lv_nmos w=0.40u l=0.13u
xnd2 nd1 win vss vss sg13_lv_nmos w=0.40u l=0.13u
xpd3 dal dab vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xnd3 dal dab vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends
