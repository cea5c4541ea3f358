* ==============================================================================
* pad.sp : bondpad with dual-diode ESD and pad metal
* ==============================================================================

.subckt pad pad vcc vss

* ---- ESD diodes ---------------------------------------------------------------
xesdup   vcc pad vss diodevdd_2kv     $ 2 kV HBM pair, about 25 fF at 0.5 V reverse
xesddown vcc pad vss diodevss_2kv     $ about 22 fF at 2 V reverse

* ---- pad metal ----------------------------------------------------------------
* The kit's bondpad model is empty, so the pad metal is an estimate of its own.
xmetal   pad vss cparasitic c=153f    $ brings pad and ESD to 200 fF at vcc - 0.5 V, typical corner

.ends pad
