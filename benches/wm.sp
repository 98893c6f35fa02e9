Bitcell write margin, write wordline swept against held bitlines
.include ../cells/bitcell.sp

* SUPPLY
vdd vdd 0 {vdd}
vlow low 0 0

* WORDLINE
* The wordline buffer runs from a swept rail with its input tied to that rail,
* so WWL follows the sweep through a real driver. Each ramp takes 2 us because
* the flip slows down near the trip point at -40 C, and a ten times faster
* ramp reads about 13 mV low.
vwl rail 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 20n 0 2020n {vdd} 2025n {vdd} 2025.05n 0 2050n 0 4050n {vdd})
xbw wwl rail rail 0 sg13g2_buf_2
xbr rwl low vdd 0 sg13g2_buf_1

* BITLINES
* The cell starts written to 1, then each ramp writes the opposite value.
vd data 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 2040n 0 2040.05n {vdd})
vdb datab 0 pwl(0 0 10n 0 10.05n {vdd} 2040n {vdd} 2040.05n 0)
xbd wbl data vdd 0 sg13g2_buf_2
xbdb wblb datab vdd 0 sg13g2_buf_2
xcd wbl 0 cparasitic c=5f
xcdb wblb 0 cparasitic c=5f
xbh rbl vdd vdd 0 sg13g2_buf_1

* CELL
xcell wbl wblb rbl wwl rwl low vdd 0 bitcell

* MEASURES
.save v(wwl) v(xcell.q)
.tran 1n 4050n
.meas tran wwl_zero find v(wwl) when v(xcell.q)={vdd/2} fall=1 td=20n
.meas tran wwl_one find v(wwl) when v(xcell.q)={vdd/2} rise=1 td=2050n
.meas tran wm_mv param='1000*(vdd - max(wwl_zero, wwl_one))'
.end
