.subckt plaincol wbl wblb wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pg dal so vdd vss
* The reference column without the technique: the read ports' sources on VSS, no limiter, detector or
* accelerator. dal is left open, so the column drops into rdcol's place in any bench.
* CELLS
xcell0 wbl wblb rbl wwl0 rwl0 vss vdd vss bitcell
xcell1 wbl wblb rbl wwl1 rwl1 vss vdd vss bitcell
xcell2 wbl wblb rbl wwl2 rwl2 vss vdd vss bitcell
xcell3 wbl wblb rbl wwl3 rwl3 vss vdd vss bitcell
xcell4 wbl wblb rbl wwl4 rwl4 vss vdd vss bitcell
xcell5 wbl wblb rbl wwl5 rwl5 vss vdd vss bitcell
xcell6 wbl wblb rbl wwl6 rwl6 vss vdd vss bitcell
xcell7 wbl wblb rbl wwl7 rwl7 vss vdd vss bitcell
xcell8 wbl wblb rbl wwl8 rwl8 vss vdd vss bitcell
xcell9 wbl wblb rbl wwl9 rwl9 vss vdd vss bitcell
xcell10 wbl wblb rbl wwl10 rwl10 vss vdd vss bitcell
xcell11 wbl wblb rbl wwl11 rwl11 vss vdd vss bitcell
xcell12 wbl wblb rbl wwl12 rwl12 vss vdd vss bitcell
xcell13 wbl wblb rbl wwl13 rwl13 vss vdd vss bitcell
xcell14 wbl wblb rbl wwl14 rwl14 vss vdd vss bitcell
xcell15 wbl wblb rbl wwl15 rwl15 vss vdd vss bitcell

* READ PATH
xread rbl pg so vdd vss plainpath

* WIRING
* The drawn column's extracted wiring on its bitlines (signoff/rdcol.toml, pex).
xwrbl rbl vss cparasitic c=11.40f
xwwbl wbl vss cparasitic c=6.79f
xwwblb wblb vss cparasitic c=8.92f
.ends
