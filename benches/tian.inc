* Tian's loop measurement over the deck's cases, shared by the stability benches
* The deck maps its parameter case to its held phase, common mode and loads, and sets the list
* cases and the operating-point transient (optran) in a .control block before this one.
* T = (Tv Ti - 1)/(Tv + Ti + 2). Far above crossover T rounds to 0, so its magnitude gets a
* 1e-30 floor before dB.
.control
foreach k $cases
  alterparam case = $k
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let vout = v(out)
  echo "vout = $&vout"
  ac dec 20 1 100meg
  set vrun = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 1 100meg
  let tv = -{$vrun}.v(out)/{$vrun}.v(outf)
  let i_net = -i(vp)
  let ti = (1 - i_net)/i_net
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(mag(tloop) + 1e-30)
  let tph = 180/pi*cph(tloop)

* ngspice keeps a vector's old value when a meas fails, so each figure is cleared to a value
* that no measurement gives, and a case whose measurement fails prints nothing for it
  let lg10_db = 1e30
  let fc = 0
  let ph_fc = 1e30
  meas ac lg10_db find tdb at=10
  if lg10_db < 1e29
    echo "lg10_db = $&lg10_db"
  end
  meas ac fc when tdb=0 fall=last
  if fc > 0
    meas ac ph_fc find tph at=fc
    let fc_khz = fc/1e3
    echo "fc_khz = $&fc_khz"
  end
  if ph_fc < 1e29
    let pm = 180 + ph_fc
    echo "pm_deg = $&pm"
  end
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$k}.dat tdb tph
end
.endc
