* ==============================================================================
* trial.sp : one-device layout trial, npn13G2 pair on rppd and hv switch
* ==============================================================================

.subckt trial vcc out in en vss

XRc    vcc  out  vss  rppd  w=1u l=2u
XQ1    out  in   emit vss   npn13G2  Nx=2          $ one instance for both emitters, so the extraction keeps its name
XMs    emit en   vss  vss   sg13_hv_nmos  w=2u l=0.45u ng=2

.ends trial
