tap_stress_tb : static junction and drain voltages of the output stage

* ==============================================================================
* tap_stress_tb.sp : worst static voltages at codes 0 and 15
* ==============================================================================

vvcc   vcc 0 {vcc}
vvss   vss 0 0
vvdd   vdd 0 {vdd}

* ---- bias ---------------------------------------------------------------------
iref   vdd  ref 100u
rref   ref  vbn 1k
xmref  vbn  vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u

* ---- static drive -------------------------------------------------------------
* Data and clocks sit at their extremes, so one column of every tap and one
* side of every selector carry the whole current.
vsign  sign   0 {vcc}
vsignb sign_b 0 0
vmag   mag    0 {vdd}
vhi    dhi    0 {vcc}
vlo    dlo    0 {vcc-0.3}
vckh   ckh    0 {vcc-0.9}
vckl   ckl    0 {vcc-1.15}
vt3    t3     0 {vcc}
rhi    dhi    hi  100
rlo    dlo    lo  100
rckh   ckh    ch  50
rckl   ckl    cl  50

xdut   hi lo hi lo hi lo hi lo hi lo
+      lo hi lo hi lo hi lo hi lo hi
+      ch cl ch cl pad_p pad_n
+      sign sign_b sign sign_b sign sign_b sign sign_b sign sign_b
+      mag mag mag mag mag mag mag mag mag mag mag mag mag mag mag mag mag mag mag mag
+      0 0 0 t3 vbn vdd vcc vss tap_array
rfar   pad_p pad_n 100

.control
set num_threads=1
set pass = 1
while $pass < 3
  if $pass = 2
    alter vmag dc = 0
  end
  op
  let vce_sel = 0
  let vce_data = 0
  let vce_clock = 0
  let lv_max = 0
  let pad_top = v(pad_p)
  if v(pad_n) > pad_top
    let pad_top = v(pad_n)
  end

  foreach tp m1 mh 0 ph p1
    foreach col e o
      let x = v(xdut.y{$col}p_$tp) - v(xdut.xp{$col}_{$tp}.tail_s)
      if x > vce_sel
        let vce_sel = x
      end
      let x = v(xdut.y{$col}n_$tp) - v(xdut.xp{$col}_{$tp}.tail_s)
      if x > vce_sel
        let vce_sel = x
      end
      let x = v(xdut.xp{$col}_{$tp}.mid_s)
      if x > lv_max
        let lv_max = x
      end
    end
    foreach col even odd
      let x = pad_top - v(xdut.xc_{$tp}.$col)
      if x > vce_data
        let vce_data = x
      end
      let x = v(xdut.xc_{$tp}.$col) - v(xdut.tail_$tp)
      if x > vce_clock
        let vce_clock = x
      end
    end
    foreach col ke ko
      let x = v(xdut.xc_{$tp}.$col)
      if x > lv_max
        let lv_max = x
      end
    end
    let x = v(xdut.tail_$tp)
    if x > lv_max
      let lv_max = x
    end
  end

  if $pass = 1
    echo "vce_selector_max_v_code15 = $&vce_sel"
    echo "vce_data_max_v_code15 = $&vce_data"
    echo "vce_clock_max_v_code15 = $&vce_clock"
    echo "lv_drain_max_v_code15 = $&lv_max"
  else
    echo "vce_selector_max_v_code0 = $&vce_sel"
    echo "vce_data_max_v_code0 = $&vce_data"
    echo "vce_clock_max_v_code0 = $&vce_clock"
    echo "lv_drain_max_v_code0 = $&lv_max"
  end
  let next = $pass + 1
  set pass = $&next
end
.endc

.end
