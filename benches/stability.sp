* fatchop stability: phase margin of the channel's feedback loop, choppers held
* Tian's two runs give T = (Tv Ti - 1)/(Tv + Ti + 2). Far above crossover T rounds to 0, so
* its magnitude gets a 1e-30 floor before dB.
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
* phase 1 holds A, 2 holds B; cm 1, 2, 3 selects 0.2 V, VDD/2, VDD - 0.2 V
.param phase = 1 cm = 1 vac = 1 iac = 0
.param vcm = {cm == 1 ? 0.2 : (cm == 2 ? vdd/2 : vdd - 0.2)}
.param vd = {cm == 3 ? -10m : 10m} rinp = 2.5k
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 {phase == 2 ? vdl : 0}
Vtm0 tm0_s 0 {phase == 1 ? vdl : 0}
Vp outf out DC 0 AC {vac}
Ip 0 out DC 0 AC {iac}
.include optran.inc
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
foreach ph 1 2
  foreach c 1 2 3
    alterparam phase = $ph
    alterparam cm = $c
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
    meas ac lg10_db find tdb at=10
    meas ac fc when tdb=0 fall=last
    meas ac ph_fc find tph at=fc
    let fc_khz = fc/1e3
    let pm = 180 + ph_fc
    echo "fc_khz = $&fc_khz"
    echo "pm_deg = $&pm"
    set wr_singlescale
    set wr_vecnames
    wrdata loop_{$ph}_{$c}.dat tdb tph
  end
end
.endc
.end
