Energy of a low-energy 16-bit read of the macro with plain 8T columns, worst of the four transitions of every bit, macro supplies only
.include ../cells/bitcell.sp
.include ../cells/rdpath.sp
.include ../cells/rdcol.sp
.include ../cells/replica.sp
.include ../cells/coltime.sp
.include ../cells/wrdrv.sp
.include ../cells/rowdec.sp
.include ../cells/outlat.sp
.include ../cells/linebuf.sp
.include ../cells/plainpath.sp
.include ../cells/plaincol.sp

* SUPPLIES
vctrl vdd_ctrl 0 pwl(0.0000n {vdd})
vbench vdd_bench 0 pwl(0.0000n {vdd})

* INPUT DRIVERS
vsclk sclk 0 pwl(0.0000n 0 10.0000n 0 10.0500n {vdd} 15.0000n {vdd} 15.0500n 0 20.0000n 0 20.0500n {vdd} 25.0000n {vdd} 25.0500n 0 30.0000n 0 30.0500n {vdd} 35.0000n {vdd} 35.0500n 0 40.0000n 0 40.0500n {vdd} 45.0000n {vdd} 45.0500n 0 50.0000n 0 50.0500n {vdd} 55.0000n {vdd} 55.0500n 0 60.0000n 0 60.0500n {vdd} 65.0000n {vdd} 65.0500n 0 70.0000n 0 70.0500n {vdd} 75.0000n {vdd} 75.0500n 0 80.0000n 0 80.0500n {vdd} 85.0000n {vdd} 85.0500n 0 90.0000n 0 90.0500n {vdd} 95.0000n {vdd} 95.0500n 0 100.0000n 0 100.0500n {vdd} 105.0000n {vdd} 105.0500n 0 110.0000n 0 110.0500n {vdd} 115.0000n {vdd} 115.0500n 0 120.0000n 0 120.0500n {vdd} 125.0000n {vdd} 125.0500n 0 130.0000n 0 130.0500n {vdd} 135.0000n {vdd} 135.0500n 0 140.0000n 0 140.0500n {vdd} 145.0000n {vdd} 145.0500n 0 150.0000n 0 150.0500n {vdd} 155.0000n {vdd} 155.0500n 0 160.0000n 0 160.0500n {vdd} 165.0000n {vdd} 165.0500n 0 170.0000n 0 170.0500n {vdd} 175.0000n {vdd} 175.0500n 0 180.0000n 0 180.0500n {vdd} 185.0000n {vdd} 185.0500n 0 190.0000n 0 190.0500n {vdd} 195.0000n {vdd} 195.0500n 0 200.0000n 0 200.0500n {vdd} 205.0000n {vdd} 205.0500n 0 210.0000n 0 210.0500n {vdd} 215.0000n {vdd} 215.0500n 0 220.0000n 0 220.0500n {vdd} 225.0000n {vdd} 225.0500n 0)
xdclk clk sclk vdd_bench 0 sg13g2_buf_2
vsrst_n srst_n 0 pwl(0.0000n 0 27.0000n 0 27.0500n {vdd})
xdrst_n rst_n srst_n vdd_bench 0 sg13g2_buf_2
vsmode smode 0 pwl(0.0000n 0 2.5000n 0 2.5500n {vdd})
xdmode mode smode vdd_bench 0 sg13g2_buf_2
vsce sce 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 218.0000n {vdd} 218.0500n 0)
xdce ce sce vdd_bench 0 sg13g2_buf_2
vswe swe 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 98.0000n {vdd} 98.0500n 0)
xdwe we swe vdd_bench 0 sg13g2_buf_2
vsa0 sa0 0 pwl(0.0000n 0 48.0000n 0 48.0500n {vdd} 68.0000n {vdd} 68.0500n 0 118.0000n 0 118.0500n {vdd} 158.0000n {vdd} 158.0500n 0)
xda0 a0 sa0 vdd_bench 0 sg13g2_buf_2
vsa1 sa1 0 pwl(0.0000n 0 48.0000n 0 48.0500n {vdd} 58.0000n {vdd} 58.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0 118.0000n 0 118.0500n {vdd} 138.0000n {vdd} 138.0500n 0 158.0000n 0 158.0500n {vdd} 198.0000n {vdd} 198.0500n 0)
xda1 a1 sa1 vdd_bench 0 sg13g2_buf_2
vsa2 sa2 0 pwl(0.0000n 0 58.0000n 0 58.0500n {vdd} 78.0000n {vdd} 78.0500n 0 88.0000n 0 88.0500n {vdd} 98.0000n {vdd} 98.0500n 0 138.0000n 0 138.0500n {vdd} 178.0000n {vdd} 178.0500n 0 198.0000n 0 198.0500n {vdd})
xda2 a2 sa2 vdd_bench 0 sg13g2_buf_2
vsa3 sa3 0 pwl(0.0000n 0 78.0000n 0 78.0500n {vdd} 98.0000n {vdd} 98.0500n 0 178.0000n 0 178.0500n {vdd})
xda3 a3 sa3 vdd_bench 0 sg13g2_buf_2
vsd0 sd0 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd0 d0 sd0 vdd_bench 0 sg13g2_buf_2
vsd1 sd1 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd1 d1 sd1 vdd_bench 0 sg13g2_buf_2
vsd2 sd2 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd2 d2 sd2 vdd_bench 0 sg13g2_buf_2
vsd3 sd3 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd3 d3 sd3 vdd_bench 0 sg13g2_buf_2
vsd4 sd4 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd4 d4 sd4 vdd_bench 0 sg13g2_buf_2
vsd5 sd5 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd5 d5 sd5 vdd_bench 0 sg13g2_buf_2
vsd6 sd6 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd6 d6 sd6 vdd_bench 0 sg13g2_buf_2
vsd7 sd7 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd7 d7 sd7 vdd_bench 0 sg13g2_buf_2
vsd8 sd8 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd8 d8 sd8 vdd_bench 0 sg13g2_buf_2
vsd9 sd9 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd9 d9 sd9 vdd_bench 0 sg13g2_buf_2
vsd10 sd10 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd10 d10 sd10 vdd_bench 0 sg13g2_buf_2
vsd11 sd11 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd11 d11 sd11 vdd_bench 0 sg13g2_buf_2
vsd12 sd12 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd12 d12 sd12 vdd_bench 0 sg13g2_buf_2
vsd13 sd13 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd13 d13 sd13 vdd_bench 0 sg13g2_buf_2
vsd14 sd14 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd14 d14 sd14 vdd_bench 0 sg13g2_buf_2
vsd15 sd15 0 pwl(0.0000n 0 38.0000n 0 38.0500n {vdd} 48.0000n {vdd} 48.0500n 0 68.0000n 0 68.0500n {vdd} 88.0000n {vdd} 88.0500n 0)
xdd15 d15 sd15 vdd_bench 0 sg13g2_buf_2

* CONTROLLER
* The bridges switch at half the low-energy supply with 50 ps edges, and kit buffers restore the rail.
.model ctrl_in adc_bridge(in_low={vdd_le/2} in_high={vdd_le/2} rise_delay=1p fall_delay=1p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd_le} t_rise=50p t_fall=50p)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tusvel_ctrl.vvp"]
actrl_in [clk rst_n mode ce we] [dclk drst_n dmode dce dwe] ctrl_in
actrl [dclk drst_n dmode dce dwe] [drwle drwlh dwwle dpche ddae dqle dwde] ctrl_rtl
actrl_out [drwle drwlh dwwle dpche ddae dqle dwde] [crwle crwlh cwwle cpche cdae cqle cwde] ctrl_out
xcbrwle rwle crwle vdd_ctrl 0 sg13g2_buf_2
xcbrwlh rwlh crwlh vdd_ctrl 0 sg13g2_buf_2
xcbwwle wwle cwwle vdd_ctrl 0 sg13g2_buf_2
xcbpche pche cpche vdd_ctrl 0 sg13g2_buf_2
xcbdae dae cdae vdd_ctrl 0 sg13g2_buf_2
xcbqle qle cqle vdd_ctrl 0 sg13g2_buf_2
xcbwde wde cwde vdd_ctrl 0 sg13g2_buf_2

* MACRO
vvdd_array vdd_array 0 pwl(0.0000n {vdd})
vvdd_row vdd_row 0 pwl(0.0000n {vdd})
vvdd_write vdd_write 0 pwl(0.0000n {vdd})
vvdd_out vdd_out 0 pwl(0.0000n {vdd})
vvdd_line vdd_line 0 pwl(0.0000n {vdd})
* CLOCK AND CONTROL LINES
* Each controller output sees one gate; the line across the columns is driven here.
xbclk clk clkl vdd_line 0 linebuf
xbrwlh rwlh rwlhl vdd_line 0 linebuf
xbdae dae dael vdd_line 0 linebuf
xbqle qle qlel vdd_line 0 linebuf
xbpche pche pchel vdd_line 0 linebuf
xbwde wde wdel vdd_line 0 linebuf

* COLUMN TIMING
* One driver for the precharge gates, accelerator enables and output latch lines of all 16 columns.
xtime gclk pchel dael qlel rwlhl mode rso pg dal opn_n stb
+ vdd_line 0 coltime

* REPLICA COLUMN
* Times the fast-mode read-1 strobe.
xrep rrwl pg dal rso vdd_array 0 replica

* ROW DECODER
xrow a0 a1 a2 a3 ce we mode clkl rwle rwlhl wwle
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwld gclk wclk rrwl vdd_row 0 rowdec

* ROW AND LINE WIRES
xwrwl0 rwl0 0 cparasitic c=12f
xwwwl0 wwl0 0 cparasitic c=12f
xwrwl1 rwl1 0 cparasitic c=12f
xwwwl1 wwl1 0 cparasitic c=12f
xwrwl2 rwl2 0 cparasitic c=12f
xwwwl2 wwl2 0 cparasitic c=12f
xwrwl3 rwl3 0 cparasitic c=12f
xwwwl3 wwl3 0 cparasitic c=12f
xwrwl4 rwl4 0 cparasitic c=12f
xwwwl4 wwl4 0 cparasitic c=12f
xwrwl5 rwl5 0 cparasitic c=12f
xwwwl5 wwl5 0 cparasitic c=12f
xwrwl6 rwl6 0 cparasitic c=12f
xwwwl6 wwl6 0 cparasitic c=12f
xwrwl7 rwl7 0 cparasitic c=12f
xwwwl7 wwl7 0 cparasitic c=12f
xwrwl8 rwl8 0 cparasitic c=12f
xwwwl8 wwl8 0 cparasitic c=12f
xwrwl9 rwl9 0 cparasitic c=12f
xwwwl9 wwl9 0 cparasitic c=12f
xwrwl10 rwl10 0 cparasitic c=12f
xwwwl10 wwl10 0 cparasitic c=12f
xwrwl11 rwl11 0 cparasitic c=12f
xwwwl11 wwl11 0 cparasitic c=12f
xwrwl12 rwl12 0 cparasitic c=12f
xwwwl12 wwl12 0 cparasitic c=12f
xwrwl13 rwl13 0 cparasitic c=12f
xwwwl13 wwl13 0 cparasitic c=12f
xwrwl14 rwl14 0 cparasitic c=12f
xwwwl14 wwl14 0 cparasitic c=12f
xwrwl15 rwl15 0 cparasitic c=12f
xwwwl15 wwl15 0 cparasitic c=12f
xwrrwl rrwl 0 cparasitic c=12f
xwgclk gclk 0 cparasitic c=12f
xwwclk wclk 0 cparasitic c=12f
xwrwlhl rwlhl 0 cparasitic c=12f
xwdael dael 0 cparasitic c=12f
xwqlel qlel 0 cparasitic c=12f
xwpchel pchel 0 cparasitic c=12f
xwwdel wdel 0 cparasitic c=12f
xwpg pg 0 cparasitic c=12f
xwdal dal 0 cparasitic c=12f
xwopn_n opn_n 0 cparasitic c=12f
xwstb stb 0 cparasitic c=12f

* COLUMNS
xcol0 wbl0 wblb0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so0 vdd_array 0 plaincol
xwd0 d0 wclk wdel wwld wbl0 wblb0 vdd_write 0 wrdrv
xol0 so0 opn_n stb q0 vdd_out 0 outlat
xcol1 wbl1 wblb1
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so1 vdd_array 0 plaincol
xwd1 d1 wclk wdel wwld wbl1 wblb1 vdd_write 0 wrdrv
xol1 so1 opn_n stb q1 vdd_out 0 outlat
xcol2 wbl2 wblb2
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so2 vdd_array 0 plaincol
xwd2 d2 wclk wdel wwld wbl2 wblb2 vdd_write 0 wrdrv
xol2 so2 opn_n stb q2 vdd_out 0 outlat
xcol3 wbl3 wblb3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so3 vdd_array 0 plaincol
xwd3 d3 wclk wdel wwld wbl3 wblb3 vdd_write 0 wrdrv
xol3 so3 opn_n stb q3 vdd_out 0 outlat
xcol4 wbl4 wblb4
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so4 vdd_array 0 plaincol
xwd4 d4 wclk wdel wwld wbl4 wblb4 vdd_write 0 wrdrv
xol4 so4 opn_n stb q4 vdd_out 0 outlat
xcol5 wbl5 wblb5
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so5 vdd_array 0 plaincol
xwd5 d5 wclk wdel wwld wbl5 wblb5 vdd_write 0 wrdrv
xol5 so5 opn_n stb q5 vdd_out 0 outlat
xcol6 wbl6 wblb6
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so6 vdd_array 0 plaincol
xwd6 d6 wclk wdel wwld wbl6 wblb6 vdd_write 0 wrdrv
xol6 so6 opn_n stb q6 vdd_out 0 outlat
xcol7 wbl7 wblb7
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so7 vdd_array 0 plaincol
xwd7 d7 wclk wdel wwld wbl7 wblb7 vdd_write 0 wrdrv
xol7 so7 opn_n stb q7 vdd_out 0 outlat
xcol8 wbl8 wblb8
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so8 vdd_array 0 plaincol
xwd8 d8 wclk wdel wwld wbl8 wblb8 vdd_write 0 wrdrv
xol8 so8 opn_n stb q8 vdd_out 0 outlat
xcol9 wbl9 wblb9
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so9 vdd_array 0 plaincol
xwd9 d9 wclk wdel wwld wbl9 wblb9 vdd_write 0 wrdrv
xol9 so9 opn_n stb q9 vdd_out 0 outlat
xcol10 wbl10 wblb10
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so10 vdd_array 0 plaincol
xwd10 d10 wclk wdel wwld wbl10 wblb10 vdd_write 0 wrdrv
xol10 so10 opn_n stb q10 vdd_out 0 outlat
xcol11 wbl11 wblb11
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so11 vdd_array 0 plaincol
xwd11 d11 wclk wdel wwld wbl11 wblb11 vdd_write 0 wrdrv
xol11 so11 opn_n stb q11 vdd_out 0 outlat
xcol12 wbl12 wblb12
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so12 vdd_array 0 plaincol
xwd12 d12 wclk wdel wwld wbl12 wblb12 vdd_write 0 wrdrv
xol12 so12 opn_n stb q12 vdd_out 0 outlat
xcol13 wbl13 wblb13
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so13 vdd_array 0 plaincol
xwd13 d13 wclk wdel wwld wbl13 wblb13 vdd_write 0 wrdrv
xol13 so13 opn_n stb q13 vdd_out 0 outlat
xcol14 wbl14 wblb14
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so14 vdd_array 0 plaincol
xwd14 d14 wclk wdel wwld wbl14 wblb14 vdd_write 0 wrdrv
xol14 so14 opn_n stb q14 vdd_out 0 outlat
xcol15 wbl15 wblb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so15 vdd_array 0 plaincol
xwd15 d15 wclk wdel wwld wbl15 wblb15 vdd_write 0 wrdrv
xol15 so15 opn_n stb q15 vdd_out 0 outlat

* Q LOADS
xql0 ql0 q0 vdd_bench 0 sg13g2_buf_1
xcq0 q0 0 cparasitic c=10f
xql1 ql1 q1 vdd_bench 0 sg13g2_buf_1
xcq1 q1 0 cparasitic c=10f
xql2 ql2 q2 vdd_bench 0 sg13g2_buf_1
xcq2 q2 0 cparasitic c=10f
xql3 ql3 q3 vdd_bench 0 sg13g2_buf_1
xcq3 q3 0 cparasitic c=10f
xql4 ql4 q4 vdd_bench 0 sg13g2_buf_1
xcq4 q4 0 cparasitic c=10f
xql5 ql5 q5 vdd_bench 0 sg13g2_buf_1
xcq5 q5 0 cparasitic c=10f
xql6 ql6 q6 vdd_bench 0 sg13g2_buf_1
xcq6 q6 0 cparasitic c=10f
xql7 ql7 q7 vdd_bench 0 sg13g2_buf_1
xcq7 q7 0 cparasitic c=10f
xql8 ql8 q8 vdd_bench 0 sg13g2_buf_1
xcq8 q8 0 cparasitic c=10f
xql9 ql9 q9 vdd_bench 0 sg13g2_buf_1
xcq9 q9 0 cparasitic c=10f
xql10 ql10 q10 vdd_bench 0 sg13g2_buf_1
xcq10 q10 0 cparasitic c=10f
xql11 ql11 q11 vdd_bench 0 sg13g2_buf_1
xcq11 q11 0 cparasitic c=10f
xql12 ql12 q12 vdd_bench 0 sg13g2_buf_1
xcq12 q12 0 cparasitic c=10f
xql13 ql13 q13 vdd_bench 0 sg13g2_buf_1
xcq13 q13 0 cparasitic c=10f
xql14 ql14 q14 vdd_bench 0 sg13g2_buf_1
xcq14 q14 0 cparasitic c=10f
xql15 ql15 q15 vdd_bench 0 sg13g2_buf_1
xcq15 q15 0 cparasitic c=10f

* POWER-UP STATE
.ic v(xcol0.xcell0.q)={vdd} v(xcol0.xcell0.qb)=0 v(xcol0.xcell1.q)={vdd} v(xcol0.xcell1.qb)=0 v(xcol0.xcell2.q)={vdd} v(xcol0.xcell2.qb)=0 v(xcol0.xcell3.q)={vdd} v(xcol0.xcell3.qb)=0
.ic v(xcol0.xcell4.q)={vdd} v(xcol0.xcell4.qb)=0 v(xcol0.xcell5.q)={vdd} v(xcol0.xcell5.qb)=0 v(xcol0.xcell6.q)={vdd} v(xcol0.xcell6.qb)=0 v(xcol0.xcell7.q)={vdd} v(xcol0.xcell7.qb)=0
.ic v(xcol0.xcell8.q)={vdd} v(xcol0.xcell8.qb)=0 v(xcol0.xcell9.q)={vdd} v(xcol0.xcell9.qb)=0 v(xcol0.xcell10.q)={vdd} v(xcol0.xcell10.qb)=0 v(xcol0.xcell11.q)={vdd} v(xcol0.xcell11.qb)=0
.ic v(xcol0.xcell12.q)={vdd} v(xcol0.xcell12.qb)=0 v(xcol0.xcell13.q)={vdd} v(xcol0.xcell13.qb)=0 v(xcol0.xcell14.q)={vdd} v(xcol0.xcell14.qb)=0 v(xcol0.xcell15.q)={vdd} v(xcol0.xcell15.qb)=0
.ic v(xol0.mem)={vdd} v(xcol1.xcell0.q)={vdd} v(xcol1.xcell0.qb)=0 v(xcol1.xcell1.q)={vdd} v(xcol1.xcell1.qb)=0 v(xcol1.xcell2.q)={vdd} v(xcol1.xcell2.qb)=0 v(xcol1.xcell3.q)={vdd}
.ic v(xcol1.xcell3.qb)=0 v(xcol1.xcell4.q)={vdd} v(xcol1.xcell4.qb)=0 v(xcol1.xcell5.q)={vdd} v(xcol1.xcell5.qb)=0 v(xcol1.xcell6.q)={vdd} v(xcol1.xcell6.qb)=0 v(xcol1.xcell7.q)={vdd}
.ic v(xcol1.xcell7.qb)=0 v(xcol1.xcell8.q)={vdd} v(xcol1.xcell8.qb)=0 v(xcol1.xcell9.q)={vdd} v(xcol1.xcell9.qb)=0 v(xcol1.xcell10.q)={vdd} v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)={vdd}
.ic v(xcol1.xcell11.qb)=0 v(xcol1.xcell12.q)={vdd} v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)={vdd} v(xcol1.xcell13.qb)=0 v(xcol1.xcell14.q)={vdd} v(xcol1.xcell14.qb)=0 v(xcol1.xcell15.q)={vdd}
.ic v(xcol1.xcell15.qb)=0 v(xol1.mem)={vdd} v(xcol2.xcell0.q)={vdd} v(xcol2.xcell0.qb)=0 v(xcol2.xcell1.q)={vdd} v(xcol2.xcell1.qb)=0 v(xcol2.xcell2.q)={vdd} v(xcol2.xcell2.qb)=0
.ic v(xcol2.xcell3.q)={vdd} v(xcol2.xcell3.qb)=0 v(xcol2.xcell4.q)={vdd} v(xcol2.xcell4.qb)=0 v(xcol2.xcell5.q)={vdd} v(xcol2.xcell5.qb)=0 v(xcol2.xcell6.q)={vdd} v(xcol2.xcell6.qb)=0
.ic v(xcol2.xcell7.q)={vdd} v(xcol2.xcell7.qb)=0 v(xcol2.xcell8.q)={vdd} v(xcol2.xcell8.qb)=0 v(xcol2.xcell9.q)={vdd} v(xcol2.xcell9.qb)=0 v(xcol2.xcell10.q)={vdd} v(xcol2.xcell10.qb)=0
.ic v(xcol2.xcell11.q)={vdd} v(xcol2.xcell11.qb)=0 v(xcol2.xcell12.q)={vdd} v(xcol2.xcell12.qb)=0 v(xcol2.xcell13.q)={vdd} v(xcol2.xcell13.qb)=0 v(xcol2.xcell14.q)={vdd} v(xcol2.xcell14.qb)=0
.ic v(xcol2.xcell15.q)={vdd} v(xcol2.xcell15.qb)=0 v(xol2.mem)={vdd} v(xcol3.xcell0.q)={vdd} v(xcol3.xcell0.qb)=0 v(xcol3.xcell1.q)={vdd} v(xcol3.xcell1.qb)=0 v(xcol3.xcell2.q)={vdd}
.ic v(xcol3.xcell2.qb)=0 v(xcol3.xcell3.q)={vdd} v(xcol3.xcell3.qb)=0 v(xcol3.xcell4.q)={vdd} v(xcol3.xcell4.qb)=0 v(xcol3.xcell5.q)={vdd} v(xcol3.xcell5.qb)=0 v(xcol3.xcell6.q)={vdd}
.ic v(xcol3.xcell6.qb)=0 v(xcol3.xcell7.q)={vdd} v(xcol3.xcell7.qb)=0 v(xcol3.xcell8.q)={vdd} v(xcol3.xcell8.qb)=0 v(xcol3.xcell9.q)={vdd} v(xcol3.xcell9.qb)=0 v(xcol3.xcell10.q)={vdd}
.ic v(xcol3.xcell10.qb)=0 v(xcol3.xcell11.q)={vdd} v(xcol3.xcell11.qb)=0 v(xcol3.xcell12.q)={vdd} v(xcol3.xcell12.qb)=0 v(xcol3.xcell13.q)={vdd} v(xcol3.xcell13.qb)=0 v(xcol3.xcell14.q)={vdd}
.ic v(xcol3.xcell14.qb)=0 v(xcol3.xcell15.q)={vdd} v(xcol3.xcell15.qb)=0 v(xol3.mem)={vdd} v(xcol4.xcell0.q)={vdd} v(xcol4.xcell0.qb)=0 v(xcol4.xcell1.q)={vdd} v(xcol4.xcell1.qb)=0
.ic v(xcol4.xcell2.q)={vdd} v(xcol4.xcell2.qb)=0 v(xcol4.xcell3.q)={vdd} v(xcol4.xcell3.qb)=0 v(xcol4.xcell4.q)={vdd} v(xcol4.xcell4.qb)=0 v(xcol4.xcell5.q)={vdd} v(xcol4.xcell5.qb)=0
.ic v(xcol4.xcell6.q)={vdd} v(xcol4.xcell6.qb)=0 v(xcol4.xcell7.q)={vdd} v(xcol4.xcell7.qb)=0 v(xcol4.xcell8.q)={vdd} v(xcol4.xcell8.qb)=0 v(xcol4.xcell9.q)={vdd} v(xcol4.xcell9.qb)=0
.ic v(xcol4.xcell10.q)={vdd} v(xcol4.xcell10.qb)=0 v(xcol4.xcell11.q)={vdd} v(xcol4.xcell11.qb)=0 v(xcol4.xcell12.q)={vdd} v(xcol4.xcell12.qb)=0 v(xcol4.xcell13.q)={vdd} v(xcol4.xcell13.qb)=0
.ic v(xcol4.xcell14.q)={vdd} v(xcol4.xcell14.qb)=0 v(xcol4.xcell15.q)={vdd} v(xcol4.xcell15.qb)=0 v(xol4.mem)={vdd} v(xcol5.xcell0.q)={vdd} v(xcol5.xcell0.qb)=0 v(xcol5.xcell1.q)={vdd}
.ic v(xcol5.xcell1.qb)=0 v(xcol5.xcell2.q)={vdd} v(xcol5.xcell2.qb)=0 v(xcol5.xcell3.q)={vdd} v(xcol5.xcell3.qb)=0 v(xcol5.xcell4.q)={vdd} v(xcol5.xcell4.qb)=0 v(xcol5.xcell5.q)={vdd}
.ic v(xcol5.xcell5.qb)=0 v(xcol5.xcell6.q)={vdd} v(xcol5.xcell6.qb)=0 v(xcol5.xcell7.q)={vdd} v(xcol5.xcell7.qb)=0 v(xcol5.xcell8.q)={vdd} v(xcol5.xcell8.qb)=0 v(xcol5.xcell9.q)={vdd}
.ic v(xcol5.xcell9.qb)=0 v(xcol5.xcell10.q)={vdd} v(xcol5.xcell10.qb)=0 v(xcol5.xcell11.q)={vdd} v(xcol5.xcell11.qb)=0 v(xcol5.xcell12.q)={vdd} v(xcol5.xcell12.qb)=0 v(xcol5.xcell13.q)={vdd}
.ic v(xcol5.xcell13.qb)=0 v(xcol5.xcell14.q)={vdd} v(xcol5.xcell14.qb)=0 v(xcol5.xcell15.q)={vdd} v(xcol5.xcell15.qb)=0 v(xol5.mem)={vdd} v(xcol6.xcell0.q)={vdd} v(xcol6.xcell0.qb)=0
.ic v(xcol6.xcell1.q)={vdd} v(xcol6.xcell1.qb)=0 v(xcol6.xcell2.q)={vdd} v(xcol6.xcell2.qb)=0 v(xcol6.xcell3.q)={vdd} v(xcol6.xcell3.qb)=0 v(xcol6.xcell4.q)={vdd} v(xcol6.xcell4.qb)=0
.ic v(xcol6.xcell5.q)={vdd} v(xcol6.xcell5.qb)=0 v(xcol6.xcell6.q)={vdd} v(xcol6.xcell6.qb)=0 v(xcol6.xcell7.q)={vdd} v(xcol6.xcell7.qb)=0 v(xcol6.xcell8.q)={vdd} v(xcol6.xcell8.qb)=0
.ic v(xcol6.xcell9.q)={vdd} v(xcol6.xcell9.qb)=0 v(xcol6.xcell10.q)={vdd} v(xcol6.xcell10.qb)=0 v(xcol6.xcell11.q)={vdd} v(xcol6.xcell11.qb)=0 v(xcol6.xcell12.q)={vdd} v(xcol6.xcell12.qb)=0
.ic v(xcol6.xcell13.q)={vdd} v(xcol6.xcell13.qb)=0 v(xcol6.xcell14.q)={vdd} v(xcol6.xcell14.qb)=0 v(xcol6.xcell15.q)={vdd} v(xcol6.xcell15.qb)=0 v(xol6.mem)={vdd} v(xcol7.xcell0.q)={vdd}
.ic v(xcol7.xcell0.qb)=0 v(xcol7.xcell1.q)={vdd} v(xcol7.xcell1.qb)=0 v(xcol7.xcell2.q)={vdd} v(xcol7.xcell2.qb)=0 v(xcol7.xcell3.q)={vdd} v(xcol7.xcell3.qb)=0 v(xcol7.xcell4.q)={vdd}
.ic v(xcol7.xcell4.qb)=0 v(xcol7.xcell5.q)={vdd} v(xcol7.xcell5.qb)=0 v(xcol7.xcell6.q)={vdd} v(xcol7.xcell6.qb)=0 v(xcol7.xcell7.q)={vdd} v(xcol7.xcell7.qb)=0 v(xcol7.xcell8.q)={vdd}
.ic v(xcol7.xcell8.qb)=0 v(xcol7.xcell9.q)={vdd} v(xcol7.xcell9.qb)=0 v(xcol7.xcell10.q)={vdd} v(xcol7.xcell10.qb)=0 v(xcol7.xcell11.q)={vdd} v(xcol7.xcell11.qb)=0 v(xcol7.xcell12.q)={vdd}
.ic v(xcol7.xcell12.qb)=0 v(xcol7.xcell13.q)={vdd} v(xcol7.xcell13.qb)=0 v(xcol7.xcell14.q)={vdd} v(xcol7.xcell14.qb)=0 v(xcol7.xcell15.q)={vdd} v(xcol7.xcell15.qb)=0 v(xol7.mem)={vdd}
.ic v(xcol8.xcell0.q)={vdd} v(xcol8.xcell0.qb)=0 v(xcol8.xcell1.q)={vdd} v(xcol8.xcell1.qb)=0 v(xcol8.xcell2.q)={vdd} v(xcol8.xcell2.qb)=0 v(xcol8.xcell3.q)={vdd} v(xcol8.xcell3.qb)=0
.ic v(xcol8.xcell4.q)={vdd} v(xcol8.xcell4.qb)=0 v(xcol8.xcell5.q)={vdd} v(xcol8.xcell5.qb)=0 v(xcol8.xcell6.q)={vdd} v(xcol8.xcell6.qb)=0 v(xcol8.xcell7.q)={vdd} v(xcol8.xcell7.qb)=0
.ic v(xcol8.xcell8.q)={vdd} v(xcol8.xcell8.qb)=0 v(xcol8.xcell9.q)={vdd} v(xcol8.xcell9.qb)=0 v(xcol8.xcell10.q)={vdd} v(xcol8.xcell10.qb)=0 v(xcol8.xcell11.q)={vdd} v(xcol8.xcell11.qb)=0
.ic v(xcol8.xcell12.q)={vdd} v(xcol8.xcell12.qb)=0 v(xcol8.xcell13.q)={vdd} v(xcol8.xcell13.qb)=0 v(xcol8.xcell14.q)={vdd} v(xcol8.xcell14.qb)=0 v(xcol8.xcell15.q)={vdd} v(xcol8.xcell15.qb)=0
.ic v(xol8.mem)={vdd} v(xcol9.xcell0.q)={vdd} v(xcol9.xcell0.qb)=0 v(xcol9.xcell1.q)={vdd} v(xcol9.xcell1.qb)=0 v(xcol9.xcell2.q)={vdd} v(xcol9.xcell2.qb)=0 v(xcol9.xcell3.q)={vdd}
.ic v(xcol9.xcell3.qb)=0 v(xcol9.xcell4.q)={vdd} v(xcol9.xcell4.qb)=0 v(xcol9.xcell5.q)={vdd} v(xcol9.xcell5.qb)=0 v(xcol9.xcell6.q)={vdd} v(xcol9.xcell6.qb)=0 v(xcol9.xcell7.q)={vdd}
.ic v(xcol9.xcell7.qb)=0 v(xcol9.xcell8.q)={vdd} v(xcol9.xcell8.qb)=0 v(xcol9.xcell9.q)={vdd} v(xcol9.xcell9.qb)=0 v(xcol9.xcell10.q)={vdd} v(xcol9.xcell10.qb)=0 v(xcol9.xcell11.q)={vdd}
.ic v(xcol9.xcell11.qb)=0 v(xcol9.xcell12.q)={vdd} v(xcol9.xcell12.qb)=0 v(xcol9.xcell13.q)={vdd} v(xcol9.xcell13.qb)=0 v(xcol9.xcell14.q)={vdd} v(xcol9.xcell14.qb)=0 v(xcol9.xcell15.q)={vdd}
.ic v(xcol9.xcell15.qb)=0 v(xol9.mem)={vdd} v(xcol10.xcell0.q)={vdd} v(xcol10.xcell0.qb)=0 v(xcol10.xcell1.q)={vdd} v(xcol10.xcell1.qb)=0 v(xcol10.xcell2.q)={vdd} v(xcol10.xcell2.qb)=0
.ic v(xcol10.xcell3.q)={vdd} v(xcol10.xcell3.qb)=0 v(xcol10.xcell4.q)={vdd} v(xcol10.xcell4.qb)=0 v(xcol10.xcell5.q)={vdd} v(xcol10.xcell5.qb)=0 v(xcol10.xcell6.q)={vdd} v(xcol10.xcell6.qb)=0
.ic v(xcol10.xcell7.q)={vdd} v(xcol10.xcell7.qb)=0 v(xcol10.xcell8.q)={vdd} v(xcol10.xcell8.qb)=0 v(xcol10.xcell9.q)={vdd} v(xcol10.xcell9.qb)=0 v(xcol10.xcell10.q)={vdd} v(xcol10.xcell10.qb)=0
.ic v(xcol10.xcell11.q)={vdd} v(xcol10.xcell11.qb)=0 v(xcol10.xcell12.q)={vdd} v(xcol10.xcell12.qb)=0 v(xcol10.xcell13.q)={vdd} v(xcol10.xcell13.qb)=0 v(xcol10.xcell14.q)={vdd} v(xcol10.xcell14.qb)=0
.ic v(xcol10.xcell15.q)={vdd} v(xcol10.xcell15.qb)=0 v(xol10.mem)={vdd} v(xcol11.xcell0.q)={vdd} v(xcol11.xcell0.qb)=0 v(xcol11.xcell1.q)={vdd} v(xcol11.xcell1.qb)=0 v(xcol11.xcell2.q)={vdd}
.ic v(xcol11.xcell2.qb)=0 v(xcol11.xcell3.q)={vdd} v(xcol11.xcell3.qb)=0 v(xcol11.xcell4.q)={vdd} v(xcol11.xcell4.qb)=0 v(xcol11.xcell5.q)={vdd} v(xcol11.xcell5.qb)=0 v(xcol11.xcell6.q)={vdd}
.ic v(xcol11.xcell6.qb)=0 v(xcol11.xcell7.q)={vdd} v(xcol11.xcell7.qb)=0 v(xcol11.xcell8.q)={vdd} v(xcol11.xcell8.qb)=0 v(xcol11.xcell9.q)={vdd} v(xcol11.xcell9.qb)=0 v(xcol11.xcell10.q)={vdd}
.ic v(xcol11.xcell10.qb)=0 v(xcol11.xcell11.q)={vdd} v(xcol11.xcell11.qb)=0 v(xcol11.xcell12.q)={vdd} v(xcol11.xcell12.qb)=0 v(xcol11.xcell13.q)={vdd} v(xcol11.xcell13.qb)=0 v(xcol11.xcell14.q)={vdd}
.ic v(xcol11.xcell14.qb)=0 v(xcol11.xcell15.q)={vdd} v(xcol11.xcell15.qb)=0 v(xol11.mem)={vdd} v(xcol12.xcell0.q)={vdd} v(xcol12.xcell0.qb)=0 v(xcol12.xcell1.q)={vdd} v(xcol12.xcell1.qb)=0
.ic v(xcol12.xcell2.q)={vdd} v(xcol12.xcell2.qb)=0 v(xcol12.xcell3.q)={vdd} v(xcol12.xcell3.qb)=0 v(xcol12.xcell4.q)={vdd} v(xcol12.xcell4.qb)=0 v(xcol12.xcell5.q)={vdd} v(xcol12.xcell5.qb)=0
.ic v(xcol12.xcell6.q)={vdd} v(xcol12.xcell6.qb)=0 v(xcol12.xcell7.q)={vdd} v(xcol12.xcell7.qb)=0 v(xcol12.xcell8.q)={vdd} v(xcol12.xcell8.qb)=0 v(xcol12.xcell9.q)={vdd} v(xcol12.xcell9.qb)=0
.ic v(xcol12.xcell10.q)={vdd} v(xcol12.xcell10.qb)=0 v(xcol12.xcell11.q)={vdd} v(xcol12.xcell11.qb)=0 v(xcol12.xcell12.q)={vdd} v(xcol12.xcell12.qb)=0 v(xcol12.xcell13.q)={vdd} v(xcol12.xcell13.qb)=0
.ic v(xcol12.xcell14.q)={vdd} v(xcol12.xcell14.qb)=0 v(xcol12.xcell15.q)={vdd} v(xcol12.xcell15.qb)=0 v(xol12.mem)={vdd} v(xcol13.xcell0.q)={vdd} v(xcol13.xcell0.qb)=0 v(xcol13.xcell1.q)={vdd}
.ic v(xcol13.xcell1.qb)=0 v(xcol13.xcell2.q)={vdd} v(xcol13.xcell2.qb)=0 v(xcol13.xcell3.q)={vdd} v(xcol13.xcell3.qb)=0 v(xcol13.xcell4.q)={vdd} v(xcol13.xcell4.qb)=0 v(xcol13.xcell5.q)={vdd}
.ic v(xcol13.xcell5.qb)=0 v(xcol13.xcell6.q)={vdd} v(xcol13.xcell6.qb)=0 v(xcol13.xcell7.q)={vdd} v(xcol13.xcell7.qb)=0 v(xcol13.xcell8.q)={vdd} v(xcol13.xcell8.qb)=0 v(xcol13.xcell9.q)={vdd}
.ic v(xcol13.xcell9.qb)=0 v(xcol13.xcell10.q)={vdd} v(xcol13.xcell10.qb)=0 v(xcol13.xcell11.q)={vdd} v(xcol13.xcell11.qb)=0 v(xcol13.xcell12.q)={vdd} v(xcol13.xcell12.qb)=0 v(xcol13.xcell13.q)={vdd}
.ic v(xcol13.xcell13.qb)=0 v(xcol13.xcell14.q)={vdd} v(xcol13.xcell14.qb)=0 v(xcol13.xcell15.q)={vdd} v(xcol13.xcell15.qb)=0 v(xol13.mem)={vdd} v(xcol14.xcell0.q)={vdd} v(xcol14.xcell0.qb)=0
.ic v(xcol14.xcell1.q)={vdd} v(xcol14.xcell1.qb)=0 v(xcol14.xcell2.q)={vdd} v(xcol14.xcell2.qb)=0 v(xcol14.xcell3.q)={vdd} v(xcol14.xcell3.qb)=0 v(xcol14.xcell4.q)={vdd} v(xcol14.xcell4.qb)=0
.ic v(xcol14.xcell5.q)={vdd} v(xcol14.xcell5.qb)=0 v(xcol14.xcell6.q)={vdd} v(xcol14.xcell6.qb)=0 v(xcol14.xcell7.q)={vdd} v(xcol14.xcell7.qb)=0 v(xcol14.xcell8.q)={vdd} v(xcol14.xcell8.qb)=0
.ic v(xcol14.xcell9.q)={vdd} v(xcol14.xcell9.qb)=0 v(xcol14.xcell10.q)={vdd} v(xcol14.xcell10.qb)=0 v(xcol14.xcell11.q)={vdd} v(xcol14.xcell11.qb)=0 v(xcol14.xcell12.q)={vdd} v(xcol14.xcell12.qb)=0
.ic v(xcol14.xcell13.q)={vdd} v(xcol14.xcell13.qb)=0 v(xcol14.xcell14.q)={vdd} v(xcol14.xcell14.qb)=0 v(xcol14.xcell15.q)={vdd} v(xcol14.xcell15.qb)=0 v(xol14.mem)={vdd} v(xcol15.xcell0.q)={vdd}
.ic v(xcol15.xcell0.qb)=0 v(xcol15.xcell1.q)={vdd} v(xcol15.xcell1.qb)=0 v(xcol15.xcell2.q)={vdd} v(xcol15.xcell2.qb)=0 v(xcol15.xcell3.q)={vdd} v(xcol15.xcell3.qb)=0 v(xcol15.xcell4.q)={vdd}
.ic v(xcol15.xcell4.qb)=0 v(xcol15.xcell5.q)={vdd} v(xcol15.xcell5.qb)=0 v(xcol15.xcell6.q)={vdd} v(xcol15.xcell6.qb)=0 v(xcol15.xcell7.q)={vdd} v(xcol15.xcell7.qb)=0 v(xcol15.xcell8.q)={vdd}
.ic v(xcol15.xcell8.qb)=0 v(xcol15.xcell9.q)={vdd} v(xcol15.xcell9.qb)=0 v(xcol15.xcell10.q)={vdd} v(xcol15.xcell10.qb)=0 v(xcol15.xcell11.q)={vdd} v(xcol15.xcell11.qb)=0 v(xcol15.xcell12.q)={vdd}
.ic v(xcol15.xcell12.qb)=0 v(xcol15.xcell13.q)={vdd} v(xcol15.xcell13.qb)=0 v(xcol15.xcell14.q)={vdd} v(xcol15.xcell14.qb)=0 v(xcol15.xcell15.q)={vdd} v(xcol15.xcell15.qb)=0 v(xol15.mem)={vdd}

* RUN
* Looser charge and voltage tolerances than the configuration's halve the time steps of the macro,
* whose 3,800 MOS make every step expensive.
* A 0.2 ns step limit keeps the time step from collapsing in the writes, as in func.
.options reltol=1e-3 chgtol=1e-13 vntol=1e-5 klu
.control
save i(vvdd_array) i(vvdd_row) i(vvdd_write) i(vvdd_out) i(vvdd_line) v(vdd_array)
tran 50p 230.0000n 0 0.2n
meas tran vsupply find v(vdd_array) at=98.0000n
meas tran charge_vdd_array_0_after_1 integ i(vvdd_array) from=120.0000n to=140.0000n
let e_vdd_array_0_after_1 = -charge_vdd_array_0_after_1*vsupply*1e12
meas tran charge_vdd_row_0_after_1 integ i(vvdd_row) from=118.0000n to=138.0000n
let e_vdd_row_0_after_1 = -charge_vdd_row_0_after_1*vsupply*1e12
meas tran charge_vdd_write_0_after_1 integ i(vvdd_write) from=118.0000n to=138.0000n
let e_vdd_write_0_after_1 = -charge_vdd_write_0_after_1*vsupply*1e12
meas tran charge_vdd_out_0_after_1 integ i(vvdd_out) from=118.0000n to=138.0000n
let e_vdd_out_0_after_1 = -charge_vdd_out_0_after_1*vsupply*1e12
meas tran charge_vdd_line_0_after_1 integ i(vvdd_line) from=118.0000n to=138.0000n
let e_vdd_line_0_after_1 = -charge_vdd_line_0_after_1*vsupply*1e12
let e_0_after_1_pj = e_vdd_array_0_after_1 + e_vdd_row_0_after_1 + e_vdd_write_0_after_1 + e_vdd_out_0_after_1 + e_vdd_line_0_after_1
meas tran charge_vdd_array_0_after_0 integ i(vvdd_array) from=140.0000n to=160.0000n
let e_vdd_array_0_after_0 = -charge_vdd_array_0_after_0*vsupply*1e12
meas tran charge_vdd_row_0_after_0 integ i(vvdd_row) from=138.0000n to=158.0000n
let e_vdd_row_0_after_0 = -charge_vdd_row_0_after_0*vsupply*1e12
meas tran charge_vdd_write_0_after_0 integ i(vvdd_write) from=138.0000n to=158.0000n
let e_vdd_write_0_after_0 = -charge_vdd_write_0_after_0*vsupply*1e12
meas tran charge_vdd_out_0_after_0 integ i(vvdd_out) from=138.0000n to=158.0000n
let e_vdd_out_0_after_0 = -charge_vdd_out_0_after_0*vsupply*1e12
meas tran charge_vdd_line_0_after_0 integ i(vvdd_line) from=138.0000n to=158.0000n
let e_vdd_line_0_after_0 = -charge_vdd_line_0_after_0*vsupply*1e12
let e_0_after_0_pj = e_vdd_array_0_after_0 + e_vdd_row_0_after_0 + e_vdd_write_0_after_0 + e_vdd_out_0_after_0 + e_vdd_line_0_after_0
meas tran charge_vdd_array_1_after_0 integ i(vvdd_array) from=160.0000n to=180.0000n
let e_vdd_array_1_after_0 = -charge_vdd_array_1_after_0*vsupply*1e12
meas tran charge_vdd_row_1_after_0 integ i(vvdd_row) from=158.0000n to=178.0000n
let e_vdd_row_1_after_0 = -charge_vdd_row_1_after_0*vsupply*1e12
meas tran charge_vdd_write_1_after_0 integ i(vvdd_write) from=158.0000n to=178.0000n
let e_vdd_write_1_after_0 = -charge_vdd_write_1_after_0*vsupply*1e12
meas tran charge_vdd_out_1_after_0 integ i(vvdd_out) from=158.0000n to=178.0000n
let e_vdd_out_1_after_0 = -charge_vdd_out_1_after_0*vsupply*1e12
meas tran charge_vdd_line_1_after_0 integ i(vvdd_line) from=158.0000n to=178.0000n
let e_vdd_line_1_after_0 = -charge_vdd_line_1_after_0*vsupply*1e12
let e_1_after_0_pj = e_vdd_array_1_after_0 + e_vdd_row_1_after_0 + e_vdd_write_1_after_0 + e_vdd_out_1_after_0 + e_vdd_line_1_after_0
meas tran charge_vdd_array_1_after_1 integ i(vvdd_array) from=180.0000n to=200.0000n
let e_vdd_array_1_after_1 = -charge_vdd_array_1_after_1*vsupply*1e12
meas tran charge_vdd_row_1_after_1 integ i(vvdd_row) from=178.0000n to=198.0000n
let e_vdd_row_1_after_1 = -charge_vdd_row_1_after_1*vsupply*1e12
meas tran charge_vdd_write_1_after_1 integ i(vvdd_write) from=178.0000n to=198.0000n
let e_vdd_write_1_after_1 = -charge_vdd_write_1_after_1*vsupply*1e12
meas tran charge_vdd_out_1_after_1 integ i(vvdd_out) from=178.0000n to=198.0000n
let e_vdd_out_1_after_1 = -charge_vdd_out_1_after_1*vsupply*1e12
meas tran charge_vdd_line_1_after_1 integ i(vvdd_line) from=178.0000n to=198.0000n
let e_vdd_line_1_after_1 = -charge_vdd_line_1_after_1*vsupply*1e12
let e_1_after_1_pj = e_vdd_array_1_after_1 + e_vdd_row_1_after_1 + e_vdd_write_1_after_1 + e_vdd_out_1_after_1 + e_vdd_line_1_after_1
let e_plain_pj = e_0_after_1_pj
let worst_case = 1
let e_vdd_array_pj = e_vdd_array_0_after_1
let e_vdd_row_pj = e_vdd_row_0_after_1
let e_vdd_write_pj = e_vdd_write_0_after_1
let e_vdd_out_pj = e_vdd_out_0_after_1
let e_vdd_line_pj = e_vdd_line_0_after_1
let larger = e_0_after_0_pj gt e_plain_pj
let e_plain_pj = e_plain_pj + (e_0_after_0_pj - e_plain_pj)*larger
let worst_case = worst_case + (2 - worst_case)*larger
let e_vdd_array_pj = e_vdd_array_pj + (e_vdd_array_0_after_0 - e_vdd_array_pj)*larger
let e_vdd_row_pj = e_vdd_row_pj + (e_vdd_row_0_after_0 - e_vdd_row_pj)*larger
let e_vdd_write_pj = e_vdd_write_pj + (e_vdd_write_0_after_0 - e_vdd_write_pj)*larger
let e_vdd_out_pj = e_vdd_out_pj + (e_vdd_out_0_after_0 - e_vdd_out_pj)*larger
let e_vdd_line_pj = e_vdd_line_pj + (e_vdd_line_0_after_0 - e_vdd_line_pj)*larger
let larger = e_1_after_0_pj gt e_plain_pj
let e_plain_pj = e_plain_pj + (e_1_after_0_pj - e_plain_pj)*larger
let worst_case = worst_case + (3 - worst_case)*larger
let e_vdd_array_pj = e_vdd_array_pj + (e_vdd_array_1_after_0 - e_vdd_array_pj)*larger
let e_vdd_row_pj = e_vdd_row_pj + (e_vdd_row_1_after_0 - e_vdd_row_pj)*larger
let e_vdd_write_pj = e_vdd_write_pj + (e_vdd_write_1_after_0 - e_vdd_write_pj)*larger
let e_vdd_out_pj = e_vdd_out_pj + (e_vdd_out_1_after_0 - e_vdd_out_pj)*larger
let e_vdd_line_pj = e_vdd_line_pj + (e_vdd_line_1_after_0 - e_vdd_line_pj)*larger
let larger = e_1_after_1_pj gt e_plain_pj
let e_plain_pj = e_plain_pj + (e_1_after_1_pj - e_plain_pj)*larger
let worst_case = worst_case + (4 - worst_case)*larger
let e_vdd_array_pj = e_vdd_array_pj + (e_vdd_array_1_after_1 - e_vdd_array_pj)*larger
let e_vdd_row_pj = e_vdd_row_pj + (e_vdd_row_1_after_1 - e_vdd_row_pj)*larger
let e_vdd_write_pj = e_vdd_write_pj + (e_vdd_write_1_after_1 - e_vdd_write_pj)*larger
let e_vdd_out_pj = e_vdd_out_pj + (e_vdd_out_1_after_1 - e_vdd_out_pj)*larger
let e_vdd_line_pj = e_vdd_line_pj + (e_vdd_line_1_after_1 - e_vdd_line_pj)*larger
if worst_case eq 1
  echo worst transition: 0 after 1
end
if worst_case eq 2
  echo worst transition: 0 after 0
end
if worst_case eq 3
  echo worst transition: 1 after 0
end
if worst_case eq 4
  echo worst transition: 1 after 1
end
print e_plain_pj e_0_after_1_pj e_0_after_0_pj e_1_after_0_pj e_1_after_1_pj
print e_vdd_array_pj e_vdd_row_pj e_vdd_write_pj e_vdd_out_pj e_vdd_line_pj
.endc
.end
