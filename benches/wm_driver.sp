Write margin through the write driver, write wordline swept against the driven bitlines
.include ../cells/wrdrv.sp
.include ../cells/bitcell.sp

* SUPPLY
vdd vdd 0 {vdd}

* WORDLINE
* As in the wm bench, the wordline buffer runs from a swept rail with its input tied to that rail,
* and each ramp takes 2 us. The rail is high at first, for a full write of 1.
vwl rail 0 pwl(0 0 4.5n 0 4.55n {vdd} 15n {vdd} 15.05n 0 30n 0 2030n {vdd} 2035n {vdd} 2035.05n 0 2050n 0 4050n {vdd})
xbw wwl rail rail 0 sg13g2_buf_2
xcw wwl 0 cparasitic c=20f

* WRITE CONTROLS
* Three back-to-back writes. WCLK falls ahead of the first to open the data latch and then follows
* CLK, WDE stays high throughout, and WWLD rises after each wordline and falls after it.
vclk clk_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd} 14n {vdd} 14.05n 0 20n 0 20.05n {vdd} 2034n {vdd} 2034.05n 0 2040n 0 2040.05n {vdd})
xbclk clk clk_src vdd 0 sg13g2_buf_1
vwde wde_src 0 pwl(0 0 4.3n 0 4.35n {vdd})
xbwde wde wde_src vdd 0 sg13g2_buf_1
vwwld wwld_src 0 pwl(0 0 5n 0 5.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n {vdd} 2036n {vdd} 2036.05n 0 2041n 0 2041.05n {vdd})
xbwwld wwld wwld_src vdd 0 sg13g2_buf_1
vd d_src 0 pwl(0 {vdd} 18n {vdd} 18.05n 0 2038n 0 2038.05n {vdd})
xbd d d_src vdd 0 sg13g2_buf_1

* DRIVER AND COLUMN
xdrv d clk wde wwld wbl wblb vdd 0 wrdrv
xcell0 wbl wblb vdd wwl 0 0 vdd 0 bitcell
xcell1 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell2 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell3 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell4 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell5 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell6 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell7 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell8 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell9 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell10 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell11 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell12 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell13 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell14 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcell15 wbl wblb vdd 0 0 0 vdd 0 bitcell
xcbl wbl 0 cparasitic c=10f
xcblb wblb 0 cparasitic c=10f

* CELLS START
* Every cell starts from a stored 0, since the operating point leaves them at their metastable points
* at cold corners.
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}

* MEASURES
.save v(wwl) v(xcell0.q)
* The 0.2 ns step limit is needed because with 1 ns steps about one sample in 20 stopped with "timestep
* too small" as the written cell flipped.
.tran 1n 4050n 0 0.2n
.meas tran start_one find v(xcell0.q) at=29n
.meas tran start_zero find v(xcell0.q) at=2049n
.meas tran wwl_zero find v(wwl) when v(xcell0.q)={vdd/2} fall=1 td=30n
.meas tran wwl_one find v(wwl) when v(xcell0.q)={vdd/2} rise=1 td=2050n
.meas tran wm_mv param='1000*(vdd - max(wwl_zero, wwl_one)) - 1e4*((start_one < 0.9*vdd) + (start_zero > 0.1*vdd))'
.end
