cml_window_tb : capture window of the retimers against the stream launch time

* ==============================================================================
* cml_window_tb.sp : serializer setup and hold on bench 2.5 GHz phases
* ==============================================================================

* ---- supplies and bias -------------------------------------------------------
Vcc    vcc  0  {vcc}
Vss    vss  0  0
Iref   vcc  nref 100u
Rref   vcc  nref 1meg
XMref  nref nref vss vss  sg13_lv_nmos  w=10u l=0.5u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
Rvbn   nref vbn  1k
Cvbn   vbn  vss  20p

* ---- 2.5 GHz phases at CK level, co 100 ps after ce, 50 ohm per side ---------
Vcep   cep_s 0  pulse({vcc-1.15} {vcc-0.85} 0    20p 20p 180p 400p)
Vcen   cen_s 0  pulse({vcc-0.85} {vcc-1.15} 0    20p 20p 180p 400p)
Vcop   cop_s 0  pulse({vcc-1.15} {vcc-0.85} 100p 20p 20p 180p 400p)
Vcon   con_s 0  pulse({vcc-0.85} {vcc-1.15} 100p 20p 20p 180p 400p)
Rcep   cep_s ce_p 50
Rcen   cen_s ce_n 50
Rcop   cop_s co_p 50
Rcon   con_s co_n 50

* ---- four streams, 50 ohm, launched together ---------------------------------
.param launch=0
Vr0p   r0p_s 0  pwl(
+ 0 {vcc-0.3} 1200p {vcc-0.3} 1220p {vcc} 1600p {vcc} 1620p {vcc-0.3} 2000p {vcc-0.3}
+ 2020p {vcc} 2800p {vcc} 2820p {vcc-0.3} 3600p {vcc-0.3} 3620p {vcc}
+ ) td={launch}
Vr0n   r0n_s 0  pwl(
+ 0 {vcc} 1200p {vcc} 1220p {vcc-0.3} 1600p {vcc-0.3} 1620p {vcc} 2000p {vcc}
+ 2020p {vcc-0.3} 2800p {vcc-0.3} 2820p {vcc} 3600p {vcc} 3620p {vcc-0.3}
+ ) td={launch}
Rr0p   r0p_s r0_p 50
Rr0n   r0n_s r0_n 50
Vr1p   r1p_s 0  pwl(
+ 0 {vcc-0.3} 400p {vcc-0.3} 420p {vcc} 800p {vcc} 820p {vcc-0.3} 1600p {vcc-0.3}
+ 1620p {vcc} 2000p {vcc} 2020p {vcc-0.3} 2400p {vcc-0.3} 2420p {vcc} 3600p {vcc}
+ 3620p {vcc-0.3} 4000p {vcc-0.3} 4020p {vcc}
+ ) td={launch}
Vr1n   r1n_s 0  pwl(
+ 0 {vcc} 400p {vcc} 420p {vcc-0.3} 800p {vcc-0.3} 820p {vcc} 1600p {vcc}
+ 1620p {vcc-0.3} 2000p {vcc-0.3} 2020p {vcc} 2400p {vcc} 2420p {vcc-0.3} 3600p {vcc-0.3}
+ 3620p {vcc} 4000p {vcc} 4020p {vcc-0.3}
+ ) td={launch}
Rr1p   r1p_s r1_p 50
Rr1n   r1n_s r1_n 50
Vr2p   r2p_s 0  pwl(
+ 0 {vcc-0.3} 1200p {vcc-0.3} 1220p {vcc} 1600p {vcc} 1620p {vcc-0.3} 2400p {vcc-0.3}
+ 2420p {vcc} 2800p {vcc} 2820p {vcc-0.3} 3600p {vcc-0.3} 3620p {vcc}
+ ) td={launch}
Vr2n   r2n_s 0  pwl(
+ 0 {vcc} 1200p {vcc} 1220p {vcc-0.3} 1600p {vcc-0.3} 1620p {vcc} 2400p {vcc}
+ 2420p {vcc-0.3} 2800p {vcc-0.3} 2820p {vcc} 3600p {vcc} 3620p {vcc-0.3}
+ ) td={launch}
Rr2p   r2p_s r2_p 50
Rr2n   r2n_s r2_n 50
Vr3p   r3p_s 0  pwl(
+ 0 {vcc-0.3} 2400p {vcc-0.3} 2420p {vcc} 2800p {vcc} 2820p {vcc-0.3}
+ ) td={launch}
Vr3n   r3n_s 0  pwl(
+ 0 {vcc} 2400p {vcc} 2420p {vcc-0.3} 2800p {vcc-0.3} 2820p {vcc}
+ ) td={launch}
Rr3p   r3p_s r3_p 50
Rr3n   r3n_s r3_n 50

* ---- serializer and the first latch of each chain ----------------------------
Xser   r0_p r0_n r1_p r1_n r2_p r2_n r3_p r3_n ce_p ce_n co_p co_n
+      e_p e_n o_p o_n vbn vcc vss cml_serializer
Xfe    e_p e_n ck_p ck_n fe_p fe_n vbn vcc vss cml_latch units=30
Xfo    o_p o_n ck_n ck_p fo_p fo_n vbn vcc vss cml_latch units=30
Vckp   ck_p 0 {vcc-0.9}
Vckn   ck_n 0 {vcc-1.1}

.option rshunt=1e9

.control
set num_threads=1
compose expect_e values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1
compose expect_o values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0
let nbits = 14
let cemid = 210p

* ---- launch sweep, one period in 20 ps steps around the centre ---------------
* The latency found at the centre launch (460 ps) is held for every other
* launch, so a capture on the wrong clock edge counts as a failure.
let first = 1
let lowest = 10000
let highest = -10000
let latency_e = -1
let latency_o = -1
foreach launch 460 260 280 300 320 340 360 380 400 420 440 480 500 520 540 560 580 600 620 640 660
  alterparam launch = {$launch}p
  reset
  tran 0.5p 4.4n
  let odd = 0
  let failed = 0
  foreach stream e o
    let sd = v({$stream}_p) - v({$stream}_n)
    let phase = cemid + 200p + odd * 100p
    let expected = (1 - odd) * expect_e + odd * expect_o
    let got = vector(nbits)
    let index = 0
    while index < nbits
      let moment = phase + 800p + index * 200p
      meas tran sampled find sd at=$&moment
      let got[index] = sampled gt 0
      let index = index + 1
    end
    let best = nbits
    let bestshift = -1
    let shift = 0
    while shift < 8
      let errors = 0
      let index = 0
      while index < nbits
        if got[index] ne expected[index + shift]
          let errors = errors + 1
        end
        let index = index + 1
      end
      if errors < best
        let best = errors
        let bestshift = shift
      end
      let shift = shift + 1
    end
    if first eq 1
      let latency_e = (1 - odd) * bestshift + odd * latency_e
      let latency_o = odd * bestshift + (1 - odd) * latency_o
    end
    let wanted = (1 - odd) * latency_e + odd * latency_o
    if best gt 0
      let failed = 1
    end
    if bestshift ne wanted
      let failed = 1
    end
    let odd = 1
  end
  let first = 0
  let start = $launch
  let pass = 1 - failed
  echo "pass_launch_{$launch} = $&pass"
  if pass eq 1
    if start lt lowest
      let lowest = start
    end
    if start gt highest
      let highest = start
    end
  end
end

* ---- window against the even capture edge (ce_p falling) ---------------------
let ced = v(ce_p) - v(ce_n)
meas tran tce when ced=0 fall=1 td=0.1n
let window_start = lowest + 10 - tce * 1e12 - 400
let window_end = highest + 10 - tce * 1e12 - 400
let hold = window_start + 300
let setup = -window_end
echo "latency_e_bits = $&latency_e"
echo "latency_o_bits = $&latency_o"
echo "window_start_ps = $&window_start"
echo "window_end_ps = $&window_end"
echo "hold_odd_ps = $&hold"
echo "setup_even_ps = $&setup"
.endc
.end
