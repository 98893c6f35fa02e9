Standby current of the macro, CE low, CLK held low, all-zero and all-one contents
.include ../cells/tusvel.sp

* SUPPLIES
vctrl vdd_ctrl 0 pwl(0.0000n {vdd})
vbench vdd_bench 0 pwl(0.0000n {vdd})

* INPUT DRIVERS
vsclk sclk 0 pwl(0.0000n 0 10.0000n 0 10.0500n {vdd} 15.0000n {vdd} 15.0500n 0 20.0000n 0 20.0500n {vdd} 25.0000n {vdd} 25.0500n 0 30.0000n 0 30.0500n {vdd} 35.0000n {vdd} 35.0500n 0 40.0000n 0 40.0500n {vdd} 45.0000n {vdd} 45.0500n 0)
xdclk clk sclk vdd_bench 0 sg13g2_buf_2
vsrst_n srst_n 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd})
xdrst_n rst_n srst_n vdd_bench 0 sg13g2_buf_2
vsmode smode 0 pwl(0.0000n 0)
xdmode mode smode vdd_bench 0 sg13g2_buf_2
vsce sce 0 pwl(0.0000n 0)
xdce ce sce vdd_bench 0 sg13g2_buf_2
vswe swe 0 pwl(0.0000n 0)
xdwe we swe vdd_bench 0 sg13g2_buf_2
vsa0 sa0 0 pwl(0.0000n 0)
xda0 a0 sa0 vdd_bench 0 sg13g2_buf_2
vsa1 sa1 0 pwl(0.0000n 0)
xda1 a1 sa1 vdd_bench 0 sg13g2_buf_2
vsa2 sa2 0 pwl(0.0000n 0)
xda2 a2 sa2 vdd_bench 0 sg13g2_buf_2
vsa3 sa3 0 pwl(0.0000n 0)
xda3 a3 sa3 vdd_bench 0 sg13g2_buf_2
vsd0 sd0 0 pwl(0.0000n 0)
xdd0 d0 sd0 vdd_bench 0 sg13g2_buf_2
vsd1 sd1 0 pwl(0.0000n 0)
xdd1 d1 sd1 vdd_bench 0 sg13g2_buf_2
vsd2 sd2 0 pwl(0.0000n 0)
xdd2 d2 sd2 vdd_bench 0 sg13g2_buf_2
vsd3 sd3 0 pwl(0.0000n 0)
xdd3 d3 sd3 vdd_bench 0 sg13g2_buf_2
vsd4 sd4 0 pwl(0.0000n 0)
xdd4 d4 sd4 vdd_bench 0 sg13g2_buf_2
vsd5 sd5 0 pwl(0.0000n 0)
xdd5 d5 sd5 vdd_bench 0 sg13g2_buf_2
vsd6 sd6 0 pwl(0.0000n 0)
xdd6 d6 sd6 vdd_bench 0 sg13g2_buf_2
vsd7 sd7 0 pwl(0.0000n 0)
xdd7 d7 sd7 vdd_bench 0 sg13g2_buf_2
vsd8 sd8 0 pwl(0.0000n 0)
xdd8 d8 sd8 vdd_bench 0 sg13g2_buf_2
vsd9 sd9 0 pwl(0.0000n 0)
xdd9 d9 sd9 vdd_bench 0 sg13g2_buf_2
vsd10 sd10 0 pwl(0.0000n 0)
xdd10 d10 sd10 vdd_bench 0 sg13g2_buf_2
vsd11 sd11 0 pwl(0.0000n 0)
xdd11 d11 sd11 vdd_bench 0 sg13g2_buf_2
vsd12 sd12 0 pwl(0.0000n 0)
xdd12 d12 sd12 vdd_bench 0 sg13g2_buf_2
vsd13 sd13 0 pwl(0.0000n 0)
xdd13 d13 sd13 vdd_bench 0 sg13g2_buf_2
vsd14 sd14 0 pwl(0.0000n 0)
xdd14 d14 sd14 vdd_bench 0 sg13g2_buf_2
vsd15 sd15 0 pwl(0.0000n 0)
xdd15 d15 sd15 vdd_bench 0 sg13g2_buf_2

* CONTROLLER
* The bridges switch at half the low-energy supply with 50 ps edges, and kit buffers restore the rail.
.model ctrl_in adc_bridge(in_low={vdd_le/2} in_high={vdd_le/2} rise_delay=1p fall_delay=1p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd_le} t_rise=50p t_fall=50p)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tusvel_ctrl.vvp"]
actrl_in [clk rst_n mode ce we] [dclk drst_n dmode dce dwe] ctrl_in
actrl [dclk drst_n dmode dce dwe] [drwle drwlh dwwle dpche ddae dqle dwde] ctrl_rtl
actrl_out [drwle drwlh dwwle dpche ddae dqle dwde] [crwle crwlh cwwle cpche cdae cqle cwde] ctrl_out
xbrwle rwle crwle vdd_ctrl 0 sg13g2_buf_2
xbrwlh rwlh crwlh vdd_ctrl 0 sg13g2_buf_2
xbwwle wwle cwwle vdd_ctrl 0 sg13g2_buf_2
xbpche pche cpche vdd_ctrl 0 sg13g2_buf_2
xbdae dae cdae vdd_ctrl 0 sg13g2_buf_2
xbqle qle cqle vdd_ctrl 0 sg13g2_buf_2
xbwde wde cwde vdd_ctrl 0 sg13g2_buf_2

* MACRO _ZERO
vvdd_array_zero vdd_array_zero 0 pwl(0.0000n {vdd})
vvdd_row_zero vdd_row_zero 0 pwl(0.0000n {vdd})
vvdd_write_zero vdd_write_zero 0 pwl(0.0000n {vdd})
vvdd_out_zero vdd_out_zero 0 pwl(0.0000n {vdd})
vvdd_line_zero vdd_line_zero 0 pwl(0.0000n {vdd})
xmac_zero clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q_zero0 q_zero1 q_zero2 q_zero3 q_zero4 q_zero5 q_zero6 q_zero7 q_zero8 q_zero9 q_zero10 q_zero11 q_zero12 q_zero13 q_zero14 q_zero15
+ rwle rwlh wwle pche dae qle wde vdd_array_zero vdd_row_zero vdd_write_zero vdd_out_zero vdd_line_zero 0 tusvel
xql_zero0 ql_zero0 q_zero0 vdd_bench 0 sg13g2_buf_1
xcq_zero0 q_zero0 0 cparasitic c=10f
xql_zero1 ql_zero1 q_zero1 vdd_bench 0 sg13g2_buf_1
xcq_zero1 q_zero1 0 cparasitic c=10f
xql_zero2 ql_zero2 q_zero2 vdd_bench 0 sg13g2_buf_1
xcq_zero2 q_zero2 0 cparasitic c=10f
xql_zero3 ql_zero3 q_zero3 vdd_bench 0 sg13g2_buf_1
xcq_zero3 q_zero3 0 cparasitic c=10f
xql_zero4 ql_zero4 q_zero4 vdd_bench 0 sg13g2_buf_1
xcq_zero4 q_zero4 0 cparasitic c=10f
xql_zero5 ql_zero5 q_zero5 vdd_bench 0 sg13g2_buf_1
xcq_zero5 q_zero5 0 cparasitic c=10f
xql_zero6 ql_zero6 q_zero6 vdd_bench 0 sg13g2_buf_1
xcq_zero6 q_zero6 0 cparasitic c=10f
xql_zero7 ql_zero7 q_zero7 vdd_bench 0 sg13g2_buf_1
xcq_zero7 q_zero7 0 cparasitic c=10f
xql_zero8 ql_zero8 q_zero8 vdd_bench 0 sg13g2_buf_1
xcq_zero8 q_zero8 0 cparasitic c=10f
xql_zero9 ql_zero9 q_zero9 vdd_bench 0 sg13g2_buf_1
xcq_zero9 q_zero9 0 cparasitic c=10f
xql_zero10 ql_zero10 q_zero10 vdd_bench 0 sg13g2_buf_1
xcq_zero10 q_zero10 0 cparasitic c=10f
xql_zero11 ql_zero11 q_zero11 vdd_bench 0 sg13g2_buf_1
xcq_zero11 q_zero11 0 cparasitic c=10f
xql_zero12 ql_zero12 q_zero12 vdd_bench 0 sg13g2_buf_1
xcq_zero12 q_zero12 0 cparasitic c=10f
xql_zero13 ql_zero13 q_zero13 vdd_bench 0 sg13g2_buf_1
xcq_zero13 q_zero13 0 cparasitic c=10f
xql_zero14 ql_zero14 q_zero14 vdd_bench 0 sg13g2_buf_1
xcq_zero14 q_zero14 0 cparasitic c=10f
xql_zero15 ql_zero15 q_zero15 vdd_bench 0 sg13g2_buf_1
xcq_zero15 q_zero15 0 cparasitic c=10f
.ic v(xmac_zero.xcol0.xcell0.q)=0 v(xmac_zero.xcol0.xcell0.qb)={vdd} v(xmac_zero.xcol0.xcell1.q)=0 v(xmac_zero.xcol0.xcell1.qb)={vdd} v(xmac_zero.xcol0.xcell2.q)=0 v(xmac_zero.xcol0.xcell2.qb)={vdd} v(xmac_zero.xcol0.xcell3.q)=0 v(xmac_zero.xcol0.xcell3.qb)={vdd}
.ic v(xmac_zero.xcol0.xcell4.q)=0 v(xmac_zero.xcol0.xcell4.qb)={vdd} v(xmac_zero.xcol0.xcell5.q)=0 v(xmac_zero.xcol0.xcell5.qb)={vdd} v(xmac_zero.xcol0.xcell6.q)=0 v(xmac_zero.xcol0.xcell6.qb)={vdd} v(xmac_zero.xcol0.xcell7.q)=0 v(xmac_zero.xcol0.xcell7.qb)={vdd}
.ic v(xmac_zero.xcol0.xcell8.q)=0 v(xmac_zero.xcol0.xcell8.qb)={vdd} v(xmac_zero.xcol0.xcell9.q)=0 v(xmac_zero.xcol0.xcell9.qb)={vdd} v(xmac_zero.xcol0.xcell10.q)=0 v(xmac_zero.xcol0.xcell10.qb)={vdd} v(xmac_zero.xcol0.xcell11.q)=0 v(xmac_zero.xcol0.xcell11.qb)={vdd}
.ic v(xmac_zero.xcol0.xcell12.q)=0 v(xmac_zero.xcol0.xcell12.qb)={vdd} v(xmac_zero.xcol0.xcell13.q)=0 v(xmac_zero.xcol0.xcell13.qb)={vdd} v(xmac_zero.xcol0.xcell14.q)=0 v(xmac_zero.xcol0.xcell14.qb)={vdd} v(xmac_zero.xcol0.xcell15.q)=0 v(xmac_zero.xcol0.xcell15.qb)={vdd}
.ic v(xmac_zero.xol0.mem)={vdd} v(xmac_zero.xcol1.xcell0.q)=0 v(xmac_zero.xcol1.xcell0.qb)={vdd} v(xmac_zero.xcol1.xcell1.q)=0 v(xmac_zero.xcol1.xcell1.qb)={vdd} v(xmac_zero.xcol1.xcell2.q)=0 v(xmac_zero.xcol1.xcell2.qb)={vdd} v(xmac_zero.xcol1.xcell3.q)=0
.ic v(xmac_zero.xcol1.xcell3.qb)={vdd} v(xmac_zero.xcol1.xcell4.q)=0 v(xmac_zero.xcol1.xcell4.qb)={vdd} v(xmac_zero.xcol1.xcell5.q)=0 v(xmac_zero.xcol1.xcell5.qb)={vdd} v(xmac_zero.xcol1.xcell6.q)=0 v(xmac_zero.xcol1.xcell6.qb)={vdd} v(xmac_zero.xcol1.xcell7.q)=0
.ic v(xmac_zero.xcol1.xcell7.qb)={vdd} v(xmac_zero.xcol1.xcell8.q)=0 v(xmac_zero.xcol1.xcell8.qb)={vdd} v(xmac_zero.xcol1.xcell9.q)=0 v(xmac_zero.xcol1.xcell9.qb)={vdd} v(xmac_zero.xcol1.xcell10.q)=0 v(xmac_zero.xcol1.xcell10.qb)={vdd} v(xmac_zero.xcol1.xcell11.q)=0
.ic v(xmac_zero.xcol1.xcell11.qb)={vdd} v(xmac_zero.xcol1.xcell12.q)=0 v(xmac_zero.xcol1.xcell12.qb)={vdd} v(xmac_zero.xcol1.xcell13.q)=0 v(xmac_zero.xcol1.xcell13.qb)={vdd} v(xmac_zero.xcol1.xcell14.q)=0 v(xmac_zero.xcol1.xcell14.qb)={vdd} v(xmac_zero.xcol1.xcell15.q)=0
.ic v(xmac_zero.xcol1.xcell15.qb)={vdd} v(xmac_zero.xol1.mem)={vdd} v(xmac_zero.xcol2.xcell0.q)=0 v(xmac_zero.xcol2.xcell0.qb)={vdd} v(xmac_zero.xcol2.xcell1.q)=0 v(xmac_zero.xcol2.xcell1.qb)={vdd} v(xmac_zero.xcol2.xcell2.q)=0 v(xmac_zero.xcol2.xcell2.qb)={vdd}
.ic v(xmac_zero.xcol2.xcell3.q)=0 v(xmac_zero.xcol2.xcell3.qb)={vdd} v(xmac_zero.xcol2.xcell4.q)=0 v(xmac_zero.xcol2.xcell4.qb)={vdd} v(xmac_zero.xcol2.xcell5.q)=0 v(xmac_zero.xcol2.xcell5.qb)={vdd} v(xmac_zero.xcol2.xcell6.q)=0 v(xmac_zero.xcol2.xcell6.qb)={vdd}
.ic v(xmac_zero.xcol2.xcell7.q)=0 v(xmac_zero.xcol2.xcell7.qb)={vdd} v(xmac_zero.xcol2.xcell8.q)=0 v(xmac_zero.xcol2.xcell8.qb)={vdd} v(xmac_zero.xcol2.xcell9.q)=0 v(xmac_zero.xcol2.xcell9.qb)={vdd} v(xmac_zero.xcol2.xcell10.q)=0 v(xmac_zero.xcol2.xcell10.qb)={vdd}
.ic v(xmac_zero.xcol2.xcell11.q)=0 v(xmac_zero.xcol2.xcell11.qb)={vdd} v(xmac_zero.xcol2.xcell12.q)=0 v(xmac_zero.xcol2.xcell12.qb)={vdd} v(xmac_zero.xcol2.xcell13.q)=0 v(xmac_zero.xcol2.xcell13.qb)={vdd} v(xmac_zero.xcol2.xcell14.q)=0 v(xmac_zero.xcol2.xcell14.qb)={vdd}
.ic v(xmac_zero.xcol2.xcell15.q)=0 v(xmac_zero.xcol2.xcell15.qb)={vdd} v(xmac_zero.xol2.mem)={vdd} v(xmac_zero.xcol3.xcell0.q)=0 v(xmac_zero.xcol3.xcell0.qb)={vdd} v(xmac_zero.xcol3.xcell1.q)=0 v(xmac_zero.xcol3.xcell1.qb)={vdd} v(xmac_zero.xcol3.xcell2.q)=0
.ic v(xmac_zero.xcol3.xcell2.qb)={vdd} v(xmac_zero.xcol3.xcell3.q)=0 v(xmac_zero.xcol3.xcell3.qb)={vdd} v(xmac_zero.xcol3.xcell4.q)=0 v(xmac_zero.xcol3.xcell4.qb)={vdd} v(xmac_zero.xcol3.xcell5.q)=0 v(xmac_zero.xcol3.xcell5.qb)={vdd} v(xmac_zero.xcol3.xcell6.q)=0
.ic v(xmac_zero.xcol3.xcell6.qb)={vdd} v(xmac_zero.xcol3.xcell7.q)=0 v(xmac_zero.xcol3.xcell7.qb)={vdd} v(xmac_zero.xcol3.xcell8.q)=0 v(xmac_zero.xcol3.xcell8.qb)={vdd} v(xmac_zero.xcol3.xcell9.q)=0 v(xmac_zero.xcol3.xcell9.qb)={vdd} v(xmac_zero.xcol3.xcell10.q)=0
.ic v(xmac_zero.xcol3.xcell10.qb)={vdd} v(xmac_zero.xcol3.xcell11.q)=0 v(xmac_zero.xcol3.xcell11.qb)={vdd} v(xmac_zero.xcol3.xcell12.q)=0 v(xmac_zero.xcol3.xcell12.qb)={vdd} v(xmac_zero.xcol3.xcell13.q)=0 v(xmac_zero.xcol3.xcell13.qb)={vdd} v(xmac_zero.xcol3.xcell14.q)=0
.ic v(xmac_zero.xcol3.xcell14.qb)={vdd} v(xmac_zero.xcol3.xcell15.q)=0 v(xmac_zero.xcol3.xcell15.qb)={vdd} v(xmac_zero.xol3.mem)={vdd} v(xmac_zero.xcol4.xcell0.q)=0 v(xmac_zero.xcol4.xcell0.qb)={vdd} v(xmac_zero.xcol4.xcell1.q)=0 v(xmac_zero.xcol4.xcell1.qb)={vdd}
.ic v(xmac_zero.xcol4.xcell2.q)=0 v(xmac_zero.xcol4.xcell2.qb)={vdd} v(xmac_zero.xcol4.xcell3.q)=0 v(xmac_zero.xcol4.xcell3.qb)={vdd} v(xmac_zero.xcol4.xcell4.q)=0 v(xmac_zero.xcol4.xcell4.qb)={vdd} v(xmac_zero.xcol4.xcell5.q)=0 v(xmac_zero.xcol4.xcell5.qb)={vdd}
.ic v(xmac_zero.xcol4.xcell6.q)=0 v(xmac_zero.xcol4.xcell6.qb)={vdd} v(xmac_zero.xcol4.xcell7.q)=0 v(xmac_zero.xcol4.xcell7.qb)={vdd} v(xmac_zero.xcol4.xcell8.q)=0 v(xmac_zero.xcol4.xcell8.qb)={vdd} v(xmac_zero.xcol4.xcell9.q)=0 v(xmac_zero.xcol4.xcell9.qb)={vdd}
.ic v(xmac_zero.xcol4.xcell10.q)=0 v(xmac_zero.xcol4.xcell10.qb)={vdd} v(xmac_zero.xcol4.xcell11.q)=0 v(xmac_zero.xcol4.xcell11.qb)={vdd} v(xmac_zero.xcol4.xcell12.q)=0 v(xmac_zero.xcol4.xcell12.qb)={vdd} v(xmac_zero.xcol4.xcell13.q)=0 v(xmac_zero.xcol4.xcell13.qb)={vdd}
.ic v(xmac_zero.xcol4.xcell14.q)=0 v(xmac_zero.xcol4.xcell14.qb)={vdd} v(xmac_zero.xcol4.xcell15.q)=0 v(xmac_zero.xcol4.xcell15.qb)={vdd} v(xmac_zero.xol4.mem)={vdd} v(xmac_zero.xcol5.xcell0.q)=0 v(xmac_zero.xcol5.xcell0.qb)={vdd} v(xmac_zero.xcol5.xcell1.q)=0
.ic v(xmac_zero.xcol5.xcell1.qb)={vdd} v(xmac_zero.xcol5.xcell2.q)=0 v(xmac_zero.xcol5.xcell2.qb)={vdd} v(xmac_zero.xcol5.xcell3.q)=0 v(xmac_zero.xcol5.xcell3.qb)={vdd} v(xmac_zero.xcol5.xcell4.q)=0 v(xmac_zero.xcol5.xcell4.qb)={vdd} v(xmac_zero.xcol5.xcell5.q)=0
.ic v(xmac_zero.xcol5.xcell5.qb)={vdd} v(xmac_zero.xcol5.xcell6.q)=0 v(xmac_zero.xcol5.xcell6.qb)={vdd} v(xmac_zero.xcol5.xcell7.q)=0 v(xmac_zero.xcol5.xcell7.qb)={vdd} v(xmac_zero.xcol5.xcell8.q)=0 v(xmac_zero.xcol5.xcell8.qb)={vdd} v(xmac_zero.xcol5.xcell9.q)=0
.ic v(xmac_zero.xcol5.xcell9.qb)={vdd} v(xmac_zero.xcol5.xcell10.q)=0 v(xmac_zero.xcol5.xcell10.qb)={vdd} v(xmac_zero.xcol5.xcell11.q)=0 v(xmac_zero.xcol5.xcell11.qb)={vdd} v(xmac_zero.xcol5.xcell12.q)=0 v(xmac_zero.xcol5.xcell12.qb)={vdd} v(xmac_zero.xcol5.xcell13.q)=0
.ic v(xmac_zero.xcol5.xcell13.qb)={vdd} v(xmac_zero.xcol5.xcell14.q)=0 v(xmac_zero.xcol5.xcell14.qb)={vdd} v(xmac_zero.xcol5.xcell15.q)=0 v(xmac_zero.xcol5.xcell15.qb)={vdd} v(xmac_zero.xol5.mem)={vdd} v(xmac_zero.xcol6.xcell0.q)=0 v(xmac_zero.xcol6.xcell0.qb)={vdd}
.ic v(xmac_zero.xcol6.xcell1.q)=0 v(xmac_zero.xcol6.xcell1.qb)={vdd} v(xmac_zero.xcol6.xcell2.q)=0 v(xmac_zero.xcol6.xcell2.qb)={vdd} v(xmac_zero.xcol6.xcell3.q)=0 v(xmac_zero.xcol6.xcell3.qb)={vdd} v(xmac_zero.xcol6.xcell4.q)=0 v(xmac_zero.xcol6.xcell4.qb)={vdd}
.ic v(xmac_zero.xcol6.xcell5.q)=0 v(xmac_zero.xcol6.xcell5.qb)={vdd} v(xmac_zero.xcol6.xcell6.q)=0 v(xmac_zero.xcol6.xcell6.qb)={vdd} v(xmac_zero.xcol6.xcell7.q)=0 v(xmac_zero.xcol6.xcell7.qb)={vdd} v(xmac_zero.xcol6.xcell8.q)=0 v(xmac_zero.xcol6.xcell8.qb)={vdd}
.ic v(xmac_zero.xcol6.xcell9.q)=0 v(xmac_zero.xcol6.xcell9.qb)={vdd} v(xmac_zero.xcol6.xcell10.q)=0 v(xmac_zero.xcol6.xcell10.qb)={vdd} v(xmac_zero.xcol6.xcell11.q)=0 v(xmac_zero.xcol6.xcell11.qb)={vdd} v(xmac_zero.xcol6.xcell12.q)=0 v(xmac_zero.xcol6.xcell12.qb)={vdd}
.ic v(xmac_zero.xcol6.xcell13.q)=0 v(xmac_zero.xcol6.xcell13.qb)={vdd} v(xmac_zero.xcol6.xcell14.q)=0 v(xmac_zero.xcol6.xcell14.qb)={vdd} v(xmac_zero.xcol6.xcell15.q)=0 v(xmac_zero.xcol6.xcell15.qb)={vdd} v(xmac_zero.xol6.mem)={vdd} v(xmac_zero.xcol7.xcell0.q)=0
.ic v(xmac_zero.xcol7.xcell0.qb)={vdd} v(xmac_zero.xcol7.xcell1.q)=0 v(xmac_zero.xcol7.xcell1.qb)={vdd} v(xmac_zero.xcol7.xcell2.q)=0 v(xmac_zero.xcol7.xcell2.qb)={vdd} v(xmac_zero.xcol7.xcell3.q)=0 v(xmac_zero.xcol7.xcell3.qb)={vdd} v(xmac_zero.xcol7.xcell4.q)=0
.ic v(xmac_zero.xcol7.xcell4.qb)={vdd} v(xmac_zero.xcol7.xcell5.q)=0 v(xmac_zero.xcol7.xcell5.qb)={vdd} v(xmac_zero.xcol7.xcell6.q)=0 v(xmac_zero.xcol7.xcell6.qb)={vdd} v(xmac_zero.xcol7.xcell7.q)=0 v(xmac_zero.xcol7.xcell7.qb)={vdd} v(xmac_zero.xcol7.xcell8.q)=0
.ic v(xmac_zero.xcol7.xcell8.qb)={vdd} v(xmac_zero.xcol7.xcell9.q)=0 v(xmac_zero.xcol7.xcell9.qb)={vdd} v(xmac_zero.xcol7.xcell10.q)=0 v(xmac_zero.xcol7.xcell10.qb)={vdd} v(xmac_zero.xcol7.xcell11.q)=0 v(xmac_zero.xcol7.xcell11.qb)={vdd} v(xmac_zero.xcol7.xcell12.q)=0
.ic v(xmac_zero.xcol7.xcell12.qb)={vdd} v(xmac_zero.xcol7.xcell13.q)=0 v(xmac_zero.xcol7.xcell13.qb)={vdd} v(xmac_zero.xcol7.xcell14.q)=0 v(xmac_zero.xcol7.xcell14.qb)={vdd} v(xmac_zero.xcol7.xcell15.q)=0 v(xmac_zero.xcol7.xcell15.qb)={vdd} v(xmac_zero.xol7.mem)={vdd}
.ic v(xmac_zero.xcol8.xcell0.q)=0 v(xmac_zero.xcol8.xcell0.qb)={vdd} v(xmac_zero.xcol8.xcell1.q)=0 v(xmac_zero.xcol8.xcell1.qb)={vdd} v(xmac_zero.xcol8.xcell2.q)=0 v(xmac_zero.xcol8.xcell2.qb)={vdd} v(xmac_zero.xcol8.xcell3.q)=0 v(xmac_zero.xcol8.xcell3.qb)={vdd}
.ic v(xmac_zero.xcol8.xcell4.q)=0 v(xmac_zero.xcol8.xcell4.qb)={vdd} v(xmac_zero.xcol8.xcell5.q)=0 v(xmac_zero.xcol8.xcell5.qb)={vdd} v(xmac_zero.xcol8.xcell6.q)=0 v(xmac_zero.xcol8.xcell6.qb)={vdd} v(xmac_zero.xcol8.xcell7.q)=0 v(xmac_zero.xcol8.xcell7.qb)={vdd}
.ic v(xmac_zero.xcol8.xcell8.q)=0 v(xmac_zero.xcol8.xcell8.qb)={vdd} v(xmac_zero.xcol8.xcell9.q)=0 v(xmac_zero.xcol8.xcell9.qb)={vdd} v(xmac_zero.xcol8.xcell10.q)=0 v(xmac_zero.xcol8.xcell10.qb)={vdd} v(xmac_zero.xcol8.xcell11.q)=0 v(xmac_zero.xcol8.xcell11.qb)={vdd}
.ic v(xmac_zero.xcol8.xcell12.q)=0 v(xmac_zero.xcol8.xcell12.qb)={vdd} v(xmac_zero.xcol8.xcell13.q)=0 v(xmac_zero.xcol8.xcell13.qb)={vdd} v(xmac_zero.xcol8.xcell14.q)=0 v(xmac_zero.xcol8.xcell14.qb)={vdd} v(xmac_zero.xcol8.xcell15.q)=0 v(xmac_zero.xcol8.xcell15.qb)={vdd}
.ic v(xmac_zero.xol8.mem)={vdd} v(xmac_zero.xcol9.xcell0.q)=0 v(xmac_zero.xcol9.xcell0.qb)={vdd} v(xmac_zero.xcol9.xcell1.q)=0 v(xmac_zero.xcol9.xcell1.qb)={vdd} v(xmac_zero.xcol9.xcell2.q)=0 v(xmac_zero.xcol9.xcell2.qb)={vdd} v(xmac_zero.xcol9.xcell3.q)=0
.ic v(xmac_zero.xcol9.xcell3.qb)={vdd} v(xmac_zero.xcol9.xcell4.q)=0 v(xmac_zero.xcol9.xcell4.qb)={vdd} v(xmac_zero.xcol9.xcell5.q)=0 v(xmac_zero.xcol9.xcell5.qb)={vdd} v(xmac_zero.xcol9.xcell6.q)=0 v(xmac_zero.xcol9.xcell6.qb)={vdd} v(xmac_zero.xcol9.xcell7.q)=0
.ic v(xmac_zero.xcol9.xcell7.qb)={vdd} v(xmac_zero.xcol9.xcell8.q)=0 v(xmac_zero.xcol9.xcell8.qb)={vdd} v(xmac_zero.xcol9.xcell9.q)=0 v(xmac_zero.xcol9.xcell9.qb)={vdd} v(xmac_zero.xcol9.xcell10.q)=0 v(xmac_zero.xcol9.xcell10.qb)={vdd} v(xmac_zero.xcol9.xcell11.q)=0
.ic v(xmac_zero.xcol9.xcell11.qb)={vdd} v(xmac_zero.xcol9.xcell12.q)=0 v(xmac_zero.xcol9.xcell12.qb)={vdd} v(xmac_zero.xcol9.xcell13.q)=0 v(xmac_zero.xcol9.xcell13.qb)={vdd} v(xmac_zero.xcol9.xcell14.q)=0 v(xmac_zero.xcol9.xcell14.qb)={vdd} v(xmac_zero.xcol9.xcell15.q)=0
.ic v(xmac_zero.xcol9.xcell15.qb)={vdd} v(xmac_zero.xol9.mem)={vdd} v(xmac_zero.xcol10.xcell0.q)=0 v(xmac_zero.xcol10.xcell0.qb)={vdd} v(xmac_zero.xcol10.xcell1.q)=0 v(xmac_zero.xcol10.xcell1.qb)={vdd} v(xmac_zero.xcol10.xcell2.q)=0 v(xmac_zero.xcol10.xcell2.qb)={vdd}
.ic v(xmac_zero.xcol10.xcell3.q)=0 v(xmac_zero.xcol10.xcell3.qb)={vdd} v(xmac_zero.xcol10.xcell4.q)=0 v(xmac_zero.xcol10.xcell4.qb)={vdd} v(xmac_zero.xcol10.xcell5.q)=0 v(xmac_zero.xcol10.xcell5.qb)={vdd} v(xmac_zero.xcol10.xcell6.q)=0 v(xmac_zero.xcol10.xcell6.qb)={vdd}
.ic v(xmac_zero.xcol10.xcell7.q)=0 v(xmac_zero.xcol10.xcell7.qb)={vdd} v(xmac_zero.xcol10.xcell8.q)=0 v(xmac_zero.xcol10.xcell8.qb)={vdd} v(xmac_zero.xcol10.xcell9.q)=0 v(xmac_zero.xcol10.xcell9.qb)={vdd} v(xmac_zero.xcol10.xcell10.q)=0 v(xmac_zero.xcol10.xcell10.qb)={vdd}
.ic v(xmac_zero.xcol10.xcell11.q)=0 v(xmac_zero.xcol10.xcell11.qb)={vdd} v(xmac_zero.xcol10.xcell12.q)=0 v(xmac_zero.xcol10.xcell12.qb)={vdd} v(xmac_zero.xcol10.xcell13.q)=0 v(xmac_zero.xcol10.xcell13.qb)={vdd} v(xmac_zero.xcol10.xcell14.q)=0 v(xmac_zero.xcol10.xcell14.qb)={vdd}
.ic v(xmac_zero.xcol10.xcell15.q)=0 v(xmac_zero.xcol10.xcell15.qb)={vdd} v(xmac_zero.xol10.mem)={vdd} v(xmac_zero.xcol11.xcell0.q)=0 v(xmac_zero.xcol11.xcell0.qb)={vdd} v(xmac_zero.xcol11.xcell1.q)=0 v(xmac_zero.xcol11.xcell1.qb)={vdd} v(xmac_zero.xcol11.xcell2.q)=0
.ic v(xmac_zero.xcol11.xcell2.qb)={vdd} v(xmac_zero.xcol11.xcell3.q)=0 v(xmac_zero.xcol11.xcell3.qb)={vdd} v(xmac_zero.xcol11.xcell4.q)=0 v(xmac_zero.xcol11.xcell4.qb)={vdd} v(xmac_zero.xcol11.xcell5.q)=0 v(xmac_zero.xcol11.xcell5.qb)={vdd} v(xmac_zero.xcol11.xcell6.q)=0
.ic v(xmac_zero.xcol11.xcell6.qb)={vdd} v(xmac_zero.xcol11.xcell7.q)=0 v(xmac_zero.xcol11.xcell7.qb)={vdd} v(xmac_zero.xcol11.xcell8.q)=0 v(xmac_zero.xcol11.xcell8.qb)={vdd} v(xmac_zero.xcol11.xcell9.q)=0 v(xmac_zero.xcol11.xcell9.qb)={vdd} v(xmac_zero.xcol11.xcell10.q)=0
.ic v(xmac_zero.xcol11.xcell10.qb)={vdd} v(xmac_zero.xcol11.xcell11.q)=0 v(xmac_zero.xcol11.xcell11.qb)={vdd} v(xmac_zero.xcol11.xcell12.q)=0 v(xmac_zero.xcol11.xcell12.qb)={vdd} v(xmac_zero.xcol11.xcell13.q)=0 v(xmac_zero.xcol11.xcell13.qb)={vdd} v(xmac_zero.xcol11.xcell14.q)=0
.ic v(xmac_zero.xcol11.xcell14.qb)={vdd} v(xmac_zero.xcol11.xcell15.q)=0 v(xmac_zero.xcol11.xcell15.qb)={vdd} v(xmac_zero.xol11.mem)={vdd} v(xmac_zero.xcol12.xcell0.q)=0 v(xmac_zero.xcol12.xcell0.qb)={vdd} v(xmac_zero.xcol12.xcell1.q)=0 v(xmac_zero.xcol12.xcell1.qb)={vdd}
.ic v(xmac_zero.xcol12.xcell2.q)=0 v(xmac_zero.xcol12.xcell2.qb)={vdd} v(xmac_zero.xcol12.xcell3.q)=0 v(xmac_zero.xcol12.xcell3.qb)={vdd} v(xmac_zero.xcol12.xcell4.q)=0 v(xmac_zero.xcol12.xcell4.qb)={vdd} v(xmac_zero.xcol12.xcell5.q)=0 v(xmac_zero.xcol12.xcell5.qb)={vdd}
.ic v(xmac_zero.xcol12.xcell6.q)=0 v(xmac_zero.xcol12.xcell6.qb)={vdd} v(xmac_zero.xcol12.xcell7.q)=0 v(xmac_zero.xcol12.xcell7.qb)={vdd} v(xmac_zero.xcol12.xcell8.q)=0 v(xmac_zero.xcol12.xcell8.qb)={vdd} v(xmac_zero.xcol12.xcell9.q)=0 v(xmac_zero.xcol12.xcell9.qb)={vdd}
.ic v(xmac_zero.xcol12.xcell10.q)=0 v(xmac_zero.xcol12.xcell10.qb)={vdd} v(xmac_zero.xcol12.xcell11.q)=0 v(xmac_zero.xcol12.xcell11.qb)={vdd} v(xmac_zero.xcol12.xcell12.q)=0 v(xmac_zero.xcol12.xcell12.qb)={vdd} v(xmac_zero.xcol12.xcell13.q)=0 v(xmac_zero.xcol12.xcell13.qb)={vdd}
.ic v(xmac_zero.xcol12.xcell14.q)=0 v(xmac_zero.xcol12.xcell14.qb)={vdd} v(xmac_zero.xcol12.xcell15.q)=0 v(xmac_zero.xcol12.xcell15.qb)={vdd} v(xmac_zero.xol12.mem)={vdd} v(xmac_zero.xcol13.xcell0.q)=0 v(xmac_zero.xcol13.xcell0.qb)={vdd} v(xmac_zero.xcol13.xcell1.q)=0
.ic v(xmac_zero.xcol13.xcell1.qb)={vdd} v(xmac_zero.xcol13.xcell2.q)=0 v(xmac_zero.xcol13.xcell2.qb)={vdd} v(xmac_zero.xcol13.xcell3.q)=0 v(xmac_zero.xcol13.xcell3.qb)={vdd} v(xmac_zero.xcol13.xcell4.q)=0 v(xmac_zero.xcol13.xcell4.qb)={vdd} v(xmac_zero.xcol13.xcell5.q)=0
.ic v(xmac_zero.xcol13.xcell5.qb)={vdd} v(xmac_zero.xcol13.xcell6.q)=0 v(xmac_zero.xcol13.xcell6.qb)={vdd} v(xmac_zero.xcol13.xcell7.q)=0 v(xmac_zero.xcol13.xcell7.qb)={vdd} v(xmac_zero.xcol13.xcell8.q)=0 v(xmac_zero.xcol13.xcell8.qb)={vdd} v(xmac_zero.xcol13.xcell9.q)=0
.ic v(xmac_zero.xcol13.xcell9.qb)={vdd} v(xmac_zero.xcol13.xcell10.q)=0 v(xmac_zero.xcol13.xcell10.qb)={vdd} v(xmac_zero.xcol13.xcell11.q)=0 v(xmac_zero.xcol13.xcell11.qb)={vdd} v(xmac_zero.xcol13.xcell12.q)=0 v(xmac_zero.xcol13.xcell12.qb)={vdd} v(xmac_zero.xcol13.xcell13.q)=0
.ic v(xmac_zero.xcol13.xcell13.qb)={vdd} v(xmac_zero.xcol13.xcell14.q)=0 v(xmac_zero.xcol13.xcell14.qb)={vdd} v(xmac_zero.xcol13.xcell15.q)=0 v(xmac_zero.xcol13.xcell15.qb)={vdd} v(xmac_zero.xol13.mem)={vdd} v(xmac_zero.xcol14.xcell0.q)=0 v(xmac_zero.xcol14.xcell0.qb)={vdd}
.ic v(xmac_zero.xcol14.xcell1.q)=0 v(xmac_zero.xcol14.xcell1.qb)={vdd} v(xmac_zero.xcol14.xcell2.q)=0 v(xmac_zero.xcol14.xcell2.qb)={vdd} v(xmac_zero.xcol14.xcell3.q)=0 v(xmac_zero.xcol14.xcell3.qb)={vdd} v(xmac_zero.xcol14.xcell4.q)=0 v(xmac_zero.xcol14.xcell4.qb)={vdd}
.ic v(xmac_zero.xcol14.xcell5.q)=0 v(xmac_zero.xcol14.xcell5.qb)={vdd} v(xmac_zero.xcol14.xcell6.q)=0 v(xmac_zero.xcol14.xcell6.qb)={vdd} v(xmac_zero.xcol14.xcell7.q)=0 v(xmac_zero.xcol14.xcell7.qb)={vdd} v(xmac_zero.xcol14.xcell8.q)=0 v(xmac_zero.xcol14.xcell8.qb)={vdd}
.ic v(xmac_zero.xcol14.xcell9.q)=0 v(xmac_zero.xcol14.xcell9.qb)={vdd} v(xmac_zero.xcol14.xcell10.q)=0 v(xmac_zero.xcol14.xcell10.qb)={vdd} v(xmac_zero.xcol14.xcell11.q)=0 v(xmac_zero.xcol14.xcell11.qb)={vdd} v(xmac_zero.xcol14.xcell12.q)=0 v(xmac_zero.xcol14.xcell12.qb)={vdd}
.ic v(xmac_zero.xcol14.xcell13.q)=0 v(xmac_zero.xcol14.xcell13.qb)={vdd} v(xmac_zero.xcol14.xcell14.q)=0 v(xmac_zero.xcol14.xcell14.qb)={vdd} v(xmac_zero.xcol14.xcell15.q)=0 v(xmac_zero.xcol14.xcell15.qb)={vdd} v(xmac_zero.xol14.mem)={vdd} v(xmac_zero.xcol15.xcell0.q)=0
.ic v(xmac_zero.xcol15.xcell0.qb)={vdd} v(xmac_zero.xcol15.xcell1.q)=0 v(xmac_zero.xcol15.xcell1.qb)={vdd} v(xmac_zero.xcol15.xcell2.q)=0 v(xmac_zero.xcol15.xcell2.qb)={vdd} v(xmac_zero.xcol15.xcell3.q)=0 v(xmac_zero.xcol15.xcell3.qb)={vdd} v(xmac_zero.xcol15.xcell4.q)=0
.ic v(xmac_zero.xcol15.xcell4.qb)={vdd} v(xmac_zero.xcol15.xcell5.q)=0 v(xmac_zero.xcol15.xcell5.qb)={vdd} v(xmac_zero.xcol15.xcell6.q)=0 v(xmac_zero.xcol15.xcell6.qb)={vdd} v(xmac_zero.xcol15.xcell7.q)=0 v(xmac_zero.xcol15.xcell7.qb)={vdd} v(xmac_zero.xcol15.xcell8.q)=0
.ic v(xmac_zero.xcol15.xcell8.qb)={vdd} v(xmac_zero.xcol15.xcell9.q)=0 v(xmac_zero.xcol15.xcell9.qb)={vdd} v(xmac_zero.xcol15.xcell10.q)=0 v(xmac_zero.xcol15.xcell10.qb)={vdd} v(xmac_zero.xcol15.xcell11.q)=0 v(xmac_zero.xcol15.xcell11.qb)={vdd} v(xmac_zero.xcol15.xcell12.q)=0
.ic v(xmac_zero.xcol15.xcell12.qb)={vdd} v(xmac_zero.xcol15.xcell13.q)=0 v(xmac_zero.xcol15.xcell13.qb)={vdd} v(xmac_zero.xcol15.xcell14.q)=0 v(xmac_zero.xcol15.xcell14.qb)={vdd} v(xmac_zero.xcol15.xcell15.q)=0 v(xmac_zero.xcol15.xcell15.qb)={vdd} v(xmac_zero.xol15.mem)={vdd}

* MACRO _ONE
vvdd_array_one vdd_array_one 0 pwl(0.0000n {vdd})
vvdd_row_one vdd_row_one 0 pwl(0.0000n {vdd})
vvdd_write_one vdd_write_one 0 pwl(0.0000n {vdd})
vvdd_out_one vdd_out_one 0 pwl(0.0000n {vdd})
vvdd_line_one vdd_line_one 0 pwl(0.0000n {vdd})
xmac_one clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q_one0 q_one1 q_one2 q_one3 q_one4 q_one5 q_one6 q_one7 q_one8 q_one9 q_one10 q_one11 q_one12 q_one13 q_one14 q_one15
+ rwle rwlh wwle pche dae qle wde vdd_array_one vdd_row_one vdd_write_one vdd_out_one vdd_line_one 0 tusvel
xql_one0 ql_one0 q_one0 vdd_bench 0 sg13g2_buf_1
xcq_one0 q_one0 0 cparasitic c=10f
xql_one1 ql_one1 q_one1 vdd_bench 0 sg13g2_buf_1
xcq_one1 q_one1 0 cparasitic c=10f
xql_one2 ql_one2 q_one2 vdd_bench 0 sg13g2_buf_1
xcq_one2 q_one2 0 cparasitic c=10f
xql_one3 ql_one3 q_one3 vdd_bench 0 sg13g2_buf_1
xcq_one3 q_one3 0 cparasitic c=10f
xql_one4 ql_one4 q_one4 vdd_bench 0 sg13g2_buf_1
xcq_one4 q_one4 0 cparasitic c=10f
xql_one5 ql_one5 q_one5 vdd_bench 0 sg13g2_buf_1
xcq_one5 q_one5 0 cparasitic c=10f
xql_one6 ql_one6 q_one6 vdd_bench 0 sg13g2_buf_1
xcq_one6 q_one6 0 cparasitic c=10f
xql_one7 ql_one7 q_one7 vdd_bench 0 sg13g2_buf_1
xcq_one7 q_one7 0 cparasitic c=10f
xql_one8 ql_one8 q_one8 vdd_bench 0 sg13g2_buf_1
xcq_one8 q_one8 0 cparasitic c=10f
xql_one9 ql_one9 q_one9 vdd_bench 0 sg13g2_buf_1
xcq_one9 q_one9 0 cparasitic c=10f
xql_one10 ql_one10 q_one10 vdd_bench 0 sg13g2_buf_1
xcq_one10 q_one10 0 cparasitic c=10f
xql_one11 ql_one11 q_one11 vdd_bench 0 sg13g2_buf_1
xcq_one11 q_one11 0 cparasitic c=10f
xql_one12 ql_one12 q_one12 vdd_bench 0 sg13g2_buf_1
xcq_one12 q_one12 0 cparasitic c=10f
xql_one13 ql_one13 q_one13 vdd_bench 0 sg13g2_buf_1
xcq_one13 q_one13 0 cparasitic c=10f
xql_one14 ql_one14 q_one14 vdd_bench 0 sg13g2_buf_1
xcq_one14 q_one14 0 cparasitic c=10f
xql_one15 ql_one15 q_one15 vdd_bench 0 sg13g2_buf_1
xcq_one15 q_one15 0 cparasitic c=10f
.ic v(xmac_one.xcol0.xcell0.q)={vdd} v(xmac_one.xcol0.xcell0.qb)=0 v(xmac_one.xcol0.xcell1.q)={vdd} v(xmac_one.xcol0.xcell1.qb)=0 v(xmac_one.xcol0.xcell2.q)={vdd} v(xmac_one.xcol0.xcell2.qb)=0 v(xmac_one.xcol0.xcell3.q)={vdd} v(xmac_one.xcol0.xcell3.qb)=0
.ic v(xmac_one.xcol0.xcell4.q)={vdd} v(xmac_one.xcol0.xcell4.qb)=0 v(xmac_one.xcol0.xcell5.q)={vdd} v(xmac_one.xcol0.xcell5.qb)=0 v(xmac_one.xcol0.xcell6.q)={vdd} v(xmac_one.xcol0.xcell6.qb)=0 v(xmac_one.xcol0.xcell7.q)={vdd} v(xmac_one.xcol0.xcell7.qb)=0
.ic v(xmac_one.xcol0.xcell8.q)={vdd} v(xmac_one.xcol0.xcell8.qb)=0 v(xmac_one.xcol0.xcell9.q)={vdd} v(xmac_one.xcol0.xcell9.qb)=0 v(xmac_one.xcol0.xcell10.q)={vdd} v(xmac_one.xcol0.xcell10.qb)=0 v(xmac_one.xcol0.xcell11.q)={vdd} v(xmac_one.xcol0.xcell11.qb)=0
.ic v(xmac_one.xcol0.xcell12.q)={vdd} v(xmac_one.xcol0.xcell12.qb)=0 v(xmac_one.xcol0.xcell13.q)={vdd} v(xmac_one.xcol0.xcell13.qb)=0 v(xmac_one.xcol0.xcell14.q)={vdd} v(xmac_one.xcol0.xcell14.qb)=0 v(xmac_one.xcol0.xcell15.q)={vdd} v(xmac_one.xcol0.xcell15.qb)=0
.ic v(xmac_one.xol0.mem)={vdd} v(xmac_one.xcol1.xcell0.q)={vdd} v(xmac_one.xcol1.xcell0.qb)=0 v(xmac_one.xcol1.xcell1.q)={vdd} v(xmac_one.xcol1.xcell1.qb)=0 v(xmac_one.xcol1.xcell2.q)={vdd} v(xmac_one.xcol1.xcell2.qb)=0 v(xmac_one.xcol1.xcell3.q)={vdd}
.ic v(xmac_one.xcol1.xcell3.qb)=0 v(xmac_one.xcol1.xcell4.q)={vdd} v(xmac_one.xcol1.xcell4.qb)=0 v(xmac_one.xcol1.xcell5.q)={vdd} v(xmac_one.xcol1.xcell5.qb)=0 v(xmac_one.xcol1.xcell6.q)={vdd} v(xmac_one.xcol1.xcell6.qb)=0 v(xmac_one.xcol1.xcell7.q)={vdd}
.ic v(xmac_one.xcol1.xcell7.qb)=0 v(xmac_one.xcol1.xcell8.q)={vdd} v(xmac_one.xcol1.xcell8.qb)=0 v(xmac_one.xcol1.xcell9.q)={vdd} v(xmac_one.xcol1.xcell9.qb)=0 v(xmac_one.xcol1.xcell10.q)={vdd} v(xmac_one.xcol1.xcell10.qb)=0 v(xmac_one.xcol1.xcell11.q)={vdd}
.ic v(xmac_one.xcol1.xcell11.qb)=0 v(xmac_one.xcol1.xcell12.q)={vdd} v(xmac_one.xcol1.xcell12.qb)=0 v(xmac_one.xcol1.xcell13.q)={vdd} v(xmac_one.xcol1.xcell13.qb)=0 v(xmac_one.xcol1.xcell14.q)={vdd} v(xmac_one.xcol1.xcell14.qb)=0 v(xmac_one.xcol1.xcell15.q)={vdd}
.ic v(xmac_one.xcol1.xcell15.qb)=0 v(xmac_one.xol1.mem)={vdd} v(xmac_one.xcol2.xcell0.q)={vdd} v(xmac_one.xcol2.xcell0.qb)=0 v(xmac_one.xcol2.xcell1.q)={vdd} v(xmac_one.xcol2.xcell1.qb)=0 v(xmac_one.xcol2.xcell2.q)={vdd} v(xmac_one.xcol2.xcell2.qb)=0
.ic v(xmac_one.xcol2.xcell3.q)={vdd} v(xmac_one.xcol2.xcell3.qb)=0 v(xmac_one.xcol2.xcell4.q)={vdd} v(xmac_one.xcol2.xcell4.qb)=0 v(xmac_one.xcol2.xcell5.q)={vdd} v(xmac_one.xcol2.xcell5.qb)=0 v(xmac_one.xcol2.xcell6.q)={vdd} v(xmac_one.xcol2.xcell6.qb)=0
.ic v(xmac_one.xcol2.xcell7.q)={vdd} v(xmac_one.xcol2.xcell7.qb)=0 v(xmac_one.xcol2.xcell8.q)={vdd} v(xmac_one.xcol2.xcell8.qb)=0 v(xmac_one.xcol2.xcell9.q)={vdd} v(xmac_one.xcol2.xcell9.qb)=0 v(xmac_one.xcol2.xcell10.q)={vdd} v(xmac_one.xcol2.xcell10.qb)=0
.ic v(xmac_one.xcol2.xcell11.q)={vdd} v(xmac_one.xcol2.xcell11.qb)=0 v(xmac_one.xcol2.xcell12.q)={vdd} v(xmac_one.xcol2.xcell12.qb)=0 v(xmac_one.xcol2.xcell13.q)={vdd} v(xmac_one.xcol2.xcell13.qb)=0 v(xmac_one.xcol2.xcell14.q)={vdd} v(xmac_one.xcol2.xcell14.qb)=0
.ic v(xmac_one.xcol2.xcell15.q)={vdd} v(xmac_one.xcol2.xcell15.qb)=0 v(xmac_one.xol2.mem)={vdd} v(xmac_one.xcol3.xcell0.q)={vdd} v(xmac_one.xcol3.xcell0.qb)=0 v(xmac_one.xcol3.xcell1.q)={vdd} v(xmac_one.xcol3.xcell1.qb)=0 v(xmac_one.xcol3.xcell2.q)={vdd}
.ic v(xmac_one.xcol3.xcell2.qb)=0 v(xmac_one.xcol3.xcell3.q)={vdd} v(xmac_one.xcol3.xcell3.qb)=0 v(xmac_one.xcol3.xcell4.q)={vdd} v(xmac_one.xcol3.xcell4.qb)=0 v(xmac_one.xcol3.xcell5.q)={vdd} v(xmac_one.xcol3.xcell5.qb)=0 v(xmac_one.xcol3.xcell6.q)={vdd}
.ic v(xmac_one.xcol3.xcell6.qb)=0 v(xmac_one.xcol3.xcell7.q)={vdd} v(xmac_one.xcol3.xcell7.qb)=0 v(xmac_one.xcol3.xcell8.q)={vdd} v(xmac_one.xcol3.xcell8.qb)=0 v(xmac_one.xcol3.xcell9.q)={vdd} v(xmac_one.xcol3.xcell9.qb)=0 v(xmac_one.xcol3.xcell10.q)={vdd}
.ic v(xmac_one.xcol3.xcell10.qb)=0 v(xmac_one.xcol3.xcell11.q)={vdd} v(xmac_one.xcol3.xcell11.qb)=0 v(xmac_one.xcol3.xcell12.q)={vdd} v(xmac_one.xcol3.xcell12.qb)=0 v(xmac_one.xcol3.xcell13.q)={vdd} v(xmac_one.xcol3.xcell13.qb)=0 v(xmac_one.xcol3.xcell14.q)={vdd}
.ic v(xmac_one.xcol3.xcell14.qb)=0 v(xmac_one.xcol3.xcell15.q)={vdd} v(xmac_one.xcol3.xcell15.qb)=0 v(xmac_one.xol3.mem)={vdd} v(xmac_one.xcol4.xcell0.q)={vdd} v(xmac_one.xcol4.xcell0.qb)=0 v(xmac_one.xcol4.xcell1.q)={vdd} v(xmac_one.xcol4.xcell1.qb)=0
.ic v(xmac_one.xcol4.xcell2.q)={vdd} v(xmac_one.xcol4.xcell2.qb)=0 v(xmac_one.xcol4.xcell3.q)={vdd} v(xmac_one.xcol4.xcell3.qb)=0 v(xmac_one.xcol4.xcell4.q)={vdd} v(xmac_one.xcol4.xcell4.qb)=0 v(xmac_one.xcol4.xcell5.q)={vdd} v(xmac_one.xcol4.xcell5.qb)=0
.ic v(xmac_one.xcol4.xcell6.q)={vdd} v(xmac_one.xcol4.xcell6.qb)=0 v(xmac_one.xcol4.xcell7.q)={vdd} v(xmac_one.xcol4.xcell7.qb)=0 v(xmac_one.xcol4.xcell8.q)={vdd} v(xmac_one.xcol4.xcell8.qb)=0 v(xmac_one.xcol4.xcell9.q)={vdd} v(xmac_one.xcol4.xcell9.qb)=0
.ic v(xmac_one.xcol4.xcell10.q)={vdd} v(xmac_one.xcol4.xcell10.qb)=0 v(xmac_one.xcol4.xcell11.q)={vdd} v(xmac_one.xcol4.xcell11.qb)=0 v(xmac_one.xcol4.xcell12.q)={vdd} v(xmac_one.xcol4.xcell12.qb)=0 v(xmac_one.xcol4.xcell13.q)={vdd} v(xmac_one.xcol4.xcell13.qb)=0
.ic v(xmac_one.xcol4.xcell14.q)={vdd} v(xmac_one.xcol4.xcell14.qb)=0 v(xmac_one.xcol4.xcell15.q)={vdd} v(xmac_one.xcol4.xcell15.qb)=0 v(xmac_one.xol4.mem)={vdd} v(xmac_one.xcol5.xcell0.q)={vdd} v(xmac_one.xcol5.xcell0.qb)=0 v(xmac_one.xcol5.xcell1.q)={vdd}
.ic v(xmac_one.xcol5.xcell1.qb)=0 v(xmac_one.xcol5.xcell2.q)={vdd} v(xmac_one.xcol5.xcell2.qb)=0 v(xmac_one.xcol5.xcell3.q)={vdd} v(xmac_one.xcol5.xcell3.qb)=0 v(xmac_one.xcol5.xcell4.q)={vdd} v(xmac_one.xcol5.xcell4.qb)=0 v(xmac_one.xcol5.xcell5.q)={vdd}
.ic v(xmac_one.xcol5.xcell5.qb)=0 v(xmac_one.xcol5.xcell6.q)={vdd} v(xmac_one.xcol5.xcell6.qb)=0 v(xmac_one.xcol5.xcell7.q)={vdd} v(xmac_one.xcol5.xcell7.qb)=0 v(xmac_one.xcol5.xcell8.q)={vdd} v(xmac_one.xcol5.xcell8.qb)=0 v(xmac_one.xcol5.xcell9.q)={vdd}
.ic v(xmac_one.xcol5.xcell9.qb)=0 v(xmac_one.xcol5.xcell10.q)={vdd} v(xmac_one.xcol5.xcell10.qb)=0 v(xmac_one.xcol5.xcell11.q)={vdd} v(xmac_one.xcol5.xcell11.qb)=0 v(xmac_one.xcol5.xcell12.q)={vdd} v(xmac_one.xcol5.xcell12.qb)=0 v(xmac_one.xcol5.xcell13.q)={vdd}
.ic v(xmac_one.xcol5.xcell13.qb)=0 v(xmac_one.xcol5.xcell14.q)={vdd} v(xmac_one.xcol5.xcell14.qb)=0 v(xmac_one.xcol5.xcell15.q)={vdd} v(xmac_one.xcol5.xcell15.qb)=0 v(xmac_one.xol5.mem)={vdd} v(xmac_one.xcol6.xcell0.q)={vdd} v(xmac_one.xcol6.xcell0.qb)=0
.ic v(xmac_one.xcol6.xcell1.q)={vdd} v(xmac_one.xcol6.xcell1.qb)=0 v(xmac_one.xcol6.xcell2.q)={vdd} v(xmac_one.xcol6.xcell2.qb)=0 v(xmac_one.xcol6.xcell3.q)={vdd} v(xmac_one.xcol6.xcell3.qb)=0 v(xmac_one.xcol6.xcell4.q)={vdd} v(xmac_one.xcol6.xcell4.qb)=0
.ic v(xmac_one.xcol6.xcell5.q)={vdd} v(xmac_one.xcol6.xcell5.qb)=0 v(xmac_one.xcol6.xcell6.q)={vdd} v(xmac_one.xcol6.xcell6.qb)=0 v(xmac_one.xcol6.xcell7.q)={vdd} v(xmac_one.xcol6.xcell7.qb)=0 v(xmac_one.xcol6.xcell8.q)={vdd} v(xmac_one.xcol6.xcell8.qb)=0
.ic v(xmac_one.xcol6.xcell9.q)={vdd} v(xmac_one.xcol6.xcell9.qb)=0 v(xmac_one.xcol6.xcell10.q)={vdd} v(xmac_one.xcol6.xcell10.qb)=0 v(xmac_one.xcol6.xcell11.q)={vdd} v(xmac_one.xcol6.xcell11.qb)=0 v(xmac_one.xcol6.xcell12.q)={vdd} v(xmac_one.xcol6.xcell12.qb)=0
.ic v(xmac_one.xcol6.xcell13.q)={vdd} v(xmac_one.xcol6.xcell13.qb)=0 v(xmac_one.xcol6.xcell14.q)={vdd} v(xmac_one.xcol6.xcell14.qb)=0 v(xmac_one.xcol6.xcell15.q)={vdd} v(xmac_one.xcol6.xcell15.qb)=0 v(xmac_one.xol6.mem)={vdd} v(xmac_one.xcol7.xcell0.q)={vdd}
.ic v(xmac_one.xcol7.xcell0.qb)=0 v(xmac_one.xcol7.xcell1.q)={vdd} v(xmac_one.xcol7.xcell1.qb)=0 v(xmac_one.xcol7.xcell2.q)={vdd} v(xmac_one.xcol7.xcell2.qb)=0 v(xmac_one.xcol7.xcell3.q)={vdd} v(xmac_one.xcol7.xcell3.qb)=0 v(xmac_one.xcol7.xcell4.q)={vdd}
.ic v(xmac_one.xcol7.xcell4.qb)=0 v(xmac_one.xcol7.xcell5.q)={vdd} v(xmac_one.xcol7.xcell5.qb)=0 v(xmac_one.xcol7.xcell6.q)={vdd} v(xmac_one.xcol7.xcell6.qb)=0 v(xmac_one.xcol7.xcell7.q)={vdd} v(xmac_one.xcol7.xcell7.qb)=0 v(xmac_one.xcol7.xcell8.q)={vdd}
.ic v(xmac_one.xcol7.xcell8.qb)=0 v(xmac_one.xcol7.xcell9.q)={vdd} v(xmac_one.xcol7.xcell9.qb)=0 v(xmac_one.xcol7.xcell10.q)={vdd} v(xmac_one.xcol7.xcell10.qb)=0 v(xmac_one.xcol7.xcell11.q)={vdd} v(xmac_one.xcol7.xcell11.qb)=0 v(xmac_one.xcol7.xcell12.q)={vdd}
.ic v(xmac_one.xcol7.xcell12.qb)=0 v(xmac_one.xcol7.xcell13.q)={vdd} v(xmac_one.xcol7.xcell13.qb)=0 v(xmac_one.xcol7.xcell14.q)={vdd} v(xmac_one.xcol7.xcell14.qb)=0 v(xmac_one.xcol7.xcell15.q)={vdd} v(xmac_one.xcol7.xcell15.qb)=0 v(xmac_one.xol7.mem)={vdd}
.ic v(xmac_one.xcol8.xcell0.q)={vdd} v(xmac_one.xcol8.xcell0.qb)=0 v(xmac_one.xcol8.xcell1.q)={vdd} v(xmac_one.xcol8.xcell1.qb)=0 v(xmac_one.xcol8.xcell2.q)={vdd} v(xmac_one.xcol8.xcell2.qb)=0 v(xmac_one.xcol8.xcell3.q)={vdd} v(xmac_one.xcol8.xcell3.qb)=0
.ic v(xmac_one.xcol8.xcell4.q)={vdd} v(xmac_one.xcol8.xcell4.qb)=0 v(xmac_one.xcol8.xcell5.q)={vdd} v(xmac_one.xcol8.xcell5.qb)=0 v(xmac_one.xcol8.xcell6.q)={vdd} v(xmac_one.xcol8.xcell6.qb)=0 v(xmac_one.xcol8.xcell7.q)={vdd} v(xmac_one.xcol8.xcell7.qb)=0
.ic v(xmac_one.xcol8.xcell8.q)={vdd} v(xmac_one.xcol8.xcell8.qb)=0 v(xmac_one.xcol8.xcell9.q)={vdd} v(xmac_one.xcol8.xcell9.qb)=0 v(xmac_one.xcol8.xcell10.q)={vdd} v(xmac_one.xcol8.xcell10.qb)=0 v(xmac_one.xcol8.xcell11.q)={vdd} v(xmac_one.xcol8.xcell11.qb)=0
.ic v(xmac_one.xcol8.xcell12.q)={vdd} v(xmac_one.xcol8.xcell12.qb)=0 v(xmac_one.xcol8.xcell13.q)={vdd} v(xmac_one.xcol8.xcell13.qb)=0 v(xmac_one.xcol8.xcell14.q)={vdd} v(xmac_one.xcol8.xcell14.qb)=0 v(xmac_one.xcol8.xcell15.q)={vdd} v(xmac_one.xcol8.xcell15.qb)=0
.ic v(xmac_one.xol8.mem)={vdd} v(xmac_one.xcol9.xcell0.q)={vdd} v(xmac_one.xcol9.xcell0.qb)=0 v(xmac_one.xcol9.xcell1.q)={vdd} v(xmac_one.xcol9.xcell1.qb)=0 v(xmac_one.xcol9.xcell2.q)={vdd} v(xmac_one.xcol9.xcell2.qb)=0 v(xmac_one.xcol9.xcell3.q)={vdd}
.ic v(xmac_one.xcol9.xcell3.qb)=0 v(xmac_one.xcol9.xcell4.q)={vdd} v(xmac_one.xcol9.xcell4.qb)=0 v(xmac_one.xcol9.xcell5.q)={vdd} v(xmac_one.xcol9.xcell5.qb)=0 v(xmac_one.xcol9.xcell6.q)={vdd} v(xmac_one.xcol9.xcell6.qb)=0 v(xmac_one.xcol9.xcell7.q)={vdd}
.ic v(xmac_one.xcol9.xcell7.qb)=0 v(xmac_one.xcol9.xcell8.q)={vdd} v(xmac_one.xcol9.xcell8.qb)=0 v(xmac_one.xcol9.xcell9.q)={vdd} v(xmac_one.xcol9.xcell9.qb)=0 v(xmac_one.xcol9.xcell10.q)={vdd} v(xmac_one.xcol9.xcell10.qb)=0 v(xmac_one.xcol9.xcell11.q)={vdd}
.ic v(xmac_one.xcol9.xcell11.qb)=0 v(xmac_one.xcol9.xcell12.q)={vdd} v(xmac_one.xcol9.xcell12.qb)=0 v(xmac_one.xcol9.xcell13.q)={vdd} v(xmac_one.xcol9.xcell13.qb)=0 v(xmac_one.xcol9.xcell14.q)={vdd} v(xmac_one.xcol9.xcell14.qb)=0 v(xmac_one.xcol9.xcell15.q)={vdd}
.ic v(xmac_one.xcol9.xcell15.qb)=0 v(xmac_one.xol9.mem)={vdd} v(xmac_one.xcol10.xcell0.q)={vdd} v(xmac_one.xcol10.xcell0.qb)=0 v(xmac_one.xcol10.xcell1.q)={vdd} v(xmac_one.xcol10.xcell1.qb)=0 v(xmac_one.xcol10.xcell2.q)={vdd} v(xmac_one.xcol10.xcell2.qb)=0
.ic v(xmac_one.xcol10.xcell3.q)={vdd} v(xmac_one.xcol10.xcell3.qb)=0 v(xmac_one.xcol10.xcell4.q)={vdd} v(xmac_one.xcol10.xcell4.qb)=0 v(xmac_one.xcol10.xcell5.q)={vdd} v(xmac_one.xcol10.xcell5.qb)=0 v(xmac_one.xcol10.xcell6.q)={vdd} v(xmac_one.xcol10.xcell6.qb)=0
.ic v(xmac_one.xcol10.xcell7.q)={vdd} v(xmac_one.xcol10.xcell7.qb)=0 v(xmac_one.xcol10.xcell8.q)={vdd} v(xmac_one.xcol10.xcell8.qb)=0 v(xmac_one.xcol10.xcell9.q)={vdd} v(xmac_one.xcol10.xcell9.qb)=0 v(xmac_one.xcol10.xcell10.q)={vdd} v(xmac_one.xcol10.xcell10.qb)=0
.ic v(xmac_one.xcol10.xcell11.q)={vdd} v(xmac_one.xcol10.xcell11.qb)=0 v(xmac_one.xcol10.xcell12.q)={vdd} v(xmac_one.xcol10.xcell12.qb)=0 v(xmac_one.xcol10.xcell13.q)={vdd} v(xmac_one.xcol10.xcell13.qb)=0 v(xmac_one.xcol10.xcell14.q)={vdd} v(xmac_one.xcol10.xcell14.qb)=0
.ic v(xmac_one.xcol10.xcell15.q)={vdd} v(xmac_one.xcol10.xcell15.qb)=0 v(xmac_one.xol10.mem)={vdd} v(xmac_one.xcol11.xcell0.q)={vdd} v(xmac_one.xcol11.xcell0.qb)=0 v(xmac_one.xcol11.xcell1.q)={vdd} v(xmac_one.xcol11.xcell1.qb)=0 v(xmac_one.xcol11.xcell2.q)={vdd}
.ic v(xmac_one.xcol11.xcell2.qb)=0 v(xmac_one.xcol11.xcell3.q)={vdd} v(xmac_one.xcol11.xcell3.qb)=0 v(xmac_one.xcol11.xcell4.q)={vdd} v(xmac_one.xcol11.xcell4.qb)=0 v(xmac_one.xcol11.xcell5.q)={vdd} v(xmac_one.xcol11.xcell5.qb)=0 v(xmac_one.xcol11.xcell6.q)={vdd}
.ic v(xmac_one.xcol11.xcell6.qb)=0 v(xmac_one.xcol11.xcell7.q)={vdd} v(xmac_one.xcol11.xcell7.qb)=0 v(xmac_one.xcol11.xcell8.q)={vdd} v(xmac_one.xcol11.xcell8.qb)=0 v(xmac_one.xcol11.xcell9.q)={vdd} v(xmac_one.xcol11.xcell9.qb)=0 v(xmac_one.xcol11.xcell10.q)={vdd}
.ic v(xmac_one.xcol11.xcell10.qb)=0 v(xmac_one.xcol11.xcell11.q)={vdd} v(xmac_one.xcol11.xcell11.qb)=0 v(xmac_one.xcol11.xcell12.q)={vdd} v(xmac_one.xcol11.xcell12.qb)=0 v(xmac_one.xcol11.xcell13.q)={vdd} v(xmac_one.xcol11.xcell13.qb)=0 v(xmac_one.xcol11.xcell14.q)={vdd}
.ic v(xmac_one.xcol11.xcell14.qb)=0 v(xmac_one.xcol11.xcell15.q)={vdd} v(xmac_one.xcol11.xcell15.qb)=0 v(xmac_one.xol11.mem)={vdd} v(xmac_one.xcol12.xcell0.q)={vdd} v(xmac_one.xcol12.xcell0.qb)=0 v(xmac_one.xcol12.xcell1.q)={vdd} v(xmac_one.xcol12.xcell1.qb)=0
.ic v(xmac_one.xcol12.xcell2.q)={vdd} v(xmac_one.xcol12.xcell2.qb)=0 v(xmac_one.xcol12.xcell3.q)={vdd} v(xmac_one.xcol12.xcell3.qb)=0 v(xmac_one.xcol12.xcell4.q)={vdd} v(xmac_one.xcol12.xcell4.qb)=0 v(xmac_one.xcol12.xcell5.q)={vdd} v(xmac_one.xcol12.xcell5.qb)=0
.ic v(xmac_one.xcol12.xcell6.q)={vdd} v(xmac_one.xcol12.xcell6.qb)=0 v(xmac_one.xcol12.xcell7.q)={vdd} v(xmac_one.xcol12.xcell7.qb)=0 v(xmac_one.xcol12.xcell8.q)={vdd} v(xmac_one.xcol12.xcell8.qb)=0 v(xmac_one.xcol12.xcell9.q)={vdd} v(xmac_one.xcol12.xcell9.qb)=0
.ic v(xmac_one.xcol12.xcell10.q)={vdd} v(xmac_one.xcol12.xcell10.qb)=0 v(xmac_one.xcol12.xcell11.q)={vdd} v(xmac_one.xcol12.xcell11.qb)=0 v(xmac_one.xcol12.xcell12.q)={vdd} v(xmac_one.xcol12.xcell12.qb)=0 v(xmac_one.xcol12.xcell13.q)={vdd} v(xmac_one.xcol12.xcell13.qb)=0
.ic v(xmac_one.xcol12.xcell14.q)={vdd} v(xmac_one.xcol12.xcell14.qb)=0 v(xmac_one.xcol12.xcell15.q)={vdd} v(xmac_one.xcol12.xcell15.qb)=0 v(xmac_one.xol12.mem)={vdd} v(xmac_one.xcol13.xcell0.q)={vdd} v(xmac_one.xcol13.xcell0.qb)=0 v(xmac_one.xcol13.xcell1.q)={vdd}
.ic v(xmac_one.xcol13.xcell1.qb)=0 v(xmac_one.xcol13.xcell2.q)={vdd} v(xmac_one.xcol13.xcell2.qb)=0 v(xmac_one.xcol13.xcell3.q)={vdd} v(xmac_one.xcol13.xcell3.qb)=0 v(xmac_one.xcol13.xcell4.q)={vdd} v(xmac_one.xcol13.xcell4.qb)=0 v(xmac_one.xcol13.xcell5.q)={vdd}
.ic v(xmac_one.xcol13.xcell5.qb)=0 v(xmac_one.xcol13.xcell6.q)={vdd} v(xmac_one.xcol13.xcell6.qb)=0 v(xmac_one.xcol13.xcell7.q)={vdd} v(xmac_one.xcol13.xcell7.qb)=0 v(xmac_one.xcol13.xcell8.q)={vdd} v(xmac_one.xcol13.xcell8.qb)=0 v(xmac_one.xcol13.xcell9.q)={vdd}
.ic v(xmac_one.xcol13.xcell9.qb)=0 v(xmac_one.xcol13.xcell10.q)={vdd} v(xmac_one.xcol13.xcell10.qb)=0 v(xmac_one.xcol13.xcell11.q)={vdd} v(xmac_one.xcol13.xcell11.qb)=0 v(xmac_one.xcol13.xcell12.q)={vdd} v(xmac_one.xcol13.xcell12.qb)=0 v(xmac_one.xcol13.xcell13.q)={vdd}
.ic v(xmac_one.xcol13.xcell13.qb)=0 v(xmac_one.xcol13.xcell14.q)={vdd} v(xmac_one.xcol13.xcell14.qb)=0 v(xmac_one.xcol13.xcell15.q)={vdd} v(xmac_one.xcol13.xcell15.qb)=0 v(xmac_one.xol13.mem)={vdd} v(xmac_one.xcol14.xcell0.q)={vdd} v(xmac_one.xcol14.xcell0.qb)=0
.ic v(xmac_one.xcol14.xcell1.q)={vdd} v(xmac_one.xcol14.xcell1.qb)=0 v(xmac_one.xcol14.xcell2.q)={vdd} v(xmac_one.xcol14.xcell2.qb)=0 v(xmac_one.xcol14.xcell3.q)={vdd} v(xmac_one.xcol14.xcell3.qb)=0 v(xmac_one.xcol14.xcell4.q)={vdd} v(xmac_one.xcol14.xcell4.qb)=0
.ic v(xmac_one.xcol14.xcell5.q)={vdd} v(xmac_one.xcol14.xcell5.qb)=0 v(xmac_one.xcol14.xcell6.q)={vdd} v(xmac_one.xcol14.xcell6.qb)=0 v(xmac_one.xcol14.xcell7.q)={vdd} v(xmac_one.xcol14.xcell7.qb)=0 v(xmac_one.xcol14.xcell8.q)={vdd} v(xmac_one.xcol14.xcell8.qb)=0
.ic v(xmac_one.xcol14.xcell9.q)={vdd} v(xmac_one.xcol14.xcell9.qb)=0 v(xmac_one.xcol14.xcell10.q)={vdd} v(xmac_one.xcol14.xcell10.qb)=0 v(xmac_one.xcol14.xcell11.q)={vdd} v(xmac_one.xcol14.xcell11.qb)=0 v(xmac_one.xcol14.xcell12.q)={vdd} v(xmac_one.xcol14.xcell12.qb)=0
.ic v(xmac_one.xcol14.xcell13.q)={vdd} v(xmac_one.xcol14.xcell13.qb)=0 v(xmac_one.xcol14.xcell14.q)={vdd} v(xmac_one.xcol14.xcell14.qb)=0 v(xmac_one.xcol14.xcell15.q)={vdd} v(xmac_one.xcol14.xcell15.qb)=0 v(xmac_one.xol14.mem)={vdd} v(xmac_one.xcol15.xcell0.q)={vdd}
.ic v(xmac_one.xcol15.xcell0.qb)=0 v(xmac_one.xcol15.xcell1.q)={vdd} v(xmac_one.xcol15.xcell1.qb)=0 v(xmac_one.xcol15.xcell2.q)={vdd} v(xmac_one.xcol15.xcell2.qb)=0 v(xmac_one.xcol15.xcell3.q)={vdd} v(xmac_one.xcol15.xcell3.qb)=0 v(xmac_one.xcol15.xcell4.q)={vdd}
.ic v(xmac_one.xcol15.xcell4.qb)=0 v(xmac_one.xcol15.xcell5.q)={vdd} v(xmac_one.xcol15.xcell5.qb)=0 v(xmac_one.xcol15.xcell6.q)={vdd} v(xmac_one.xcol15.xcell6.qb)=0 v(xmac_one.xcol15.xcell7.q)={vdd} v(xmac_one.xcol15.xcell7.qb)=0 v(xmac_one.xcol15.xcell8.q)={vdd}
.ic v(xmac_one.xcol15.xcell8.qb)=0 v(xmac_one.xcol15.xcell9.q)={vdd} v(xmac_one.xcol15.xcell9.qb)=0 v(xmac_one.xcol15.xcell10.q)={vdd} v(xmac_one.xcol15.xcell10.qb)=0 v(xmac_one.xcol15.xcell11.q)={vdd} v(xmac_one.xcol15.xcell11.qb)=0 v(xmac_one.xcol15.xcell12.q)={vdd}
.ic v(xmac_one.xcol15.xcell12.qb)=0 v(xmac_one.xcol15.xcell13.q)={vdd} v(xmac_one.xcol15.xcell13.qb)=0 v(xmac_one.xcol15.xcell14.q)={vdd} v(xmac_one.xcol15.xcell14.qb)=0 v(xmac_one.xcol15.xcell15.q)={vdd} v(xmac_one.xcol15.xcell15.qb)=0 v(xmac_one.xol15.mem)={vdd}

* RUN
* Looser charge and voltage tolerances than the configuration's halve the time steps of the macro,
* whose 3,800 MOS make every step expensive.
.options reltol=1e-3 chgtol=1e-13 vntol=1e-5 klu
.control
save i(vvdd_array_zero) i(vvdd_array_one) i(vvdd_row_zero) i(vvdd_row_one) i(vvdd_write_zero) i(vvdd_write_one) i(vvdd_out_zero) i(vvdd_out_one) i(vvdd_line_zero) i(vvdd_line_one)
tran 100p 400.0000n 0 2n
meas tran i_vdd_array_zero avg i(vvdd_array_zero) from=300.0000n to=400.0000n
meas tran i_vdd_row_zero avg i(vvdd_row_zero) from=300.0000n to=400.0000n
meas tran i_vdd_write_zero avg i(vvdd_write_zero) from=300.0000n to=400.0000n
meas tran i_vdd_out_zero avg i(vvdd_out_zero) from=300.0000n to=400.0000n
meas tran i_vdd_line_zero avg i(vvdd_line_zero) from=300.0000n to=400.0000n
let array_zero_ua = -i_vdd_array_zero*1e6
let periphery_zero_ua = -(i_vdd_row_zero + i_vdd_write_zero + i_vdd_out_zero + i_vdd_line_zero)*1e6
let total_zero = array_zero_ua + periphery_zero_ua
meas tran i_vdd_array_one avg i(vvdd_array_one) from=300.0000n to=400.0000n
meas tran i_vdd_row_one avg i(vvdd_row_one) from=300.0000n to=400.0000n
meas tran i_vdd_write_one avg i(vvdd_write_one) from=300.0000n to=400.0000n
meas tran i_vdd_out_one avg i(vvdd_out_one) from=300.0000n to=400.0000n
meas tran i_vdd_line_one avg i(vvdd_line_one) from=300.0000n to=400.0000n
let array_one_ua = -i_vdd_array_one*1e6
let periphery_one_ua = -(i_vdd_row_one + i_vdd_write_one + i_vdd_out_one + i_vdd_line_one)*1e6
let total_one = array_one_ua + periphery_one_ua
let worst = total_zero
let worst = worst + (total_one - worst)*(total_one gt worst)
let i_ua = worst
print i_ua array_zero_ua periphery_zero_ua array_one_ua periphery_one_ua
.endc
.end
