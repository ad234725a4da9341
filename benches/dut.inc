* the channel and the ADC's 10 pF: at OUT in the direct mode (notch = 0), at OUTN in the notch
* mode (notch = 1); with notch = 2 the notch mode runs and the deck brings its own converter
* input; with notch = 3 the 10 pF is at OUTN with NE low, so OUTN tracks OUT as it does while
* the notch mode holds a phase (for the held benches, whose clock is stopped)
Xdut vdd 0 vdl inp inn out outf outn clk rst_n en tm1 tm0 ne fatchop
Vne ne_s 0 {notch == 1 ? vdl : (notch == 2 ? vdl : 0)}
.if (notch == 0)
Cl out 0 10p
.elseif (notch == 2)
* no load here: the deck's converter input
.else
Cl outn 0 10p
.endif
