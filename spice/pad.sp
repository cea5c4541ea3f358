* ==============================================================================
* pad.sp : bondpad with dual-diode ESD and pad metal
* ==============================================================================

.subckt pad pad vcc vss

* ---- ESD diodes ---------------------------------------------------------------
xesdup   vcc pad vss diodevdd_2kv     $ 2 kV HBM pair, about 25 fF at 0.5 V reverse
xesddown vcc pad vss diodevss_2kv     $ about 22 fF at 2 V reverse

* ---- pad metal ----------------------------------------------------------------
* The kit's bondpad model is empty, so the pad metal is an estimate of its own.
* It is held to 137 fF, so pad and ESD stay within 200 fF at the wcs corner
* (217 fF there with 153 fF of metal). The drawn pad must not exceed it.
xmetal   pad vss cparasitic c=137f    $ pad and ESD 200 fF at the wcs corner, 186 fF at typical

.ends pad
