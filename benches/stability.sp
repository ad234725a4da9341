* fatchop stability: phase margin of the channel's feedback loop, choppers held
* The loop (bridge, network, 10 pF) is broken between OUT and OUTF by a zero-volt probe Vp with a
* current injector Ip at OUT (Tian's two runs: voltage injection, then current injection). With
* Tv = -v(OUT)/v(OUTF) from the first and Ti = i_amp/i_net from the second (the injected current's
* parts into the amplifier's output and into the network), the loop gain is
*     T = (Tv Ti - 1) / (Tv + Ti + 2)
* (Middlebrook's result for the two injections; checked on a one-pole loop of known gain).
* Far above crossover Tv Ti rounds to 1 and T to 0, so its magnitude gets a 1e-30 floor before dB.
* Six points: phase A held (TM = 01), then B (TM = 10), each at VCM = 0.2 V, VDD/2, VDD - 0.2 V
* with VD = +10, +10, -10 mV, so that OUT stays inside its range (design review R7).
* Prints, for each point in that order: vout (the operating point of OUT, R7), lg10_db (loop gain
* at 10 Hz: over 60 dB shows the loop is really broken, R8), fc_khz (crossover) and pm_deg.
.include ../analog/fatchop.spice
.include setup.inc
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
  end
end
.endc
.end
