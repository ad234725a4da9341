* fatchop notch_gap: OUT at a running notch's sampling edge, choppers held, steps of 0.05 ns
* Each NQ_L or NB_L edge opens the sampling path before the next capacitor joins OUT, so for a few
* ns OUT carries no Cs and the output stage's inner Miller loop sees almost no load. The deck runs
* the notch from fc_ctrl_lines with phase A held, which the controller never does, so OUT is flat
* but for the notch. The operating point is the tracking state of the held benches (every line
* low); NB_L rises at 10 ns and NS_L at 20 ns, so the latch is primed, bank 0 holds OUTN, and bank 1
* samples OUT on its A capacitor while its B capacitor stays empty. At 0.1 us NQ_L rises and the
* empty B capacitor joins OUT through its three switches, the largest step that a sample can put
* on OUT (about 0.2 V). The steps of at most 0.05 ns resolve the inner loop's 100 to 200 MHz,
* which the channel benches' 20 ns gear steps damp.
.include ../analog/fatchop.spice
.include setup_held.inc
.include sources.inc
.param ctrl_cosim = 2 lines_notch = 1 lines_phase = 1 lines_edge = 0.1u t_stop = 0.3u
.param vcm = {vdd/2} vd = 0 rinp = 2.5k notch = 1
Een  en_s  0 enable_on 0 {vdl}
Vtm1 tm1_s 0 0
Vtm0 tm0_s 0 0
Vtie outf out 0
.csparam t_stop_deck = {t_stop}
.save v(out) v(outn)
.include optran.inc
.options klu
.control
* operating point from a transient (optran.inc)
optran 0 0 0 5n 15u 1u
set wr_singlescale
set wr_vecnames
tran 0.05n $&t_stop_deck 0 0.05n
wrdata ring_a_gap.dat v(out)
.endc
.end
