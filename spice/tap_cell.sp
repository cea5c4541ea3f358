* ==============================================================================
* tap_cell.sp : even and odd HBT columns of one tap
* ==============================================================================

* nx is the tap full scale in mA. The even column conducts while ck_p is high,
* and a high selected input pulls current from pad_n.

.subckt tap_cell e_p e_n o_p o_n ck_p ck_n pad_p pad_n tail vbn vcc vss nx=1 alive=0.008

* Every data pair hangs its collectors on the pads, so the data pairs run at
* 2 mA per emitter to keep the pad node under 400 fF with every tap at full
* scale on one pad. The 1 mA taps keep one emitter.
.param nd = {max(1, floor(nx / 2))}

* ---- clock pair ---------------------------------------------------------------
xqce   even ck_p tail vss npn13G2 Nx={nx}    $ full tap current, 1 mA per Nx
xqco   odd  ck_n tail vss npn13G2 Nx={nx}    $ full tap current, 1 mA per Nx

* ---- even data pair -----------------------------------------------------------
xqep   pad_n e_p even vss npn13G2 Nx={nd}    $ 2 mA per Nx above the 1 mA taps, near peak fT at 125 C
xqen   pad_p e_n even vss npn13G2 Nx={nd}    $ 2 mA per Nx at full scale

* ---- odd data pair ------------------------------------------------------------
xqop   pad_n o_p odd  vss npn13G2 Nx={nd}    $ 2 mA per Nx at full scale
xqon   pad_p o_n odd  vss npn13G2 Nx={nd}    $ 2 mA per Nx at full scale

* ---- keep-alive ---------------------------------------------------------------
* A small sink on each column emitter holds a deselected column near its
* working level, so a small code does not first have to discharge it. The
* sink is steered to the pads by that column's own data, so alive stays
* under 1 % of the tap to keep the ghost tap within limits. The emitters sit
* at 1.0 to 1.6 V, so a small sg13_hv diode drops about 0.75 V ahead of the
* sg13_lv mirror. A resistor for that drop is over 100 um long at 8 uA and
* loads the emitter of a 1 mA tap with more than 10 fF.
xmhe   even even ke vss sg13_hv_nmos w={max(0.6u,nx*alive*75u)} l=0.45u ng=1 ad={max(0.6u,nx*alive*75u)*0.34u} as={max(0.6u,nx*alive*75u)*0.34u} pd={2*max(0.6u,nx*alive*75u)+0.68u} ps={2*max(0.6u,nx*alive*75u)+0.68u}  $ 0.75u per 10 uA, the same drop on every tap
xmho   odd  odd  ko vss sg13_hv_nmos w={max(0.6u,nx*alive*75u)} l=0.45u ng=1 ad={max(0.6u,nx*alive*75u)*0.34u} as={max(0.6u,nx*alive*75u)*0.34u} pd={2*max(0.6u,nx*alive*75u)+0.68u} ps={2*max(0.6u,nx*alive*75u)+0.68u}  $ 0.75u per 10 uA
xmke   ke vbn vss vss sg13_lv_nmos w={nx*alive*100u} l=0.5u ng={max(1,floor(0.5+nx*alive*20))} ad={nx*alive*17p} as={nx*alive*34p} pd={nx*alive*200u+0.68u} ps={nx*alive*200u+0.68u}  $ alive times the tap current, 10u per 100 uA
xmko   ko vbn vss vss sg13_lv_nmos w={nx*alive*100u} l=0.5u ng={max(1,floor(0.5+nx*alive*20))} ad={nx*alive*17p} as={nx*alive*34p} pd={nx*alive*200u+0.68u} ps={nx*alive*200u+0.68u}  $ alive times the tap current, 10u per 100 uA

.ends tap_cell
