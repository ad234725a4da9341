* fatchop gain: gain at the pins, d<V(OUT) - V(INN)> / d<V(INP) - V(INN)>, between VD = 5 and
* 25 mV, at three bridge common modes: 0.2 V, VDD/2 and VDD - 0.2 V, with VD positive at the
* first two and negative at the third, so that OUT stays 0.3 V from the rails.
* Six runs (three common modes, two inputs); each powers up held in phase B with its input
* applied, chops from 10 us, and is 26 us long; benches/chopavg.py
* averages the last two whole chop periods of each and prints gain.gain once per common mode
* (low, mid, high).
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.include hold_b.inc
* cm selects the common mode (1: 0.2 V, 2: VDD/2, 3: VDD - 0.2 V), size the input (1: 5 mV, 2: 25 mV)
.param cm = 1 size = 1
.param vcm = {cm == 1 ? 0.2 : (cm == 2 ? vdd/2 : vdd - 0.2)}
.param vd = {(cm == 3 ? -1 : 1)*(size == 1 ? 5m : 25m)} rinp = 2.5k
Ven  en_s  0 {vdl}
Vtie outf out 0
.save v(out) v(inp) v(inn) v(xdut.xamp.pha)
.control
set wr_singlescale
set wr_vecnames
set cases = ( low mid high )
set inputs = ( lo hi )
foreach c 1 2 3
  foreach b 1 2
    alterparam cm = $c
    alterparam size = $b
    reset
    tran 5n 26u uic
    let pha = v(xdut.xamp.pha)
    set case = $cases[$c]
    set input = $inputs[$b]
    wrdata gain_{$case}_{$input}.dat v(out) v(inp) v(inn) pha
  end
end
.endc
.end
