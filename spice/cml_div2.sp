* ==============================================================================
* cml_div2.sp : static HBT divide-by-2 with quadrature followers
* ==============================================================================

.subckt cml_div2 ck_p ck_n i_p i_n q_p q_n vbn vcc vss units=10 follow=5

* ---- master latch, transparent on ck_n ---------------------------------------
XRm1   vcc  mq_p vss  rppd  w={units*0.1665u} l=1.46u    $ 0.27 V, keeps the CK swing inside 0.25 +/- 0.05 V
XRm2   vcc  mq_n vss  rppd  w={units*0.1665u} l=1.46u    $ as XRm1
XQm1   mq_n sq_n mtrk vss   npn13G2  Nx=1               $ inverted slave output closes the loop
XQm2   mq_p sq_p mtrk vss   npn13G2  Nx=1               $ smallest device, 1 mA
XQm3   mq_n mq_p mhld vss   npn13G2  Nx=1               $ hold pair
XQm4   mq_p mq_n mhld vss   npn13G2  Nx=1               $ hold pair
XQm5   mtrk ck_n mtl  vss   npn13G2  Nx=1               $ clock pair
XQm6   mhld ck_p mtl  vss   npn13G2  Nx=1               $ clock pair
XMm    mtl  vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={units}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ 100 uA per unit from vbn

* ---- slave latch, transparent on ck_p ----------------------------------------
XRs1   vcc  sq_p vss  rppd  w={units*0.1665u} l=1.46u    $ as XRm1
XRs2   vcc  sq_n vss  rppd  w={units*0.1665u} l=1.46u    $ as XRm1
XQs1   sq_n mq_p strk vss   npn13G2  Nx=1               $ takes the master directly
XQs2   sq_p mq_n strk vss   npn13G2  Nx=1               $ as XQs1
XQs3   sq_n sq_p shld vss   npn13G2  Nx=1               $ hold pair
XQs4   sq_p sq_n shld vss   npn13G2  Nx=1               $ hold pair
XQs5   strk ck_p stl  vss   npn13G2  Nx=1               $ clock pair
XQs6   shld ck_n stl  vss   npn13G2  Nx=1               $ clock pair
XMs    stl  vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={units}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ 100 uA per unit from vbn

* ---- followers to CK level ---------------------------------------------------
* Each sink hangs below an rppd that drops about 0.6 V, so the sg13_lv drain
* stays under 1.2 V while the output sits near vcc - 0.9 V at the fast corner.
XQfi1  vcc  sq_p i_p  vss   npn13G2  Nx=1               $ one Vbe down from the slave
XQfi2  vcc  sq_n i_n  vss   npn13G2  Nx=1               $ as XQfi1
XQfq1  vcc  mq_p q_p  vss   npn13G2  Nx=1               $ one Vbe down from the master
XQfq2  vcc  mq_n q_n  vss   npn13G2  Nx=1               $ as XQfq1
XRfi1  i_p  fi1  vss  rppd  w={follow*0.2u}  l=4.35u    $ 0.6 V at the follower current
XRfi2  i_n  fi2  vss  rppd  w={follow*0.2u}  l=4.35u    $ as XRfi1
XRfq1  q_p  fq1  vss  rppd  w={follow*0.2u}  l=4.35u    $ as XRfi1
XRfq2  q_n  fq2  vss  rppd  w={follow*0.2u}  l=4.35u    $ as XRfi1
XMfi1  fi1  vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={follow}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ follower sink, sets the falling slew
XMfi2  fi2  vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={follow}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ as XMfi1
XMfq1  fq1  vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={follow}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ as XMfi1
XMfq2  fq2  vbn  vss  vss   sg13_lv_nmos  w=10u l=0.5u ng=2 m={follow}
+      as=3.4p ad=1.7p ps=21.4u pd=10.7u                $ as XMfi1

.ends cml_div2
