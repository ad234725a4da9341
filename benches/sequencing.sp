* fatchop sequencing: supply and mode changes of the whole channel, controller on the kit's transistors
.include ../analog/fatchop.spice
.include setup.inc
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 0

* case 1: VDD first, VDL absent until 50 us; 2: VDL removed from 40 to 60 us while enabled;
* 3: EN low from 40 to 50 us; 4: phase A held by the test mode from 40 to 50 us
.param case = 1
.param vdl_on = {case == 1 ? 50u : 40n}
.param vdl_off = {case == 2 ? 40u : 1}
.param vdl_back = {case == 2 ? 60u : 2}
.param en_off = {case == 3 ? 40u : 1}
.param en_back = {case == 3 ? 50u : 2}
.param tm_on = {case == 4 ? 40u : 1}
.param tm_off = {case == 4 ? 50u : 2}

* The bench's logic cells share the channel's logic supply here, so EN, RST_N and the clock
* go with VDL, as they do in the system. RST_N and TM1 rise 0.9 us in, between the clock's edges
* at 0.5 and 1.5 us, as the controller's timing assumes of its inputs: ramped over the first
* 1 us, both crossed their thresholds at the 0.5 us edge, and at slow ngspice stopped 8.5 ns
* after it in cases 2 to 4 (design failure notes, entry 44).
Vvdd vdd 0 PWL(0 0 20n {vdd})
Vvdl vdl 0 PWL(0 0 {vdl_on - 20n} 0 {vdl_on} {vdl} {vdl_off} {vdl} {vdl_off + 1u} 0 {vdl_back} 0 {vdl_back + 1u} {vdl})
Evdlb vdlb 0 vdl 0 1
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Vrst rst_s 0 PWL(0 0 0.9u 0 {0.9u + 0.1n} {vdl})
Ven  en_s  0 PWL(0 {vdl} {en_off} {vdl} {en_off + 0.1n} 0 {en_back} 0 {en_back + 0.1n} {vdl})
Vtm1 tm1_s 0 PWL(0 0 0.9u 0 {0.9u + 0.1n} {vdl} 10u {vdl} 10.0001u 0)
Vtm0 tm0_s 0 PWL(0 0 {tm_on} 0 {tm_on + 0.1n} {vdl} {tm_off} {vdl} {tm_off + 0.1n} 0)
Vtie outf out 0

.save v(out) v(inp) v(inn) v(vdl) v(xdut.xamp.pha) v(xdut.xamp.enh) i(vvdd) i(vvdl)
.control
set wr_singlescale
set wr_vecnames
set cases = ( vdl_first vdl_removed en_toggle test_mode )
set stops = ( 90u 100u 80u 80u )
foreach c 1 2 3 4
  alterparam case = $c
  reset
  tran 5n $stops[$c] uic
  let pha = v(xdut.xamp.pha)
  let enh = v(xdut.xamp.enh)
  let idd = -i(vvdd)
  let idl = -i(vvdl)
  set name = $cases[$c]
  wrdata seq_{$name}.dat v(out) v(inp) v(inn) v(vdl) pha enh idd idl
end
.endc
.end
