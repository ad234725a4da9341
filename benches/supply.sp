* fatchop supply: VDD plus VDL current, enabled and powered down
* Run 1, enabled: VD = 10 mV, VCM = VDD/2, powered up held in phase B, chopping from 10 us;
*   26 us. benches/chopavg.py prints supply.idd_on_ua over the last two whole periods, and the
*   deck iq_out_ua, the output pair's quiescent current (the NMOS output device's drain current
*   averaged over the last microsecond held in phase B, 9 to 10 us; design review R3).
* Run 2, powered down: EN low through power-up, the clock running; 60 us. chopavg prints
*   supply.idd_off_ua over the whole clock periods after 50 us; the deck prints igpgn_off_na, the
*   current through the floating class-AB devices between GP and GN over the same span (R4).
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.include hold_b.inc
.param vcm = {vdd/2} vd = 10m rinp = 2.5k
.param en_on = 1
Ven  en_s  0 {en_on*vdl}
Vtie outf out 0
.save v(xdut.xamp.pha) v(clk) i(vvdd) i(vvdl) @n.xdut.xamp.xout.xmnab.nsg13_hv_nmos[ids] @n.xdut.xamp.xout.xmpab.nsg13_hv_pmos[ids] @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[ids]
.control
set wr_singlescale
set wr_vecnames
tran 5n 26u uic
meas tran iq_out avg @n.xdut.xamp.xout.xmno.nsg13_hv_nmos[ids] from=9u to=10u
let iq_out_ua = iq_out*1e6
echo "iq_out_ua = $&iq_out_ua"
let pha = v(xdut.xamp.pha)
let idd = -(i(vvdd) + i(vvdl))
wrdata supply_on.dat idd pha
alterparam en_on = 0
reset
tran 5n 60u uic
let idd = -(i(vvdd) + i(vvdl))
let igpgn = abs(@n.xdut.xamp.xout.xmnab.nsg13_hv_nmos[ids]) + abs(@n.xdut.xamp.xout.xmpab.nsg13_hv_pmos[ids])
meas tran igpgn_avg avg igpgn from=50u to=60u
let igpgn_off_na = igpgn_avg*1e9
echo "igpgn_off_na = $&igpgn_off_na"
wrdata supply_off.dat idd v(clk)
.endc
.end
