Bitcell hold noise margin, Seevinck noise sources in the loop
.include ../cells/bitcell.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vlow low 0 0
xbw wwl low vdd 0 sg13g2_buf_1
xbr rwl low vdd 0 sg13g2_buf_1
xbh high vdd vdd 0 sg13g2_buf_1

* CELL WITH BROKEN LOOP
* Positive noise pushes q down on both inputs. Each sweep starts at 0.75 vdd,
* where only one state is stable, so the cell state is known. Half the supply
* is too little because the margin comes within a few mV of it at ss, -40 C.
xtrue high wwl inq q vdd 0 bitcell_half
xcomp high wwl inqb qb vdd 0 bitcell_half
vnoise noise 0 0
enq inq qb noise 0 1
enqb q inqb noise 0 1

* WHOLE CELL
* Instantiated only so that the listed cell file, and with it the halves
* above, is supplied in place of the deck's own copy.
xcell high high high wwl rwl low vdd 0 bitcell

* MEASURES
.csparam supply = {vdd}
.save v(q)
.control
let sweep = 0.75*supply
let half = supply/2
dc vnoise $&sweep -$&sweep -1m
meas dc noise_zero when v(q)=$&half rise=1
set zero = $&noise_zero
dc vnoise -$&sweep $&sweep 1m
meas dc noise_one when v(q)=$&half fall=1
let hnm = -1000*$zero
if noise_one < -$zero
  let hnm = 1000*noise_one
end
echo "hnm_mv = $&hnm"
.endc
.end
