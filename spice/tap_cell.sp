* ==============================================================================
* tap_cell.sp : even and odd HBT columns of one tap
* ==============================================================================

* nx is the tap full scale in mA. The even column conducts while ck_p is high,
* and a high selected input pulls current from pad_n.

.subckt tap_cell e_p e_n o_p o_n ck_p ck_n pad_p pad_n tail vbn vcc vss nx=1 alive=0.04

* ---- clock pair ---------------------------------------------------------------
xqce   even ck_p tail vss npn13G2 Nx={nx}    $ full tap current, 1 mA per Nx
xqco   odd  ck_n tail vss npn13G2 Nx={nx}    $ full tap current, 1 mA per Nx

* ---- even data pair -----------------------------------------------------------
xqep   pad_n e_p even vss npn13G2 Nx={nx}    $ 1 mA per Nx at full scale, peak fT density
xqen   pad_p e_n even vss npn13G2 Nx={nx}    $ 1 mA per Nx at full scale

* ---- odd data pair ------------------------------------------------------------
xqop   pad_n o_p odd  vss npn13G2 Nx={nx}    $ 1 mA per Nx at full scale
xqon   pad_p o_n odd  vss npn13G2 Nx={nx}    $ 1 mA per Nx at full scale

* ---- keep-alive ---------------------------------------------------------------
* A small sink on each column emitter holds a deselected column near its
* working level, so a small code does not first have to discharge it. The
* emitters sit at 1.1 to 1.6 V, so an rppd drops 0.7 V ahead of the sg13_lv
* mirror and keeps its drain under 0.9 V.
xrke   even ke vss rppd w={nx*alive*12.5u} l=33.4u                                                    $ 0.7 V at the keep-alive current
xrko   odd  ko vss rppd w={nx*alive*12.5u} l=33.4u                                                    $ 0.7 V at the keep-alive current
xmke   ke vbn vss vss sg13_lv_nmos w={nx*alive*100u} l=0.5u ng={max(1,floor(0.5+nx*alive*20))} ad={nx*alive*17p} as={nx*alive*34p} pd={nx*alive*200u+0.68u} ps={nx*alive*200u+0.68u}  $ alive times the tap current, 10u per 100 uA in fingers near 5u
xmko   ko vbn vss vss sg13_lv_nmos w={nx*alive*100u} l=0.5u ng={max(1,floor(0.5+nx*alive*20))} ad={nx*alive*17p} as={nx*alive*34p} pd={nx*alive*200u+0.68u} ps={nx*alive*200u+0.68u}  $ alive times the tap current, 10u per 100 uA

.ends tap_cell
