* Written by scripts/gen_tusvel.py; edit the script, not this file.
.include bitcell.sp
.include rdpath.sp
.include rdcol.sp
.include replica.sp
.include coltime.sp
.include wrdrv.sp
.include rowdec.sp
.include outlat.sp
.include linebuf.sp

.subckt tusvel clk mode ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ rwle rwlh wwle pche dae qle wde vdd_array vdd_row vdd_write vdd_out vdd_line vss

* CLOCK AND CONTROL LINES
* Each controller output sees one gate; the line across the columns is driven here.
xbclk clk clkl vdd_line vss linebuf
xbrwlh rwlh rwlhl vdd_line vss linebuf
xbdae dae dael vdd_line vss linebuf
xbqle qle qlel vdd_line vss linebuf
xbpche pche pchel vdd_line vss linebuf
xbwde wde wdel vdd_line vss linebuf

* COLUMN TIMING
* One driver for the precharge gates, accelerator enables and output latch lines of all 16 columns.
xtime gclk pchel dael qlel rwlhl mode rso pg dal opn_n stb
+ vdd_line vss coltime

* REPLICA COLUMN
* Times the fast-mode read-1 strobe.
xrep rrwl pg dal rso vdd_array vss replica

* ROW DECODER
xrow a0 a1 a2 a3 ce we mode clkl rwle rwlhl wwle
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwld gclk wclk rrwl vdd_row vss rowdec

* ROW AND LINE WIRES
xwrwl0 rwl0 vss cparasitic c=12f
xwwwl0 wwl0 vss cparasitic c=12f
xwrwl1 rwl1 vss cparasitic c=12f
xwwwl1 wwl1 vss cparasitic c=12f
xwrwl2 rwl2 vss cparasitic c=12f
xwwwl2 wwl2 vss cparasitic c=12f
xwrwl3 rwl3 vss cparasitic c=12f
xwwwl3 wwl3 vss cparasitic c=12f
xwrwl4 rwl4 vss cparasitic c=12f
xwwwl4 wwl4 vss cparasitic c=12f
xwrwl5 rwl5 vss cparasitic c=12f
xwwwl5 wwl5 vss cparasitic c=12f
xwrwl6 rwl6 vss cparasitic c=12f
xwwwl6 wwl6 vss cparasitic c=12f
xwrwl7 rwl7 vss cparasitic c=12f
xwwwl7 wwl7 vss cparasitic c=12f
xwrwl8 rwl8 vss cparasitic c=12f
xwwwl8 wwl8 vss cparasitic c=12f
xwrwl9 rwl9 vss cparasitic c=12f
xwwwl9 wwl9 vss cparasitic c=12f
xwrwl10 rwl10 vss cparasitic c=12f
xwwwl10 wwl10 vss cparasitic c=12f
xwrwl11 rwl11 vss cparasitic c=12f
xwwwl11 wwl11 vss cparasitic c=12f
xwrwl12 rwl12 vss cparasitic c=12f
xwwwl12 wwl12 vss cparasitic c=12f
xwrwl13 rwl13 vss cparasitic c=12f
xwwwl13 wwl13 vss cparasitic c=12f
xwrwl14 rwl14 vss cparasitic c=12f
xwwwl14 wwl14 vss cparasitic c=12f
xwrwl15 rwl15 vss cparasitic c=12f
xwwwl15 wwl15 vss cparasitic c=12f
xwrrwl rrwl vss cparasitic c=12f
xwgclk gclk vss cparasitic c=12f
xwwclk wclk vss cparasitic c=12f
xwrwlhl rwlhl vss cparasitic c=12f
xwdael dael vss cparasitic c=12f
xwqlel qlel vss cparasitic c=12f
xwpchel pchel vss cparasitic c=12f
xwwdel wdel vss cparasitic c=12f
xwpg pg vss cparasitic c=12f
xwdal dal vss cparasitic c=12f
xwopn_n opn_n vss cparasitic c=12f
xwstb stb vss cparasitic c=12f

* COLUMNS
xcol0 wbl0 wblb0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so0 vdd_array vss rdcol
xwd0 d0 wclk wdel wwld wbl0 wblb0 vdd_write vss wrdrv
xol0 so0 opn_n stb q0 vdd_out vss outlat
xcol1 wbl1 wblb1
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so1 vdd_array vss rdcol
xwd1 d1 wclk wdel wwld wbl1 wblb1 vdd_write vss wrdrv
xol1 so1 opn_n stb q1 vdd_out vss outlat
xcol2 wbl2 wblb2
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so2 vdd_array vss rdcol
xwd2 d2 wclk wdel wwld wbl2 wblb2 vdd_write vss wrdrv
xol2 so2 opn_n stb q2 vdd_out vss outlat
xcol3 wbl3 wblb3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so3 vdd_array vss rdcol
xwd3 d3 wclk wdel wwld wbl3 wblb3 vdd_write vss wrdrv
xol3 so3 opn_n stb q3 vdd_out vss outlat
xcol4 wbl4 wblb4
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so4 vdd_array vss rdcol
xwd4 d4 wclk wdel wwld wbl4 wblb4 vdd_write vss wrdrv
xol4 so4 opn_n stb q4 vdd_out vss outlat
xcol5 wbl5 wblb5
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so5 vdd_array vss rdcol
xwd5 d5 wclk wdel wwld wbl5 wblb5 vdd_write vss wrdrv
xol5 so5 opn_n stb q5 vdd_out vss outlat
xcol6 wbl6 wblb6
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so6 vdd_array vss rdcol
xwd6 d6 wclk wdel wwld wbl6 wblb6 vdd_write vss wrdrv
xol6 so6 opn_n stb q6 vdd_out vss outlat
xcol7 wbl7 wblb7
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so7 vdd_array vss rdcol
xwd7 d7 wclk wdel wwld wbl7 wblb7 vdd_write vss wrdrv
xol7 so7 opn_n stb q7 vdd_out vss outlat
xcol8 wbl8 wblb8
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so8 vdd_array vss rdcol
xwd8 d8 wclk wdel wwld wbl8 wblb8 vdd_write vss wrdrv
xol8 so8 opn_n stb q8 vdd_out vss outlat
xcol9 wbl9 wblb9
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so9 vdd_array vss rdcol
xwd9 d9 wclk wdel wwld wbl9 wblb9 vdd_write vss wrdrv
xol9 so9 opn_n stb q9 vdd_out vss outlat
xcol10 wbl10 wblb10
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so10 vdd_array vss rdcol
xwd10 d10 wclk wdel wwld wbl10 wblb10 vdd_write vss wrdrv
xol10 so10 opn_n stb q10 vdd_out vss outlat
xcol11 wbl11 wblb11
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so11 vdd_array vss rdcol
xwd11 d11 wclk wdel wwld wbl11 wblb11 vdd_write vss wrdrv
xol11 so11 opn_n stb q11 vdd_out vss outlat
xcol12 wbl12 wblb12
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so12 vdd_array vss rdcol
xwd12 d12 wclk wdel wwld wbl12 wblb12 vdd_write vss wrdrv
xol12 so12 opn_n stb q12 vdd_out vss outlat
xcol13 wbl13 wblb13
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so13 vdd_array vss rdcol
xwd13 d13 wclk wdel wwld wbl13 wblb13 vdd_write vss wrdrv
xol13 so13 opn_n stb q13 vdd_out vss outlat
xcol14 wbl14 wblb14
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so14 vdd_array vss rdcol
xwd14 d14 wclk wdel wwld wbl14 wblb14 vdd_write vss wrdrv
xol14 so14 opn_n stb q14 vdd_out vss outlat
xcol15 wbl15 wblb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pg dal so15 vdd_array vss rdcol
xwd15 d15 wclk wdel wwld wbl15 wblb15 vdd_write vss wrdrv
xol15 so15 opn_n stb q15 vdd_out vss outlat
.ends
